# ============================================================================
# test_measure.py    known answers for the converter's measurement script
# ============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import tislope_measure as measure  # noqa: E402

VDDD = 1.8
STEP = 2e-9


def write_waves(path, pulses, stop=None, extra=None, readings=None):
    """Bridge-level waveforms with one valid pulse (20 ns) per entry of
    pulses: (start time, code, ovr, cal_done). readings, one for each pulse
    in LSB, adds the full-precision result in 1/64 LSB."""
    stop = stop or pulses[-1][0] + 100e-9
    time = np.arange(0.0, stop, STEP)
    columns = {"valid": np.zeros_like(time), "ovr": np.zeros_like(time),
               "cal_done": np.zeros_like(time)}
    for bit in range(12):
        columns[f"code{bit}"] = np.zeros_like(time)
    for bit in range(4):
        columns[f"state{bit}"] = np.zeros_like(time)
    if readings is not None:
        for bit in range(20):
            columns[f"result{bit}"] = np.zeros_like(time)

    for index, (start, code, ovr, cal_done) in enumerate(pulses):
        held = time >= start
        pulse = held & (time < start + 20e-9)
        columns["valid"][pulse] = VDDD
        columns["ovr"][held] = VDDD if ovr else 0.0
        columns["cal_done"][held] = VDDD if cal_done else 0.0
        pattern = code & 0xFFF
        for bit in range(12):
            columns[f"code{bit}"][held] = VDDD if pattern >> bit & 1 else 0.0
        if readings is not None:
            pattern = int(round(readings[index] * 64)) & 0xFFFFF
            for bit in range(20):
                columns[f"result{bit}"][held] = VDDD if pattern >> bit & 1 else 0.0
    columns.update(extra or {})

    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, moment in enumerate(time):
            values = [moment] + [columns[name][index] for name in names[1:]]
            handle.write(" ".join(f"{value:.8e}" for value in values) + "\n")


# ----------------------------------------------------------------------------
# Decoding
# ----------------------------------------------------------------------------

def test_codes_decode_in_twos_complement(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, [(1e-6, -30, False, True), (2e-6, 30, False, True), (3e-6, -1, False, True),
                       (4e-6, 2, False, True), (5e-6, -2048, True, True)])
    found = measure.results(measure.read_waves(str(path)), VDDD)
    assert [code for _, code, _, _ in found] == [-30, 30, -1, 2, -2048]
    assert [ovr for _, _, ovr, _ in found] == [False, False, False, False, True]
    assert [reading for _, _, _, reading in found] == [None] * 5
    assert found[1][0] == pytest.approx(2e-6, abs=STEP)


def test_full_precision_result_decodes_signed(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, [(1e-6, -13, False, True), (2e-6, 31, False, True), (3e-6, 0, False, True)],
                readings=[-13.375, 32.078125, -0.015625])
    found = measure.results(measure.read_waves(str(path)), VDDD)
    assert [reading for _, _, _, reading in found] == [-13.375, 32.078125, -0.015625]


def test_pulses_before_calibration_are_skipped(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, [(1e-6, 5, False, False), (2.5e-6, 7, False, True)])
    found = measure.results(measure.read_waves(str(path)), VDDD)
    assert [code for _, code, _, _ in found] == [7]


def test_threshold_follows_logic_supply(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, [(1e-6, 3, False, True)])
    waves = measure.read_waves(str(path))
    # at half the written level, a 1.98 V threshold reads every bit as 0
    for name in waves:
        if name != "time":
            waves[name] = waves[name] * 0.5
    assert measure.results(waves, 1.98) == []
    assert [code for _, code, _, _ in measure.results(waves, 1.62)] == [3]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_code_error_worst_in_both_orders():
    ideal = (-30, -13, -1, 2, 30)
    assert measure.code_error([-29, -13, -4, 2, 30], ideal) == -3
    assert measure.code_error([-33, -13, 0, 2, 30], ideal) == -3
    assert measure.code_error([-30, -13, -1, 2, 32], ideal) == 2
    assert measure.code_error([-28, -13, -1, 2, 30], ideal) == 2
    assert measure.code_error(list(ideal), ideal) == 0


def test_code_error_needs_every_level():
    with pytest.raises(measure.MeasureError):
        measure.code_error([-30, -13, -1], (-30, -13, -1, 2, 30))


def test_first_results_needs_the_count(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, [(1e-6, -30, False, True), (2e-6, -13, False, True), (3e-6, -1, False, True)])
    waves = measure.read_waves(str(path))
    assert [code for _, code, _, _ in measure.first_results(waves, VDDD, 2)] == [-30, -13]
    assert len(measure.first_results(waves, VDDD, 3)) == 3
    with pytest.raises(measure.MeasureError):
        measure.first_results(waves, VDDD, 4)


def convert_waves(path, codes, readings, flags=None):
    flags = flags or [False] * len(codes)
    write_waves(path, [(1e-6 * (index + 1), code, flag, True)
                       for index, (code, flag) in enumerate(zip(codes, flags))],
                readings=readings)


