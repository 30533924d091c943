#!/usr/bin/env python3
# ============================================================================
# tislope_measure.py    figures of the whole-converter testbenches
# ============================================================================

import argparse
import os
import sys

import numpy as np

CODE_BITS   = 12
OFFSET_BITS = 12
RESULT_BITS = 20
STATE_BITS  = 4
FS_6BIT     = 32

CLOCK_S     = 20e-9

# Full-precision result in 1/64 LSB
RESULT_STEPS = 64

# Levels of the convert testbench in LSB, in the order the testbench applies
# them, with the code and ovr each must read. The first nine are the function
# levels and those 3/8 LSB either side of -13 and +2; the rest sit near both
# ends of the range, at both full scales and one LSB beyond them.
FUNCTION_LEVELS = (-30, -13, -1, 2, 30, -13.375, -12.625, 1.625, 2.375)
FUNCTION_CODES  = (-30, -13, -1, 2, 30, -13, -13, 2, 2)
END_LEVELS      = (-30.375, -29.625, 29.625, 30.375, 32, -32, 33, -33)
END_CODES       = (-30, -30, 30, 30, 31, -32, 31, -32)
END_OVR         = (False, False, False, False, False, False, True, True)

# First code of the startup testbench, at full scale: the result rounds to
# +FS and the code is clamped to FS - 1
STARTUP_CODE    = FS_6BIT - 1
STARTUP_READING = FS_6BIT

# Phase codes on the logic's state output
UP        = 5
DOWN      = 6
FINE_ZERO = 8
FINE_DOWN = 9

# FINE counts sixteenths of a coarse clock
FINE_STEPS = 16

# Level read this long after either FINE phase ends: late in the two clocks
# of DONE, before S_az closes, because the kick of the last decision is still
# settling by a few mV 20 ns after it
HOLD_S = 36e-9


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first column is not time")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"no column {name}")
    return waves[name]


# ----------------------------------------------------------------------------
# Logic outputs
# ----------------------------------------------------------------------------

def logic_level(volts, vddd):
    """Bits from bridge outputs; a sample between 20% and 80% of vddd is only
    allowed while the bit is switching, so the caller samples mid-pulse."""
    return np.asarray(volts) > 0.5 * vddd


def word(waves, prefix, width, vddd, signed):
    value = np.zeros(len(waves["time"]), dtype=np.int64)
    for bit in range(width):
        value += logic_level(column(waves, f"{prefix}{bit}"), vddd).astype(np.int64) << bit
    if signed:
        value = np.where(value >= 1 << (width - 1), value - (1 << width), value)
    return value


def rising_edges(flags):
    flags = np.asarray(flags, dtype=bool)
    return np.flatnonzero(~flags[:-1] & flags[1:]) + 1


def results(waves, vddd):
    """Time of each valid pulse after calibration, with the code, ovr and the
    full-precision result in LSB read mid-pulse. The result is None when the
    testbench does not write it."""
    time     = column(waves, "time")
    valid    = logic_level(column(waves, "valid"), vddd)
    cal_done = logic_level(column(waves, "cal_done"), vddd)
    ovr      = logic_level(column(waves, "ovr"), vddd)
    code     = word(waves, "code", CODE_BITS, vddd, signed=True)
    reading  = None
    if "result0" in waves:
        reading = word(waves, "result", RESULT_BITS, vddd, signed=True) / RESULT_STEPS

    found = []
    for start in rising_edges(valid):
        stop = start
        while stop + 1 < len(valid) and valid[stop + 1]:
            stop += 1
        if stop + 1 >= len(valid):
            continue
        middle = (start + stop) // 2
        if cal_done[middle]:
            found.append((time[start], int(code[middle]), bool(ovr[middle]),
                          None if reading is None else float(reading[middle])))
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def first_results(waves, vddd, count):
    """The first count calibrated conversions, as results() gives them."""
    found = results(waves, vddd)
    if len(found) < count:
        raise MeasureError(f"{len(found)} calibrated codes for {count} levels")
    return found[:count]


def worst_error(values, targets, name):
    """Largest error of values against their targets, with its sign."""
    if len(values) < len(targets):
        raise MeasureError(f"{len(values)} {name} for {len(targets)} levels")
    return max((value - target for value, target in zip(values, targets)), key=abs)


def code_error(codes, ideal):
    """Largest code error, in LSB, with its sign."""
    return worst_error(codes, ideal, "codes")


def first_code_us(found):
    if not found:
        raise MeasureError("no calibrated code")
    return found[0][0] * 1e6


def runs(flags):
    """(first, last) index of each run of true samples."""
    flags = np.concatenate(([False], np.asarray(flags, dtype=bool), [False]))
    edges = np.flatnonzero(flags[1:] != flags[:-1])
    return list(zip(edges[0::2], edges[1::2] - 1))


def last_run_before(state, value, stop):
    found = runs(state[:stop] == value)
    if not found:
        raise MeasureError(f"no phase {value} before sample {stop}")
    return found[-1]


def held_level(time, vint, state, phase, stop):
    """vint HOLD_S after the last run of phase before stop ends, and that run.
    Both FINE phases end on an upward crossing with the comparator being
    reset, so reading both at the same delay cancels that disturbance."""
    phase_first, phase_end = last_run_before(state, phase, stop)
    after = phase_end + 1
    moment = time[after] + HOLD_S
    index = int(np.searchsorted(time, moment))
    if index >= stop or np.any(state[after:index + 1] != state[after]):
        raise MeasureError(f"phase {phase} is not followed by {HOLD_S * 1e9:.0f} ns of one phase")
    return float(np.interp(moment, time, vint)), (phase_first, phase_end)


