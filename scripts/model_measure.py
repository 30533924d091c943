#!/usr/bin/env python3
# ============================================================================
# model_measure.py    figures of the converter model's tables
# ============================================================================

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tislope_measure import (FUNCTION_CODES, FUNCTION_LEVELS, RESULT_STEPS,  # noqa: E402
                             MeasureError, first_results, read_waves)

SPAN_V   = 0.4
TOP_CODE = 2047
LSB_12_V = SPAN_V / 2048
LSB_6_V  = SPAN_V / 32

# Five function levels in 6-bit LSB, model and transistors alike
LEVELS      = FUNCTION_LEVELS[:5]
LEVEL_CODES = FUNCTION_CODES[:5]

# 12-bit sweep in LSB, past both full scales so that a gain error of up to
# 2.5% still leaves the transitions into -2047 and +2047 inside it
SWEEP_FIRST = -2100.0
SWEEP_LAST  = 2100.0
SWEEP_STEP  = 0.25
SWEEP_ROWS  = int(round((SWEEP_LAST - SWEEP_FIRST) / SWEEP_STEP)) + 1

OFFSETS_V   = (-0.030, -0.015, 0.015, 0.030)
TEMPS_C     = (27, -40, 125)
REFERENCE_C = 27

# Fewer conversions than this leave the rms uncertain by more than a tenth
# of a bit
SINE_KEPT     = 0.9
SINE_MIN_ROWS = 64

# Agreement of a table's own x, offset or temperature column with the bench
X_TOLERANCE_LSB    = 0.01
OFFSET_TOLERANCE_V = 1e-5
TEMP_TOLERANCE_C   = 0.01

INTEGER_COLUMNS = ("code", "result_fine", "ovr")

FILES = {
    "levels": ("model_levels.txt", ("x_volts", "code", "result_fine", "ovr")),
    "sweep":  ("model_sweep.txt",  ("x_volts", "code", "result_fine", "ovr")),
    "sine":   ("model_sine.txt",   ("x_volts", "code", "result_fine", "ovr")),
    "offset": ("model_offset.txt", ("opamp_offset_volts", "code", "result_fine", "ovr")),
    "drift":  ("model_drift.txt",  ("temp_c", "code", "result_fine", "ovr")),
}

# Transistor decks of the five levels: first level, number of levels and
# the latest end of the run. Each deck calibrates at power-up before its
# first level. Its end is 0.9 us past its last code at the slowest corner
# (11.15, 10.27 and 8.09 us at ss_cold, signoff sim at commit db0c6a9).
TRANSISTOR_DECKS = ((0, 2, "12.1u"), (2, 2, "11.2u"), (4, 1, "9u"))


def transistor_folder(folder, first):
    return os.path.join(folder, f"convert_{first + 1}")