IDEAL_CODES    = list(measure.FUNCTION_CODES + measure.END_CODES)
IDEAL_LEVELS   = list(measure.FUNCTION_LEVELS + measure.END_LEVELS)
IDEAL_FLAGS    = [False] * len(measure.FUNCTION_CODES) + list(measure.END_OVR)
FUNCTION_COUNT = len(measure.FUNCTION_CODES)


def convert_lines(tmp_path, codes=None, readings=None, flags=None):
    path = tmp_path / "waves.txt"
    convert_waves(path, codes or IDEAL_CODES, readings or IDEAL_LEVELS, flags or IDEAL_FLAGS)
    return measure.convert(measure.read_waves(str(path)), VDDD)


def test_convert_ideal_levels(tmp_path):
    lines = convert_lines(tmp_path)
    for figure in ("code_error_lsb = 0", "end_code_error_lsb = 0", "reading_error_lsb = 0.0000",
                   "ovr_errors = 0"):
        assert figure in lines


def test_convert_figures(tmp_path):
    codes = list(IDEAL_CODES)
    codes[1] = -12
    codes[FUNCTION_COUNT + 3] = 31
    readings = list(IDEAL_LEVELS)
    readings[1] = -12.4
    readings[FUNCTION_COUNT + 3] = 30.5625
    lines = convert_lines(tmp_path, codes, readings)
    assert "code_error_lsb = 1" in lines
    assert "end_code_error_lsb = 1" in lines
    assert "code_2 = -12" in lines
    assert "reading_6_lsb = -13.3750" in lines
    assert "reading_error_lsb = 0.5938" in lines


def test_convert_judges_the_levels_near_a_code_edge(tmp_path):
    # -12.625 must read -13 and 2.375 must read 2; rounding the other way fails
    codes = list(IDEAL_CODES)
    codes[6] = -12
    assert "code_error_lsb = 1" in convert_lines(tmp_path, codes)
    codes = list(IDEAL_CODES)
    codes[8] = 3
    assert "code_error_lsb = 1" in convert_lines(tmp_path, codes)
    codes = list(IDEAL_CODES)
    codes[FUNCTION_COUNT] = -31
    lines = convert_lines(tmp_path, codes)
    assert "end_code_error_lsb = 1" in lines and "code_error_lsb = 0" in lines


def test_reading_error_worst_in_both_orders():
    levels = (-30, 2, 30)
    assert measure.reading_error([-30.125, 2.0, 30.25], levels) == pytest.approx(0.25)
    assert measure.reading_error([-30.25, 2.0, 30.125], levels) == pytest.approx(-0.25)
    assert measure.reading_error([-30.0, 1.5, 30.25], levels) == pytest.approx(-0.5)
    with pytest.raises(measure.MeasureError):
        measure.reading_error([-30.0, 2.0], levels)


def test_convert_counts_wrong_ovr(tmp_path):
    # +33 without ovr, and +32 with it, are two errors; ovr on an in-range
    # function level is a third
    flags = list(IDEAL_FLAGS)
    flags[FUNCTION_COUNT + 6] = False
    assert "ovr_errors = 1" in convert_lines(tmp_path, flags=flags)
    flags[FUNCTION_COUNT + 4] = True
    assert "ovr_errors = 2" in convert_lines(tmp_path, flags=flags)
    flags[0] = True
    assert "ovr_errors = 3" in convert_lines(tmp_path, flags=flags)


def test_convert_needs_every_level(tmp_path):
    path = tmp_path / "waves.txt"
    convert_waves(path, IDEAL_CODES[:-1], IDEAL_LEVELS[:-1])
    with pytest.raises(measure.MeasureError):
        measure.convert(measure.read_waves(str(path)), VDDD)


def test_startup_time_and_ovr(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, [(2e-6, 0, False, False), (7.25e-6, 31, False, True)], readings=[0.0, 31.9375])
    lines = measure.startup(measure.read_waves(str(path)), VDDD)
    value = float(lines[0].split("=")[1])
    assert value == pytest.approx(7.25, abs=0.01)
    assert "first_code = 31" in lines
    assert "first_reading_lsb = 31.9375" in lines

    write_waves(path, [(7.25e-6, 31, True, True)], readings=[32.0])
    with pytest.raises(measure.MeasureError):
        measure.startup(measure.read_waves(str(path)), VDDD)


@pytest.mark.parametrize("code, reading", [(31, 31.25), (31, 32.5), (30, 32.0), (32, 32.0),
                                           (31, -32.0)])
def test_startup_needs_the_ideal_first_code(tmp_path, code, reading):
    # a full-scale result from 31 to 33 once read 31; only one that rounds
    # to +32, clamped to +31, passes now
    path = tmp_path / "waves.txt"
    write_waves(path, [(7.25e-6, code, False, True)], readings=[reading])
    with pytest.raises(measure.MeasureError):
        measure.startup(measure.read_waves(str(path)), VDDD)


def test_startup_without_result_fails(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, [(7.25e-6, 31, False, True)])
    with pytest.raises(measure.MeasureError):
        measure.startup(measure.read_waves(str(path)), VDDD)