def clocks(time, first, last):
    """Whole clocks in a run of samples, from its first sample to the one after it."""
    return int(round((time[min(last + 1, len(time) - 1)] - time[first]) / CLOCK_S))


def residual(waves, vddd, fs=FS_6BIT):
    """Residual offset of the first conversion after calibration: the logic's
    full-precision corrected result, in LSB. Also the offset before
    calibration (the uncorrected count, FINE after DOWN at 1/16 of a clock,
    plus the remainder between the levels after the two FINE phases, scaled
    by the UP slope), the logic's w, the code and the UP slope."""
    time   = column(waves, "time")
    vint   = column(waves, "vint")
    state  = word(waves, "state", STATE_BITS, vddd, signed=False)
    offset = word(waves, "offset", OFFSET_BITS, vddd, signed=True)

    found = results(waves, vddd)
    if not found:
        raise MeasureError("no calibrated code")
    valid_time, code, _, reading = found[0]
    if reading is None:
        raise MeasureError("no full-precision result in the waveforms")
    stop = int(np.searchsorted(time, valid_time))
    w = offset[stop] / 2.0

    level_end, (fine_first, fine_end) = held_level(time, vint, state, FINE_DOWN, stop)
    down_first, down_end = last_run_before(state, DOWN, fine_first)
    up_first, up_last = last_run_before(state, UP, down_first)
    level_start, _ = held_level(time, vint, state, FINE_ZERO, up_first)

    # UP slope without its first and last clock, where switches move
    window = (time >= time[up_first] + CLOCK_S) & (time <= time[up_last] - CLOCK_S)
    if np.count_nonzero(window) < 4:
        raise MeasureError("UP phase too short for a slope")
    slope = np.polyfit(time[window], vint[window], 1)[0] * CLOCK_S
    if slope <= 0:
        raise MeasureError(f"UP slope {slope:.3e} V a clock is not rising")

    # uncorrected count T_a + f/16 - n_r plus the remainder, before any use of w
    up_clocks   = clocks(time, up_first, up_last)
    down_clocks = clocks(time, down_first, down_end)
    fine_clocks = clocks(time, fine_first, fine_end)
    raw = (up_clocks + fine_clocks / FINE_STEPS - down_clocks
           + (level_start - level_end) / slope)

    return reading, raw, w, code, slope


# ----------------------------------------------------------------------------
# Testbenches
# ----------------------------------------------------------------------------

def reading_error(readings, levels):
    """Largest error of the full-precision readings against the levels, in
    LSB, with its sign."""
    return worst_error(readings, levels, "readings")


def convert(waves, vddd):
    levels = FUNCTION_LEVELS + END_LEVELS
    found  = first_results(waves, vddd, len(levels))
    codes  = [code for _, code, _, _ in found]
    flags  = [ovr for _, _, ovr, _ in found]
    readings = []
    for _, _, _, reading in found:
        if reading is None:
            raise MeasureError("no full-precision result in the waveforms")
        readings.append(reading)

    lines = [f"code_{index + 1} = {code}" for index, code in enumerate(codes)]
    lines += [f"reading_{index + 1}_lsb = {reading:.4f}" for index, reading in enumerate(readings)]
    lines += [f"ovr_{index + 1} = {int(flag)}" for index, flag in enumerate(flags)]

    function = codes[:len(FUNCTION_CODES)]
    ends     = codes[len(FUNCTION_CODES):]
    expected_flags = (False,) * len(FUNCTION_CODES) + END_OVR
    wrong_flags = sum(flag != expected for flag, expected in zip(flags, expected_flags))
    lines.append(f"code_error_lsb = {abs(code_error(function, FUNCTION_CODES))}")
    lines.append(f"end_code_error_lsb = {abs(code_error(ends, END_CODES))}")
    lines.append(f"reading_error_lsb = {reading_error(readings, levels):.4f}")
    lines.append(f"ovr_errors = {wrong_flags}")
    return lines


def startup(waves, vddd):
    found = results(waves, vddd)
    start_us = first_code_us(found)
    _, code, ovr, reading = found[0]
    if reading is None:
        raise MeasureError("no full-precision result in the waveforms")
    if ovr:
        raise MeasureError(f"ovr set on the first code ({code}) with a full-scale input")
    if code != STARTUP_CODE or int(np.floor(reading + 0.5)) != STARTUP_READING:
        raise MeasureError(f"first code {code} from {reading:.4f} LSB at full scale, "
                           f"not {STARTUP_CODE} from a result that rounds to {STARTUP_READING}")
    return [f"first_code_us = {start_us:.4f}", f"first_code = {code}",
            f"first_reading_lsb = {reading:.4f}"]


def calibrate(waves, vddd):
    value, raw, w, code, slope = residual(waves, vddd)
    return [f"residual_lsb = {value:.4f}", f"raw_offset_lsb = {raw:.4f}",
            f"stored_w_lsb = {w:.2f}", f"code_at_vag = {code}",
            f"up_slope_mv = {slope * 1e3:.4f}"]


BENCHES = {"convert": convert, "startup": startup, "calibrate": calibrate}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a whole-converter testbench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--waves", help="wrdata file (default: $SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--vddd", type=float, help="logic supply (default: $SIGNOFF_VDDD)")
    arguments = parser.parse_args(argv)

    try:
        waves_path = arguments.waves or os.path.join(os.environ["SIGNOFF_DIR"], "waves.txt")
        vddd = arguments.vddd if arguments.vddd is not None else float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError) as error:
        print(f"error: missing or bad setting {error}", file=sys.stderr)
        return 2

    try:
        for line in BENCHES[arguments.bench](read_waves(waves_path), vddd):
            print(line)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
