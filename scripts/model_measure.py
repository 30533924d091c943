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

# 12-bit sweeps after the power-up calibration, one at each op-amp offset,
# past both full scales so that a gain error of up to 2.5% still leaves the
# transitions into -2047 and +2047 inside them. The testbench converts on a
# whole-LSB grid and halves every step whose codes differ down to
# TRANSITION_LSB, and every step that skips a code down to GAP_LSB.
SWEEP_FIRST     = -2100.0
SWEEP_LAST      = 2100.0
SWEEP_STEP      = 1.0
SWEEP_GRID      = int(round((SWEEP_LAST - SWEEP_FIRST) / SWEEP_STEP)) + 1
TRANSITION_LSB  = 0.25
GAP_LSB         = 1.0 / 256
SWEEP_OFFSETS_V = (0.0, 0.0075, -0.0075, 0.015, -0.015, 0.030, -0.030)

OFFSETS_V   = (-0.030, -0.015, 0.015, 0.030)
TEMPS_C     = (27, -40, 125)
REFERENCE_C = 27

# Drift sweeps around vag, one a temperature
DRIFT_SPAN = 6.0
DRIFT_STEP = 1.0 / 16
DRIFT_ROWS = int(round(2 * DRIFT_SPAN / DRIFT_STEP)) + 1

# Fewer conversions than this leave the rms uncertain by more than a tenth
# of a bit
SINE_KEPT     = 0.9
SINE_MIN_ROWS = 64
SINE_SEEDS    = (1, 2, 3, 4, 5)

# Agreement of a table's own x, offset or temperature column with the bench,
# and the precision of a sweep's x as written (ten digits of volts)
X_TOLERANCE_LSB    = 0.01
X_PRECISION_LSB    = 1e-4
OFFSET_TOLERANCE_V = 1e-5
TEMP_TOLERANCE_C   = 0.01

INTEGER_COLUMNS = ("code", "result_fine", "ovr")
COLUMNS         = ("x_volts", "code", "result_fine", "ovr")


def sweep_task(offset_v):
    """Name of the sweep at one op-amp offset, such as sweep_m7p5mv."""
    millivolts = offset_v * 1e3
    sign = "m" if millivolts < 0 else "p" if millivolts > 0 else ""
    return f"sweep_{sign}{abs(millivolts):g}mv".replace(".", "p")


