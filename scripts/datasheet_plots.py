#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py    conversion time, linearity and vint plots for the datasheet
# ============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_measure  # noqa: E402
import tislope_measure  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SCRIPT = "scripts/datasheet_plots.py"

VR        = 0.4
VAG       = 0.9
CLOCK_S   = 20e-9
RC_CLOCKS = 1.4         # nominal R C of the array and C_int, in full-scale periods

# Phase rules of tislope_ctrl. A 12-bit count is half an LSB, so INT runs
# 4096 clocks for the 2048 LSB of full scale.
INT_CLOCKS_12 = 4096
WAIT_CLOCKS   = 32
SYNC_CLOCKS   = 2
FINE_LIMIT    = 48
FINE_WEIGHT   = 1.0 / 16.0
DONE_CLOCKS   = 2

# 12-bit sweep of the model, as the model testbench writes it
FS_12BIT      = 2048

WIDTH_IN  = 6.4
HEIGHT_IN = 4.0
DPI       = 100

# Phase codes on the logic's state output
PHASE_NAMES = {1: "AZ", 2: "PRESET", 3: "ZERO", 4: "INT", 5: "UP", 6: "DOWN", 7: "DONE",
               8: "FINE", 9: "FINE"}
PHASE_COLOURS = {"AZ": "#d9d9d9", "PRESET": "#c6dbef", "ZERO": "#fdd0a2", "FINE": "#c7e9c0",
                 "INT": "#fcbba1", "UP": "#9ecae1", "DOWN": "#fdae6b", "DONE": "#bdbdbd"}
DONE = 7
AZ   = 1


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Conversion time from the phase rules
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Conditions:
    """Behavioural integrator of the logic testbench. Offsets are in volts
    from vag, rc_scale scales the nominal R C, and lag is the op-amp's
    virtual-ground error in clocks of the present slope."""
    opamp_offset: float = 0.0
    comparator_offset: float = 0.0
    rc_scale: float = 1.0
    lag: float = 0.0


# The op-amp's virtual-ground error at tt is 0.54 of a coarse step (GBW and
# clock), which lengthens each crossing and adds about nine clocks to FINE.
NOMINAL   = Conditions()
TYPICAL   = Conditions(lag=0.54)
TESTBENCH = Conditions(opamp_offset=0.030, comparator_offset=-0.020)

# Ranges of the logic testbench: summed offsets, R C extremes, lag of the
# slowest op-amp
SPREAD = tuple(Conditions(opamp, comparator, rc, lag)
               for opamp in (-0.030, 0.0, 0.030)
               for comparator in (-0.020, 0.0, 0.020)
               for rc in (0.71, 1.0, 1.4)
               for lag in (0.0, 0.66))