def test_startup_without_code_fails(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, [(2e-6, 0, False, False)], readings=[0.0])
    with pytest.raises(measure.MeasureError):
        measure.startup(measure.read_waves(str(path)), VDDD)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(tmp_path / "absent.txt"))
    assert measure.main(["convert", "--waves", str(tmp_path / "absent.txt"), "--vddd", "1.8"]) == 1


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, [(1e-6, 3, False, True)])
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(path))


def test_short_line_fails(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, [(1e-6, 3, False, True)])
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time valid\n0 0\n1e-9 0\n")
    with pytest.raises(measure.MeasureError):
        measure.convert(measure.read_waves(str(path)), VDDD)


def test_missing_supply_setting_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    assert measure.main(["convert", "--waves", str(tmp_path / "w.txt")]) == 2


# ----------------------------------------------------------------------------
# Residual offset
# ----------------------------------------------------------------------------

CLOCK = 20e-9


def conversion_waves(path, level_start, level_end, slope, code=0, offset=3, reading=0.0,
                     fine_clocks=12, drop_fine=False):
    """One conversion after calibration: ZERO, FINE, INT, UP with a known
    slope a clock, DOWN, FINE, DONE, then the valid pulse. The levels after
    the two FINE phases are flat, as at vin = vag."""
    start = 1e-6
    phases = [(3, 3), (8, 14), (4, 32), (5, 8), (6, 3), (9, fine_clocks), (7, 2)]
    if drop_fine:
        phases[5] = (6, fine_clocks)
    valid_clock = sum(length for _, length in phases)
    stop = start + (valid_clock + 6) * CLOCK
    time = np.arange(0.0, stop, STEP)
    state = np.ones_like(time)
    vint = np.full_like(time, 0.95)

    clock = 0
    for phase, length in phases:
        first, last = start + clock * CLOCK, start + (clock + length) * CLOCK
        inside = (time >= first) & (time < last)
        state[inside] = phase
        if phase == 5:
            vint[inside] = 0.85 + slope * (time[inside] - first) / CLOCK
        if phase == 4:
            vint[inside] = level_start
        if phase == 7:
            vint[inside] = level_end
        clock += length

    extra = {"vint": vint}
    for bit in range(4):
        extra[f"state{bit}"] = np.where(state.astype(int) >> bit & 1, VDDD, 0.0)
    for bit in range(12):
        extra[f"offset{bit}"] = np.full_like(time, VDDD if (offset & 0xFFF) >> bit & 1 else 0.0)
    write_waves(path, [(0.2e-6, 0, False, False), (start + valid_clock * CLOCK, code, False, True)],
                stop=stop, extra=extra, readings=[0.0, reading])


def test_residual_known_answer(tmp_path):
    path = tmp_path / "waves.txt"
    conversion_waves(path, 0.900, 0.897, 0.009, code=0, offset=3, reading=0.328125)
    value, raw, w, code, slope = measure.residual(measure.read_waves(str(path)), VDDD)
    assert slope == pytest.approx(0.009, rel=1e-3)
    assert w == 1.5
    assert value == 0.328125
    # eight clocks of UP and twelve sixteenths of FINE less three of DOWN,
    # plus the remainder
    assert raw == pytest.approx(8 + 12 / 16 - 3 + 0.003 / 0.009, abs=1e-3)


def test_residual_sign_and_code(tmp_path):
    path = tmp_path / "waves.txt"
    conversion_waves(path, 0.900, 0.904, 0.008, code=-1, offset=-5, reading=-0.578125,
                     fine_clocks=20)
    value, raw, w, code, _ = measure.residual(measure.read_waves(str(path)), VDDD)
    assert code == -1
    assert w == -2.5
    assert value == -0.578125
    assert raw == pytest.approx(5 + 20 / 16 - 0.5, abs=1e-3)


def test_residual_needs_fine_phase(tmp_path):
    path = tmp_path / "waves.txt"
    conversion_waves(path, 0.900, 0.897, 0.009, drop_fine=True)
    with pytest.raises(measure.MeasureError):
        measure.residual(measure.read_waves(str(path)), VDDD)


def test_residual_refuses_falling_up_slope(tmp_path):
    path = tmp_path / "waves.txt"
    conversion_waves(path, 0.900, 0.897, -0.009)
    with pytest.raises(measure.MeasureError):
        measure.residual(measure.read_waves(str(path)), VDDD)


def test_residual_needs_full_precision_result(tmp_path):
    path = tmp_path / "waves.txt"
    conversion_waves(path, 0.900, 0.897, 0.009)
    waves = measure.read_waves(str(path))
    del waves["result7"]
    with pytest.raises(measure.MeasureError):
        measure.residual(waves, VDDD)


def test_calibrate_figures(tmp_path):
    path = tmp_path / "waves.txt"
    conversion_waves(path, 0.900, 0.897, 0.009, code=1, offset=-4, reading=0.640625)
    lines = measure.calibrate(measure.read_waves(str(path)), VDDD)
    assert lines[0] == "residual_lsb = 0.6406"
    assert "stored_w_lsb = -2.00" in lines
    assert lines[1] == "raw_offset_lsb = 6.0833"
    assert "up_slope_mv = 9.0000" in lines