FILES = {
    "levels": ("model_levels.txt", COLUMNS),
    "offset": ("model_offset.txt", ("opamp_offset_volts", "code", "result_fine", "ovr")),
    "drift":  ("model_drift.txt",  ("temp_c", "x_volts", "code", "result_fine", "ovr")),
    **{f"sine_{seed}": (f"model_sine_{seed}.txt", COLUMNS) for seed in SINE_SEEDS},
    **{sweep_task(offset): (f"model_{sweep_task(offset)}.txt", COLUMNS) for offset in SWEEP_OFFSETS_V},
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


def sorted_sweep(x, code, label="sweep"):
    """x in LSB and code of a sweep table in rising x. The table must hold
    the whole grid, no x twice, and every step whose codes differ closed in
    to TRANSITION_LSB, or to GAP_LSB where it skips a code."""
    x = np.asarray(x, dtype=float) / LSB_12_V
    code = np.asarray(code)
    order = np.argsort(x, kind="stable")
    x, code = x[order], code[order]
    if np.any(np.diff(x) <= X_PRECISION_LSB):
        at = int(np.flatnonzero(np.diff(x) <= X_PRECISION_LSB)[0])
        raise MeasureError(f"{label}: x read twice at {x[at]:+.4f} LSB")
    on_grid = np.abs((x - SWEEP_FIRST) / SWEEP_STEP - np.round((x - SWEEP_FIRST) / SWEEP_STEP)) < X_PRECISION_LSB
    grid = np.round(x[on_grid])
    if len(grid) != SWEEP_GRID or grid[0] != SWEEP_FIRST or grid[-1] != SWEEP_LAST:
        raise MeasureError(f"{label}: {len(grid)} grid rows from {grid[0] if len(grid) else 0:+.0f} "
                           f"to {grid[-1] if len(grid) else 0:+.0f} LSB, {SWEEP_GRID} expected "
                           f"from {SWEEP_FIRST:+.0f} to {SWEEP_LAST:+.0f}")
    jump = np.abs(np.diff(code))
    width = np.diff(x)
    coarse = ((jump > 0) & (width > TRANSITION_LSB + X_PRECISION_LSB)) | \
             ((jump > 1) & (width > GAP_LSB + X_PRECISION_LSB))
    if np.any(coarse):
        at = int(np.flatnonzero(coarse)[0])
        raise MeasureError(f"{label}: code {code[at]} to {code[at + 1]} over {width[at]:.4f} LSB "
                           f"at {x[at]:+.4f} LSB, not closed in")
    return x, code


def check_sweep_table(sweep, label="sweep"):
    """A sweep table in rising x, over the whole grid and closed in, with ovr
    only on the end codes, where the result is clamped."""
    check_no_ovr(sweep["ovr"], label, np.abs(sweep["code"]) < TOP_CODE)
    return sorted_sweep(sweep["x_volts"], sweep["code"], label)


# ----------------------------------------------------------------------------
# Static linearity
# ----------------------------------------------------------------------------

def midway_transitions(x, code, codes):
    """Transition into each of codes, midway between the last x read below
    it and the first x read at or above it, x rising, and whether it lies
    beyond the sweep, where the sweep's nearer end stands in for it."""
    x = np.asarray(x, dtype=float)
    highest = np.maximum.accumulate(np.asarray(code))
    first = np.searchsorted(highest, np.asarray(codes), side="left")
    below = x[np.clip(first - 1, 0, len(x) - 1)]
    above = x[np.clip(first, 0, len(x) - 1)]
    at = np.where(first == 0, x[0], np.where(first == len(x), x[-1], 0.5 * (below + above)))
    return at, (first == 0) | (first == len(x))


def transitions(x, code):
    """T(k), for k = -2047 ... +2047, midway between the last x read below
    code k and the first x read at or above it, x rising.

    A code that is never read takes the transition of the next code above
    it that is, because the first x with code >= k is then also the first x
    with code >= k + 1. Its width is zero and its DNL exactly -1.

    A transfer that never reaches an end code within the sweep, as a broken
    op-amp's can, has the transitions beyond it taken at the sweep's end.
    They lie further out, and the INL then reads tens of LSB."""
    return midway_transitions(x, code, np.arange(-TOP_CODE, TOP_CODE + 1))[0]


def end_codes_reached(code):
    """Whether a sweep starts below code -2047 and reaches code +2047."""
    code = np.asarray(code)
    return bool(code[0] < -TOP_CODE and code.max() >= TOP_CODE)


def linearity(x, code):
    """INL for k = -2047 ... +2047 and DNL for k = -2047 ... +2046, in LSB of
    the end-point line, and that line's LSB and offset in the unit of x."""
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


def worst_magnitude(values):
    """Largest magnitude of a list of worst values, one a sweep."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise MeasureError("no values to take the worst of")
    return float(np.max(np.abs(values)))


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


def reading_difference(model_readings, transistor_readings):
    """Largest abs difference of two lists of full-precision readings in LSB."""
    if any(reading is None for reading in transistor_readings):
        raise MeasureError("a transistor level has no full-precision reading")
    model_readings = np.asarray(model_readings, dtype=float)
    transistor_readings = np.asarray(transistor_readings, dtype=float)
    if len(model_readings) != len(transistor_readings) or len(model_readings) == 0:
        raise MeasureError(f"{len(model_readings)} model readings for "
                           f"{len(transistor_readings)} transistor readings")
    return float(np.max(np.abs(model_readings - transistor_readings)))


def offset_residual(result_fine):
    """Result in LSB with the largest magnitude, sign kept."""
    values = np.asarray(result_fine) / RESULT_STEPS
    return float(values[np.argmax(np.abs(values))])


def drift_transition(x, code, k):
    """Position in LSB of the transition into code k of a short sweep, midway
    between the last x below it and the first at or above it, and whether it
    lies beyond the sweep, when the sweep's end stands in for it."""
    at, beyond = midway_transitions(x, code, [k])
    return float(at[0]), bool(beyond[0])


def drift(temp, x, code):
    """Shift in LSB of the two transitions on either side of vag at each
    other temperature against the reference, their mean, by temperature,
    and the temperatures at which one lay beyond the sweep. There the shift
    is at least the one given."""
    temp = np.asarray(temp, dtype=float)
    x = np.asarray(x, dtype=float)
    code = np.asarray(code)
    reference = np.abs(temp - REFERENCE_C) <= TEMP_TOLERANCE_C
    if not reference.any() or reference.all():
        raise MeasureError(f"drift: temperatures {sorted(set(temp))} need rows at {REFERENCE_C} C and others")

    base_x, base_code = x[reference], code[reference]
    if np.any(np.diff(base_x) <= 0):
        raise MeasureError(f"drift at {REFERENCE_C} C: x does not rise")
    highest = np.maximum.accumulate(base_code)
    if highest[0] >= highest[-1] or not (base_x[0] < 0 < base_x[-1]):
        raise MeasureError(f"drift at {REFERENCE_C} C: no transition on both sides of vag")
    edges = {k: drift_transition(base_x, base_code, k)[0]
             for k in range(int(highest[0]) + 1, int(highest[-1]) + 1)}
    below = [k for k, at in edges.items() if at <= 0]
    above = [k for k, at in edges.items() if at > 0]
    if not below or not above:
        raise MeasureError(f"drift at {REFERENCE_C} C: no transition on both sides of vag")
    nearest = (max(below), min(above))

    shifts = {}
    beyond = []
    for value in sorted(set(temp[~reference])):
        rows = np.abs(temp - value) <= TEMP_TOLERANCE_C
        if np.any(np.diff(x[rows]) <= 0):
            raise MeasureError(f"drift at {value:g} C: x does not rise")
        found = [drift_transition(x[rows], code[rows], k) for k in nearest]
        shifts[value] = float(np.mean([at - edges[k] for k, (at, _) in zip(nearest, found)]))
        if any(outside for _, outside in found):
            beyond.append(value)
    return shifts, beyond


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


def sweep_figures(sweep, label):
    """INL, worst DNL, missing codes and a report line of one sweep table."""
    x, code = check_sweep_table(sweep, label)
    inl, dnl, lsb, start = linearity(x, code)
    missing = missing_codes(code)
    worst_inl = int(np.argmax(np.abs(inl))) - TOP_CODE
    worst_dnl = int(np.argmax(np.abs(dnl))) - TOP_CODE
    line = (f"{label}: {len(x)} conversions, INL {np.max(np.abs(inl)):.4f} at {worst_inl:+d}, "
            f"DNL {np.max(np.abs(dnl)):.4f} at {worst_dnl:+d}, {len(missing)} missing, "
            f"LSB {lsb:.5f} of ideal, transition into {-TOP_CODE} at {start:+.2f} LSB")
    if not end_codes_reached(code):
        line += (f", codes {code[0]} to {code.max()} only, so the transitions beyond them are taken "
                 f"at the sweep's end")
    if len(missing):
        line += (", first missing " + " ".join(str(code) for code in missing[:8])
                 + (" ..." if len(missing) > 8 else ""))
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl))), len(missing), line