def transistor_waves(folder, first):
    return os.path.join(transistor_folder(folder, first), "waves.txt")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_table(path, names):
    """Named columns of a model table. Code, result and ovr must be integers."""
    if not os.path.isfile(path):
        raise MeasureError(f"no table {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise MeasureError(f"{path}: first line is not a '# ' header")
    header = lines[0][2:].split()
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column in the header")
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")

    parsers = [int if name in INTEGER_COLUMNS else float for name in header]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [parse(field) for parse, field in zip(parsers, fields)]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number of its column in {line.strip()!r}")
        if not np.all(np.isfinite(np.array(values, dtype=float))):
            raise MeasureError(f"{path}:{number}: value that is not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no conversions")

    table = {}
    for name in names:
        index = header.index(name)
        kind = np.int64 if name in INTEGER_COLUMNS else float
        table[name] = np.array([row[index] for row in rows], dtype=kind)
    if "ovr" in table and np.any((table["ovr"] != 0) & (table["ovr"] != 1)):
        raise MeasureError(f"{path}: ovr other than 0 or 1")
    return table


def check_rows(table, count, label):
    rows = len(table["code"])
    if rows != count:
        raise MeasureError(f"{label}: {rows} rows, {count} expected")


def check_no_ovr(ovr, label, where=None):
    flagged = np.asarray(ovr, dtype=bool) if where is None else np.asarray(ovr, dtype=bool) & where
    if np.any(flagged):
        raise MeasureError(f"{label}: ovr set on conversion {int(np.flatnonzero(flagged)[0]) + 1}")


def check_values(values, expected, tolerance, label):
    values = np.asarray(values, dtype=float)
    if len(values) != len(expected) or np.any(np.abs(values - np.asarray(expected)) > tolerance):
        raise MeasureError(f"{label}: {list(values)} where {list(expected)} are expected")


def check_sweep(x):
    """x in volts rising through the sweep's whole span."""
    if len(x) != SWEEP_ROWS:
        raise MeasureError(f"sweep: {len(x)} rows, {SWEEP_ROWS} expected")
    if np.any(np.diff(x) <= 0):
        at = int(np.flatnonzero(np.diff(x) <= 0)[0]) + 2
        raise MeasureError(f"sweep: x does not rise at conversion {at}")
    ends = np.array([x[0], x[-1]]) / LSB_12_V
    check_values(ends, (SWEEP_FIRST, SWEEP_LAST), X_TOLERANCE_LSB, "sweep ends in LSB")


def check_sweep_table(sweep):
    """A sweep table's x over the whole span, and ovr only on the end codes,
    where the result is clamped."""
    check_sweep(sweep["x_volts"])
    check_no_ovr(sweep["ovr"], "sweep", np.abs(sweep["code"]) < TOP_CODE)


# ----------------------------------------------------------------------------
# Static linearity
# ----------------------------------------------------------------------------

def transitions(x, code):
    """T(k), the first x at which code >= k, for k = -2047 ... +2047.

    A code that is never read takes the transition of the next code above
    it that is, because the first x with code >= k is then also the first x
    with code >= k + 1. Its width is zero and its DNL exactly -1."""
    x = np.asarray(x, dtype=float)
    code = np.asarray(code)
    if code[0] >= -TOP_CODE:
        raise MeasureError(f"sweep starts at code {code[0]}, above the transition into {-TOP_CODE}")
    highest = np.maximum.accumulate(code)
    if highest[-1] < TOP_CODE:
        raise MeasureError(f"sweep never reads code {TOP_CODE} (highest {highest[-1]})")
    return x[np.searchsorted(highest, np.arange(-TOP_CODE, TOP_CODE + 1), side="left")]


def linearity(x, code):
    """INL for k = -2047 ... +2047 and DNL for k = -2047 ... +2046, in LSB of
    the end-point line, and that line's LSB and offset in volts."""
    edges = transitions(x, code)
    lsb = (edges[-1] - edges[0]) / (len(edges) - 1)
    if lsb <= 0:
        raise MeasureError("transitions into both end codes coincide")
    line = edges[0] + lsb * np.arange(len(edges))
    inl = (edges - line) / lsb
    dnl = np.diff(edges) / lsb - 1
    return inl, dnl, lsb, edges[0]


def missing_codes(code):
    """Codes -2047 ... +2046 never read."""
    return np.setdiff1d(np.arange(-TOP_CODE, TOP_CODE), np.asarray(code))


# ----------------------------------------------------------------------------
# Dynamic and offset figures
# ----------------------------------------------------------------------------

def enob(x, code, ovr):
    """12-bit ENOB after a least-squares gain and offset fit of code on x,
    over the conversions clear of over-range and of both end codes."""
    code = np.asarray(code)
    if len(code) < SINE_MIN_ROWS:
        raise MeasureError(f"sine: {len(code)} rows, at least {SINE_MIN_ROWS} needed")
    kept = (np.asarray(ovr) == 0) & (np.abs(code) < TOP_CODE)
    if np.count_nonzero(kept) < SINE_KEPT * len(code):
        raise MeasureError(f"sine: {np.count_nonzero(kept)} of {len(code)} conversions in range, "
                           f"fewer than {SINE_KEPT:.0%}")

    x = np.asarray(x, dtype=float)[kept]
    code = code[kept].astype(float)
    design = np.column_stack((x, np.ones_like(x)))
    (gain, offset), *_ = np.linalg.lstsq(design, code, rcond=None)
    if gain <= 0:
        raise MeasureError(f"sine: code falls with x (gain {gain:.4g} per volt)")
    rms = np.sqrt(np.mean((code - gain * x - offset) ** 2))
    if rms == 0:
        raise MeasureError("sine: no error left after the fit")
    return 12 - np.log2(np.sqrt(12) * rms)


def code_difference(model_codes, transistor_codes):
    """Largest abs difference of two code lists of one length."""
    model_codes = np.asarray(model_codes)
    transistor_codes = np.asarray(transistor_codes)
    if len(model_codes) != len(transistor_codes) or len(model_codes) == 0:
        raise MeasureError(f"{len(model_codes)} model codes for {len(transistor_codes)} transistor codes")
    return int(np.max(np.abs(model_codes - transistor_codes)))


def offset_residual(result_fine):
    """Result in LSB with the largest magnitude, sign kept."""
    values = np.asarray(result_fine) / RESULT_STEPS
    return float(values[np.argmax(np.abs(values))])


def drift(temp, result_fine):
    """Largest abs change of the result from its value at 27 C, in LSB."""
    temp = np.asarray(temp, dtype=float)
    reference = np.abs(temp - REFERENCE_C) <= TEMP_TOLERANCE_C
    if np.count_nonzero(reference) != 1 or len(temp) < 2:
        raise MeasureError(f"drift: temperatures {list(temp)} need one row at {REFERENCE_C} C and others")
    result = np.asarray(result_fine)
    change = (result[~reference] - result[reference][0]) / RESULT_STEPS
    return float(np.max(np.abs(change)))


# ----------------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------------

def transistor_levels(decks, vddd):
    """Codes and full-precision readings (None when not written) of the
    five function levels, from the waveforms of each deck in turn, with the
    first level of each."""
    found = []
    for first, waves, count in decks:
        try:
            found += first_results(waves, vddd, count)
        except MeasureError as error:
            raise MeasureError(f"deck from level {first + 1}: {error}")
    if len(found) != len(LEVELS):
        raise MeasureError(f"{len(found)} transistor levels for {len(LEVELS)}")
    for index, (_, code, ovr, _) in enumerate(found):
        if ovr:
            raise MeasureError(f"ovr set on level {index + 1} (code {code})")
    return [code for _, code, _, _ in found], [reading for _, _, _, reading in found]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def level_table(levels, transistor_codes, transistor_readings):
    lines = ["6-bit function levels, model against transistors, in LSB",
             "",
             f"{'level':>6}  {'ideal':>5}  {'model':>6}  {'model':>9}  {'transistor':>10}  {'transistor':>10}",
             f"{'':>6}  {'code':>5}  {'code':>6}  {'reading':>9}  {'code':>10}  {'reading':>10}"]
    for index, level in enumerate(LEVELS):
        reading = transistor_readings[index]
        lines.append(f"{level:>6}  {LEVEL_CODES[index]:>5}  {levels['code'][index]:>6}  "
                     f"{levels['result_fine'][index] / RESULT_STEPS:9.4f}  {transistor_codes[index]:>10}  "
                     f"{'-' if reading is None else f'{reading:.4f}':>10}")
    return lines


def measure(folder, vddd):
    """Figure lines for stdout and report lines for stderr. The model's
    figures come first. The agreement figure follows only when the
    transistor run read all five levels, because a broken converter must
    still be judged on the model's figures."""
    tables = {key: read_table(os.path.join(folder, name), columns)
              for key, (name, columns) in FILES.items()}

    # 6-bit levels of the model
    levels = tables["levels"]
    check_rows(levels, len(LEVELS), "levels")
    check_values(levels["x_volts"] / LSB_6_V, LEVELS, X_TOLERANCE_LSB, "levels in LSB")

    # 12-bit sweep
    sweep = tables["sweep"]
    check_sweep_table(sweep)
    inl, dnl, lsb, start = linearity(sweep["x_volts"], sweep["code"])
    missing = missing_codes(sweep["code"])

    sine = tables["sine"]
    effective_bits = enob(sine["x_volts"], sine["code"], sine["ovr"])

    offset = tables["offset"]
    check_rows(offset, len(OFFSETS_V), "offset")
    check_values(np.sort(offset["opamp_offset_volts"]), OFFSETS_V, OFFSET_TOLERANCE_V, "op-amp offsets")
    check_no_ovr(offset["ovr"], "offset")
    residual = offset_residual(offset["result_fine"])

    temperature = tables["drift"]
    check_rows(temperature, len(TEMPS_C), "drift")
    temps = temperature["temp_c"]
    check_values([temps[0]] + sorted(temps[1:]), [TEMPS_C[0]] + sorted(TEMPS_C[1:]),
                 TEMP_TOLERANCE_C, "drift temperatures, 27 C first")
    check_no_ovr(temperature["ovr"], "drift")
    shift = drift(temps, temperature["result_fine"])

    figures = [f"inl_lsb = {np.max(np.abs(inl)):.4f}",
               f"dnl_lsb = {np.max(np.abs(dnl)):.4f}",
               f"missing_codes = {len(missing)}",
               f"enob = {effective_bits:.3f}",
               f"offset_residual_lsb = {residual:.6f}",
               f"drift_lsb = {shift:.6f}"]

    worst_inl = int(np.argmax(np.abs(inl))) - TOP_CODE
    worst_dnl = int(np.argmax(np.abs(dnl))) - TOP_CODE
    report = [f"12-bit end-point line: LSB {lsb * 1e6:.3f} uV ({lsb / LSB_12_V:.5f} of ideal), "
              f"transition into {-TOP_CODE} at {start / LSB_12_V:+.2f} LSB",
              f"worst INL at code {worst_inl:+d}, worst DNL at code {worst_dnl:+d}"]
    if len(missing):
        report.append("missing codes: " + " ".join(str(code) for code in missing[:20])
                      + (" ..." if len(missing) > 20 else ""))

    # Against the transistors. A waveform file that is missing or garbled
    # is an error. A converter that reads too few levels, or flags one, has
    # not made the run fail, and the other figures must still be judged, so
    # only the agreement figure is left out and its row fails for want of it.
    decks = [(first, read_waves(transistor_waves(folder, first)), count)
             for first, count, _ in TRANSISTOR_DECKS]
    try:
        check_no_ovr(levels["ovr"], "model levels")
        transistor_codes, transistor_readings = transistor_levels(decks, vddd)
    except MeasureError as shortfall:
        report += ["", f"no agreement figure: {shortfall}, so code_diff_lsb is not printed"]
        return figures, report
    figures.append(f"code_diff_lsb = {code_difference(levels['code'], transistor_codes)}")
    report += [""] + level_table(levels, transistor_codes, transistor_readings)
    return figures, report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the converter model's tables")
    parser.add_argument("folder", help="folder of the model tables and of the transistor decks' waves.txt")
    parser.add_argument("--vddd", type=float, help="logic supply of the transistor run (default: $SIGNOFF_VDDD)")
    arguments = parser.parse_args(argv)

    try:
        vddd = arguments.vddd if arguments.vddd is not None else float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError) as error:
        print(f"error: missing or bad setting {error}", file=sys.stderr)
        return 2

    try:
        figures, report = measure(arguments.folder, vddd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(line, file=sys.stderr)
    for line in figures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