def mode_rules(mode12):
    """Phase lengths in clocks, fs being the INT length."""
    fs    = INT_CLOCKS_12 if mode12 else 32
    extra = 64 if mode12 else 4
    return {"fs": fs, "extra": extra, "az": 256 if mode12 else 16,
            "preset_limit": 1280 if mode12 else 24, "zero_limit": 1280 if mode12 else 24,
            "up_limit": fs + fs // 4 + 8, "down_limit": fs + fs // 4 + 2 * extra + 8}


def clocks_to_rise(level, threshold, slope, lag):
    """Clocks of a rising ramp until the logic reads cmp high. The comparator
    decides half a clock into each clock and sees vint less lag times the
    slope, and the logic reads it on the next rising edge."""
    return max(1, math.floor((threshold - level) / slope + 0.5 + lag) + 1)


def clocks_to_fall(level, threshold, slope, lag):
    """Clocks of a falling ramp (slope the fall a clock) until cmp reads low."""
    return max(1, math.ceil((level - threshold) / slope + 0.5 + lag))


def conversion_phases(x, mode12, conditions=NOMINAL, calibrating=False):
    """(phase, clocks) of one conversion from AZ to the end of DONE, x in
    volts from vag (ignored while calibrating, when S_cal is on)."""
    rules = mode_rules(mode12)
    fs, extra = rules["fs"], rules["extra"]
    offset    = conditions.opamp_offset
    threshold = conditions.comparator_offset
    lag       = conditions.lag
    unit      = 1.0 / (conditions.rc_scale * RC_CLOCKS * fs)
    rise      = (VR + offset) * unit
    fall      = (VR - offset) * unit
    fine      = rise * FINE_WEIGHT

    phases = [("AZ", rules["az"])]
    level = offset

    crossing = min(clocks_to_rise(level, threshold, rise, lag), rules["preset_limit"])
    phases.append(("PRESET", crossing + extra))
    level += rise * (crossing + extra)

    length = min(clocks_to_fall(level, threshold, fall, lag), rules["zero_limit"])
    phases.append(("ZERO", length))
    level -= fall * length

    if not mode12:
        length = min(clocks_to_rise(level, threshold, fine, lag), FINE_LIMIT)
        phases.append(("FINE", length))
        level += fine * length

    length = 2 * fs if calibrating else fs
    integrated = offset if calibrating else offset - x
    phases.append(("INT", length))
    level += integrated * unit * length

    crossing = clocks_to_rise(level, threshold, rise, lag)
    length = crossing + extra if crossing <= rules["up_limit"] else rules["up_limit"]
    phases.append(("UP", length))
    level += rise * length

    length = min(clocks_to_fall(level, threshold, fall, lag), rules["down_limit"])
    phases.append(("DOWN", length))
    level -= fall * length

    if not mode12:
        length = min(clocks_to_rise(level, threshold, fine, lag), FINE_LIMIT)
        phases.append(("FINE", length))

    phases.append(("DONE", DONE_CLOCKS))
    return phases


def conversion_clocks(x, mode12, conditions=NOMINAL):
    return sum(clocks for _, clocks in conversion_phases(x, mode12, conditions))


def longest_clocks(x, mode12, spread):
    """Longest conversion over a set of conditions, with the conditions that gave it."""
    if not spread:
        raise PlotError("no conditions to search")
    return max(((conversion_clocks(x, mode12, conditions), conditions) for conditions in spread),
               key=lambda found: found[0])


def first_code_clocks(x, mode12, conditions=NOMINAL):
    """Reset release to the end of the first calibrated conversion."""
    calibration = sum(clocks for _, clocks in
                      conversion_phases(0.0, mode12, conditions, calibrating=True))
    return SYNC_CLOCKS + WAIT_CLOCKS + calibration + conversion_clocks(x, mode12, conditions)


# ----------------------------------------------------------------------------
# 12-bit sweep of the model
# ----------------------------------------------------------------------------

def read_sweep(path):
    """x in LSB and codes of a model sweep, checked as the model testbench
    checks it."""
    try:
        table = model_measure.read_table(path, model_measure.COLUMNS)
        x, code = model_measure.check_sweep_table(table)
    except model_measure.MeasureError as error:
        raise PlotError(str(error))
    return x, code.astype(int)


def linearity(x, code):
    """Codes, INL of every transition and DNL of every code in LSB against the
    end-point line, and the codes inside the range that were never read, as
    the model testbench measures them."""
    if not model_measure.end_codes_reached(code):
        raise PlotError("the sweep does not reach both end codes")
    try:
        inl, dnl, _, _ = model_measure.linearity(np.asarray(x) * VR / FS_12BIT, code)
    except model_measure.MeasureError as error:
        raise PlotError(str(error))
    codes = np.arange(-model_measure.TOP_CODE, model_measure.TOP_CODE + 1)
    return codes, inl, dnl, model_measure.missing_codes(code)


# ----------------------------------------------------------------------------
# One conversion from the convert testbench
# ----------------------------------------------------------------------------

def runs(values):
    """(first, last, value) of each run of equal samples."""
    values = np.asarray(values)
    starts = np.concatenate(([0], np.flatnonzero(np.diff(values) != 0) + 1))
    stops = np.concatenate((starts[1:] - 1, [len(values) - 1]))
    return [(int(first), int(last), int(values[first])) for first, last in zip(starts, stops)]


def conversion_window(waves, vddd, number):
    """Samples of the conversion that gives calibrated result number (from
    1), from the start of its AZ to the end of its DONE, and its phases."""
    try:
        found = tislope_measure.results(waves, vddd)
        state = tislope_measure.word(waves, "state", 4, vddd, signed=False)
        tislope_measure.column(waves, "vint")
    except tislope_measure.MeasureError as error:
        raise PlotError(str(error))
    if not 1 <= number <= len(found):
        raise PlotError(f"conversion {number} asked for, the waveforms hold {len(found)} "
                        "calibrated results")
    valid_time, code, _, reading = found[number - 1]
    stop = int(np.searchsorted(waves["time"], valid_time))
    phases = [run for run in runs(state[:stop + 1]) if run[0] < stop]
    done = [index for index, run in enumerate(phases) if run[2] == DONE]
    if not done:
        raise PlotError(f"no DONE before result {number}")
    last = done[-1]
    first = max((index for index in range(last) if phases[index][2] == AZ), default=None)
    if first is None:
        raise PlotError(f"no AZ before result {number}")
    window = phases[first:last + 1]
    for _, _, value in window:
        if value not in PHASE_NAMES:
            raise PlotError(f"phase code {value} inside conversion {number}")
    return window, code, reading


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def save(figure, path, source):
    figure.text(0.995, 0.005, f"made by {SCRIPT}", ha="right", va="bottom", fontsize=6,
                color="0.5")
    description = f"made by {SCRIPT}" + (f" from {source}" if source else "")
    figure.savefig(path, dpi=DPI, metadata={"Software": SCRIPT, "Description": description})
    plt.close(figure)
    print(f"wrote {path}")


def envelope(x, values, width):
    """Centre, least and greatest of values in bins of x of the given width."""
    bins = np.floor((x - x[0]) / width + 1e-9).astype(int)
    bins = np.minimum(bins, bins[-1] - 1)
    centres = np.array([x[bins == index].mean() for index in range(bins[-1] + 1)])
    low = np.array([values[..., bins == index].min() for index in range(bins[-1] + 1)])
    high = np.array([values[..., bins == index].max() for index in range(bins[-1] + 1)])
    return centres, low, high


def plot_conversion_time(out):
    figure, axes = plt.subplots(1, 2, figsize=(WIDTH_IN, HEIGHT_IN))
    for axis, mode12 in zip(axes, (False, True)):
        fs = 2048 if mode12 else 32
        x = np.linspace(-VR, VR, 1025)
        typical = np.array([conversion_clocks(value, mode12, TYPICAL) for value in x])
        spread = np.array([[conversion_clocks(value, mode12, conditions) for value in x]
                           for conditions in SPREAD])

        # FINE lengths follow the residue within each 6-bit LSB, so the
        # 6-bit curves are drawn as their range over each LSB.
        width = VR / fs if not mode12 else VR / 128
        centres, low, high = envelope(x, spread, width)
        axis.fill_between(centres, low, high, color="#c6dbef", label="testbench ranges")
        if mode12:
            axis.plot(x, typical, color="#08519c", linewidth=1.2, label="no offsets, lag 0.54")
        else:
            centres, low, high = envelope(x, typical, width)
            axis.fill_between(centres, low, high, color="#08519c", label="no offsets, lag 0.54")
        axis.set_title(f"{'12' if mode12 else '6'}-bit mode (FS {fs}, INT {mode_rules(mode12)['fs']} clocks)",
                       fontsize=9)
        axis.set_xlabel("vin - vag (V)", fontsize=8)
        axis.set_xlim(-VR, VR)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
        microseconds = axis.secondary_yaxis(
            "right", functions=(lambda clocks: clocks * CLOCK_S * 1e6,
                                lambda us: us / (CLOCK_S * 1e6)))
        microseconds.tick_params(labelsize=7)
        microseconds.set_ylabel("us at 50 MHz", fontsize=8)
    axes[0].set_ylabel("clocks, AZ to end of DONE", fontsize=8)
    axes[0].legend(fontsize=7, loc="upper center")
    figure.suptitle("Conversion time from the phase rules of tislope_ctrl", fontsize=10)
    figure.tight_layout()
    save(figure, os.path.join(out, "tislope_conversion_time.png"),
         "the phase rules of logic/tislope_ctrl.sv")


def plot_sweep(path, out, corner):
    x, code = read_sweep(path)
    codes, inl, dnl, missing = linearity(x, code)

    figure, (transfer, error) = plt.subplots(2, 1, figsize=(WIDTH_IN, HEIGHT_IN), sharex=True,
                                             gridspec_kw={"height_ratios": (2, 1)})
    transfer.plot(x * VR / FS_12BIT, code, color="#08519c", linewidth=0.8)
    transfer.set_ylabel("code", fontsize=8)
    transfer.set_title(f"12-bit transfer, model, {corner}", fontsize=10)
    error.plot(x * VR / FS_12BIT, code - x, color="#a50f15", linewidth=0.5)
    error.set_ylabel("code - x (LSB)", fontsize=8)
    error.set_xlabel("vin - vag (V)", fontsize=8)
    for axis in (transfer, error):
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, os.path.join(out, "tislope_transfer_12bit.png"), path)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH_IN, HEIGHT_IN), sharex=True)
    upper.plot(codes, inl, color="#08519c", linewidth=0.6)
    upper.set_ylabel("INL (LSB)", fontsize=8)
    upper.set_title(f"12-bit INL and DNL, end-point fit, model, {corner}\n"
                    f"worst INL {np.max(np.abs(inl)):.2f} LSB, DNL {np.max(np.abs(dnl)):.2f} LSB, "
                    f"{len(missing)} missing codes", fontsize=9)
    lower.plot(codes[:-1], dnl, color="#a50f15", linewidth=0.6)
    lower.set_ylabel("DNL (LSB)", fontsize=8)
    lower.set_xlabel("code", fontsize=8)
    for axis in (upper, lower):
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, os.path.join(out, "tislope_inl_12bit.png"), path)
    return inl, dnl, missing