def drift_figure(temperature):
    """Worst drift in LSB and its report line from the drift table."""
    temps = temperature["temp_c"]
    check_rows(temperature, DRIFT_ROWS * len(TEMPS_C), "drift")
    check_no_ovr(temperature["ovr"], "drift")
    order = [temps[0]] + sorted(set(np.round(temps, 6)) - {temps[0]})
    check_values(order, [TEMPS_C[0]] + sorted(TEMPS_C[1:]), TEMP_TOLERANCE_C, "drift temperatures, 27 C first")
    grid = -DRIFT_SPAN + DRIFT_STEP * np.arange(DRIFT_ROWS)
    x = temperature["x_volts"] / LSB_12_V
    for value in TEMPS_C:
        rows = np.abs(temps - value) <= TEMP_TOLERANCE_C
        check_values(x[rows], grid, X_TOLERANCE_LSB, f"drift sweep at {value} C in LSB")
    shifts, beyond = drift(temps, x, temperature["code"])
    line = "drift of the transitions around vag after the 27 C calibration: " + ", ".join(
        f"{'at least ' if value in beyond else ''}{shift:+.4f} LSB at {value:g} C"
        for value, shift in shifts.items())
    return max(abs(shift) for shift in shifts.values()), line


def measure(folder, vddd):
    """Figure lines for stdout and report lines for stderr. The model's
    figures come first. The agreement figures follow only when the
    transistor run read all five levels, because a broken converter must
    still be judged on the model's figures."""
    tables = {key: read_table(os.path.join(folder, name), columns)
              for key, (name, columns) in FILES.items()}

    # 6-bit levels of the model
    levels = tables["levels"]
    check_rows(levels, len(LEVELS), "levels")
    check_values(levels["x_volts"] / LSB_6_V, LEVELS, X_TOLERANCE_LSB, "levels in LSB")

    # 12-bit sweeps, one an op-amp offset
    report = []
    per_offset = []
    for offset in SWEEP_OFFSETS_V:
        name = sweep_task(offset)
        inl, dnl, missing, line = sweep_figures(tables[name], f"{name} ({offset * 1e3:+g} mV)")
        per_offset.append((name[len("sweep_"):], inl, dnl, missing))
        report.append(line)

    # ENOB over the seeds
    bits = [enob(tables[f"sine_{seed}"]["x_volts"], tables[f"sine_{seed}"]["code"], tables[f"sine_{seed}"]["ovr"])
            for seed in SINE_SEEDS]
    report.append("ENOB, estimate, by seed: "
                  + ", ".join(f"{value:.3f} ({seed})" for seed, value in zip(SINE_SEEDS, bits)))

    offset = tables["offset"]
    check_rows(offset, len(OFFSETS_V), "offset")
    check_values(np.sort(offset["opamp_offset_volts"]), OFFSETS_V, OFFSET_TOLERANCE_V, "op-amp offsets")
    check_no_ovr(offset["ovr"], "offset")
    residual = offset_residual(offset["result_fine"])

    shift, line = drift_figure(tables["drift"])
    report.append(line)

    figures = [f"inl_lsb = {worst_magnitude([inl for _, inl, _, _ in per_offset]):.4f}",
               f"dnl_lsb = {worst_magnitude([dnl for _, _, dnl, _ in per_offset]):.4f}",
               f"missing_codes = {sum(missing for _, _, _, missing in per_offset)}",
               f"enob = {min(bits):.3f}",
               f"enob_best = {max(bits):.3f}",
               f"offset_residual_lsb = {residual:.6f}",
               f"drift_lsb = {shift:.6f}"]
    for tag, inl, dnl, missing in per_offset:
        figures += [f"inl_lsb_{tag} = {inl:.4f}", f"dnl_lsb_{tag} = {dnl:.4f}", f"missing_codes_{tag} = {missing}"]

    # Against the transistors. A waveform file that is missing or garbled
    # is an error. A converter that reads too few levels, or flags one, has
    # not made the run fail, and the other figures must still be judged, so
    # only the agreement figures are left out and their rows fail for want
    # of them.
    decks = [(first, read_waves(transistor_waves(folder, first)), count)
             for first, count, _ in TRANSISTOR_DECKS]
    try:
        check_no_ovr(levels["ovr"], "model levels")
        transistor_codes, transistor_readings = transistor_levels(decks, vddd)
        fine = reading_difference(levels["result_fine"] / RESULT_STEPS, transistor_readings)
    except MeasureError as shortfall:
        report += ["", f"no agreement figure: {shortfall}, so code_diff_lsb and fine_diff_lsb are not printed"]
        return figures, report
    figures.append(f"code_diff_lsb = {code_difference(levels['code'], transistor_codes)}")
    figures.append(f"fine_diff_lsb = {fine:.6f}")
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