def plot_waves(path, out, vddd, number, title):
    try:
        waves = tislope_measure.read_waves(path)
    except tislope_measure.MeasureError as error:
        raise PlotError(str(error))
    window, code, reading = conversion_window(waves, vddd, number)
    time = waves["time"]
    vint = waves["vint"]
    first, last = window[0][0], min(window[-1][1] + 1, len(time) - 1)
    origin = time[first]

    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    low, high = vint[first:last + 1].min(), vint[first:last + 1].max()
    margin = 0.08 * (high - low)
    for start, stop, value in window:
        name = PHASE_NAMES[value]
        left = (time[start] - origin) * 1e6
        right = (time[min(stop + 1, len(time) - 1)] - origin) * 1e6
        axis.axvspan(left, right, color=PHASE_COLOURS[name], linewidth=0)
        axis.text(0.5 * (left + right), high + 0.5 * margin, name, rotation=90, ha="center",
                  va="bottom", fontsize=6)
    axis.axhline(VAG, color="0.4", linewidth=0.6, linestyle="--")
    axis.plot((time[first:last + 1] - origin) * 1e6, vint[first:last + 1], color="#08519c",
              linewidth=1.0)
    axis.set_ylim(low - margin, high + 3.5 * margin)
    axis.set_xlim(0.0, (time[last] - origin) * 1e6)
    axis.set_xlabel("time from the start of AZ (us)", fontsize=8)
    axis.set_ylabel("vint (V), dashed: vag", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.set_title(f"{title}: code {code:+d}, result {reading:+.3f} LSB", fontsize=9)
    figure.tight_layout()
    save(figure, os.path.join(out, "tislope_conversion_vint.png"), path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def print_time_table():
    print("mode    x       clocks  us      longest  first code us")
    for mode12 in (False, True):
        fs = 2048 if mode12 else 32
        for label, x in (("-FS", -VR), ("0", 0.0), ("+FS", VR)):
            clocks = conversion_clocks(x, mode12, TYPICAL)
            longest, _ = longest_clocks(x, mode12, SPREAD)
            start = first_code_clocks(x, mode12, TYPICAL)
            print(f"{'12' if mode12 else ' 6'}-bit  {label:>3}  {clocks:8d}  {clocks * CLOCK_S * 1e6:6.2f}"
                  f"  {longest:7d}  {start * CLOCK_S * 1e6:6.2f}   (FS {fs}, INT {mode_rules(mode12)['fs']})")
    for label, x in (("+FS", VR), ("-FS", -VR)):
        phases = conversion_phases(x, False, TESTBENCH)
        print(f"logic testbench conditions, 6-bit {label}: "
              + " ".join(f"{name} {clocks}" for name, clocks in phases)
              + f", {sum(clocks for _, clocks in phases)} clocks")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of the Tislope datasheet")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("time", help="conversion time against input, both modes")
    sweep = commands.add_parser("sweep", help="12-bit transfer and INL from a model sweep table")
    sweep.add_argument("table")
    sweep.add_argument("--corner", default="tt")
    waves = commands.add_parser("waves", help="vint of one 6-bit conversion of convert")
    waves.add_argument("waves")
    waves.add_argument("--vddd", type=float, default=1.8)
    waves.add_argument("--conversion", type=int, default=5,
                       help="calibrated result to show, from 1 (5 is +30 LSB in convert)")
    waves.add_argument("--title", default="vint, one 6-bit conversion, extracted core")
    arguments = parser.parse_args(argv)

    if not os.path.isdir(arguments.out):
        print(f"error: no output folder {arguments.out}", file=sys.stderr)
        return 2
    try:
        if arguments.command == "time":
            print_time_table()
            plot_conversion_time(arguments.out)
        elif arguments.command == "sweep":
            inl, dnl, missing = plot_sweep(arguments.table, arguments.out, arguments.corner)
            print(f"inl_lsb = {np.max(np.abs(inl)):.3f}")
            print(f"dnl_lsb = {np.max(np.abs(dnl)):.3f}")
            print(f"missing_codes = {len(missing)}")
        else:
            plot_waves(arguments.waves, arguments.out, arguments.vddd, arguments.conversion,
                       arguments.title)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
