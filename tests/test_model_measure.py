# ============================================================================
# test_model_measure.py    known answers for the model figures script
# ============================================================================

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import model_measure as model  # noqa: E402
from tislope_measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDDD  = 1.8
LSB   = 0.4 / 2048
CODES = list(range(-2047, 2048))

TRANSISTOR_CODES    = [-30, -13, -2, 2, 30]
TRANSISTOR_READINGS = [-30.03125, -12.953125, -1.5625, 2.0, 29.984375]


def case(name):
    return os.path.join(CASES, name)


def ideal_edges():
    """Transition into each code -2047 ... +2047 in LSB, rounding to nearest."""
    return np.array(CODES, dtype=float) - 0.5


def sweep_rows(edges):
    """x in LSB on the sweep's grid and the code of a transfer with the given
    transitions (a code is reached at its transition, as in round half up)."""
    x = model.SWEEP_FIRST + model.SWEEP_STEP * np.arange(model.SWEEP_ROWS)
    code = -2048 + np.searchsorted(edges, x, side="right")
    return x, code


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write("# " + " ".join(names) + "\n")
        for values in zip(*columns):
            handle.write(" ".join(f"{value:.12g}" if isinstance(value, float) else str(value)
                                  for value in values) + "\n")


def write_sweep(path, edges=None, x_order=None):
    x, code = sweep_rows(ideal_edges() if edges is None else edges)
    if x_order is not None:
        x = x[x_order]
    ovr = ((x > 2047.25) | (x < -2048.25)).astype(int)
    write_table(path, ["x_volts", "code", "result_fine", "ovr"],
                [[float(value) for value in x * LSB], [int(value) for value in code],
                 [int(value) for value in np.round(x * 64)], [int(value) for value in ovr]])


def sine_rows(count, noise_lsb=0.0, amplitude_lsb=2048.0, seed=1):
    """Ideal 12-bit quantiser of a sine, with Gaussian noise before it."""
    generator = np.random.default_rng(seed)
    phase = 2 * np.pi * 0.1234567 * np.arange(count) + 0.3
    x = amplitude_lsb * np.sin(phase)
    level = np.floor(x + generator.normal(0.0, noise_lsb, count) + 0.5) if noise_lsb else np.floor(x + 0.5)
    ovr = ((level > 2047) | (level < -2048)).astype(int)
    return x * LSB, np.clip(level, -2048, 2047).astype(int), ovr


def write_convert_waves(path, codes, readings, ovr=None):
    """Bridge-level wrdata file with one valid pulse a code, after calibration."""
    names = (["time", "valid", "ovr", "cal_done"] + [f"code{bit}" for bit in range(12)]
             + [f"result{bit}" for bit in range(20)])
    rows = [[0.0] + [0.0] * (len(names) - 1)]
    for index, (code, reading) in enumerate(zip(codes, readings)):
        flag = VDDD if ovr is not None and ovr[index] else 0.0
        bits = [VDDD if (code & 0xFFF) >> bit & 1 else 0.0 for bit in range(12)]
        bits += [VDDD if (int(round(reading * 64)) & 0xFFFFF) >> bit & 1 else 0.0 for bit in range(20)]
        start = 1e-6 * (index + 1)
        rows.append([start, VDDD, flag, VDDD] + bits)
        rows.append([start + 20e-9, 0.0, flag, VDDD] + bits)
    rows.append([1e-6 * (len(codes) + 1)] + rows[-1][1:])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def make_folder(root, skip=(), transistor_codes=TRANSISTOR_CODES, transistor_ovr=None):
    """Folder as the model bench leaves it: hand-written 6-bit, offset and
    drift tables, an ideal sweep, a noisy sine and the transistor waveforms."""
    for name in ("model_levels.txt", "model_offset.txt", "model_drift.txt"):
        shutil.copy(case(name), root / name)
    write_sweep(root / "model_sweep.txt")
    x, code, ovr = sine_rows(4096, noise_lsb=1.0)
    write_table(root / "model_sine.txt", ["x_volts", "code", "result_fine", "ovr"],
                [[float(value) for value in x], list(code), list(code * 64), list(ovr)])
    # the levels split over the decks as the model bench runs them
    ovr = transistor_ovr or [0] * len(TRANSISTOR_READINGS)
    for first, count, _ in model.TRANSISTOR_DECKS:
        (root / f"convert_{first + 1}").mkdir()
        write_convert_waves(root / f"convert_{first + 1}" / "waves.txt",
                            transistor_codes[first:first + count],
                            TRANSISTOR_READINGS[first:first + count], ovr[first:first + count])
    for name in skip:
        os.remove(root / name)
    return root


def figures_of(output):
    found = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def test_ideal_ramp_has_no_nonlinearity():
    x, code = sweep_rows(ideal_edges())
    inl, dnl, lsb, start = model.linearity(x * LSB, code)
    assert len(inl) == 4095 and len(dnl) == 4094
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9
    assert lsb == pytest.approx(LSB, rel=1e-12)
    assert start == pytest.approx(-2047.5 * LSB, rel=1e-12)
    assert len(model.missing_codes(code)) == 0


def test_one_code_twice_as_wide():
    # Code k0 = +1000 spans 2 LSB and every other code 1 LSB, so the
    # transitions above it move up by 1 LSB. With m = k + 2047, T(m) = m LSB
    # for m <= m0 = 3047 and (m + 1) LSB above, so the end-point line spans
    # 4095 LSB over 4094 steps: LSB_fit = 4095/4094 LSB.
    #   DNL(k0)    = 2 / LSB_fit - 1           = 4093/4095 = +0.99951
    #   DNL(other) = 1 / LSB_fit - 1           = -1/4095
    #   INL(k0)    = (m0 - m0 LSB_fit) / LSB_fit = -m0/4095 = -3047/4095 = -0.74408
    #   INL(k0+1)  = (m0 + 2 - (m0 + 1) LSB_fit) / LSB_fit = 1046/4095 = +0.25543
    # End points are 0 by construction.
    edges = ideal_edges() + (np.array(CODES) > 1000)
    x, code = sweep_rows(edges)
    inl, dnl, lsb, _ = model.linearity(x * LSB, code)
    at = 1000 + 2047
    assert lsb == pytest.approx(LSB * 4095 / 4094, rel=1e-12)
    assert dnl[at] == pytest.approx(4093 / 4095, abs=1e-9)
    assert dnl[at - 1] == pytest.approx(-1 / 4095, abs=1e-9)
    assert dnl[at + 1] == pytest.approx(-1 / 4095, abs=1e-9)
    assert inl[at] == pytest.approx(-3047 / 4095, abs=1e-9)
    assert inl[at + 1] == pytest.approx(1046 / 4095, abs=1e-9)
    assert inl[0] == inl[-1] == 0
    assert np.max(np.abs(inl)) == pytest.approx(3047 / 4095, abs=1e-9)
    assert len(model.missing_codes(code)) == 0


def test_missing_code_has_dnl_minus_one():
    # Code -500 never read: its transition is that of -499, so code -501 is
    # 2 LSB wide, the end points do not move and LSB_fit = 1 LSB. Then
    # DNL(-501) = +1, DNL(-500) = -1 and INL(-500) = +1.
    edges = ideal_edges()
    edges[-500 + 2047] = edges[-499 + 2047]
    x, code = sweep_rows(edges)
    inl, dnl, lsb, _ = model.linearity(x * LSB, code)
    assert list(model.missing_codes(code)) == [-500]
    assert lsb == pytest.approx(LSB, rel=1e-12)
    assert dnl[-501 + 2047] == pytest.approx(1.0, abs=1e-9)
    assert dnl[-500 + 2047] == pytest.approx(-1.0, abs=1e-9)
    assert inl[-500 + 2047] == pytest.approx(1.0, abs=1e-9)
    assert inl[-501 + 2047] == pytest.approx(0.0, abs=1e-9)


def test_missing_codes_cover_minus_2047_to_plus_2046():
    assert list(model.missing_codes(range(-2048, 2047))) == []
    assert list(model.missing_codes(range(-2046, 2048))) == [-2047]
    assert list(model.missing_codes([-2047, -2046, 2045, 2047])) == list(range(-2045, 2045)) + [2046]


def test_transition_is_the_first_x_at_or_above_the_code():
    # a code that drops back after its first reading keeps its first transition
    x, code = sweep_rows(ideal_edges())
    at = np.flatnonzero(code == 10)[0]
    code[at + 1] = 9
    edges = model.transitions(x, code)
    assert edges[10 + 2047] == x[at] == pytest.approx(9.5)
    assert edges[11 + 2047] == pytest.approx(10.5)


def test_sweep_must_reach_both_end_codes():
    x, code = sweep_rows(ideal_edges())
    with pytest.raises(MeasureError):
        model.transitions(x, np.minimum(code, 2046))
    with pytest.raises(MeasureError):
        model.transitions(x, np.maximum(code, -2047))


# ----------------------------------------------------------------------------
# ENOB
# ----------------------------------------------------------------------------

def test_ideal_quantiser_gives_twelve_bits():
    x, code, ovr = sine_rows(8192)
    assert model.enob(x, code, ovr) == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("noise_lsb", [0.5, 1.0, 3.0])
def test_noise_lowers_enob_as_the_formula_gives(noise_lsb):
    # rounding error and noise add in power: rms^2 = 1/12 + sigma^2
    x, code, ovr = sine_rows(20000, noise_lsb=noise_lsb)
    expected = 12 - 0.5 * np.log2(1 + 12 * noise_lsb ** 2)
    assert model.enob(x, code, ovr) == pytest.approx(expected, abs=0.03)


def test_enob_does_not_depend_on_gain_and_offset():
    x, code, ovr = sine_rows(8192, noise_lsb=1.0, amplitude_lsb=1800.0)
    reference = model.enob(x, code, ovr)
    assert model.enob(0.9 * x + 3e-3, code, ovr) == pytest.approx(reference, abs=1e-9)


def test_enob_needs_most_conversions_in_range():
    # a sine 1.3 times full scale clips on about 40% of its conversions
    x, code, ovr = sine_rows(4096, amplitude_lsb=1.3 * 2048)
    with pytest.raises(MeasureError):
        model.enob(x, code, ovr)


def test_enob_refuses_few_rows_and_a_falling_code():
    x, code, ovr = sine_rows(4096)
    with pytest.raises(MeasureError):
        model.enob(x[:40], code[:40], ovr[:40])
    with pytest.raises(MeasureError):
        model.enob(-x, code, ovr)


# ----------------------------------------------------------------------------
# Worst values
# ----------------------------------------------------------------------------

def test_offset_residual_keeps_sign_in_both_orders():
    assert model.offset_residual([-31, 12, 25, -7]) == -31 / 64
    assert model.offset_residual([25, -7, 12, -31]) == -31 / 64
    assert model.offset_residual([-19, -7, 12, 40]) == 40 / 64
    assert model.offset_residual([40, 12, -7, -19]) == 40 / 64


def test_drift_worst_in_both_orders():
    assert model.drift([27, -40, 125], [3, 45, -20]) == 42 / 64
    assert model.drift([27, -40, 125], [3, -20, 45]) == 42 / 64
    assert model.drift([27, -40, 125], [3, 10, -50]) == 53 / 64
    assert model.drift([27, 125, -40], [-3, -50, 10]) == 47 / 64


def test_drift_needs_one_reference_row():
    with pytest.raises(MeasureError):
        model.drift([-40, 125], [3, 4])
    with pytest.raises(MeasureError):
        model.drift([27, 27, 125], [3, 4, 5])


def test_code_difference_worst_in_both_orders():
    transistor = [-30, -13, -1, 2, 30]
    assert model.code_difference([-29, -13, -1, 2, 32], transistor) == 2
    assert model.code_difference([-32, -13, -1, 2, 31], transistor) == 2
    assert model.code_difference([-30, -13, -4, 2, 30], transistor) == 3
    assert model.code_difference(transistor, [-30, -13, -4, 2, 30]) == 3
    assert model.code_difference(transistor, transistor) == 0
    with pytest.raises(MeasureError):
        model.code_difference([-30, -13, -1, 2], transistor)


# ----------------------------------------------------------------------------
# Whole folder
# ----------------------------------------------------------------------------

def test_figures_of_a_folder(tmp_path, capsys):
    assert model.main([str(make_folder(tmp_path)), "--vddd", str(VDDD)]) == 0
    output = capsys.readouterr()
    found = figures_of(output.out)
    assert list(found) == ["inl_lsb", "dnl_lsb", "missing_codes", "enob",
                           "offset_residual_lsb", "drift_lsb", "code_diff_lsb"]
    assert found["inl_lsb"] == 0 and found["dnl_lsb"] == 0 and found["missing_codes"] == 0
    assert found["code_diff_lsb"] == 1
    assert found["enob"] == pytest.approx(12 - 0.5 * np.log2(13), abs=0.05)
    assert found["offset_residual_lsb"] == 25 / 64
    assert found["drift_lsb"] == 42 / 64

    # both sets of 6-bit readings on stderr, none of them as figures
    assert " = " not in output.err
    assert "-1.0312" in output.err and "-1.5625" in output.err


def test_figures_of_a_nonlinear_sweep(tmp_path, capsys):
    make_folder(tmp_path)
    write_sweep(tmp_path / "model_sweep.txt", edges=ideal_edges() + (np.array(CODES) > 1000))
    assert model.main([str(tmp_path), "--vddd", str(VDDD)]) == 0
    found = figures_of(capsys.readouterr().out)
    assert found["inl_lsb"] == pytest.approx(3047 / 4095, abs=1e-4)
    assert found["dnl_lsb"] == pytest.approx(4093 / 4095, abs=1e-4)


def test_supply_from_the_environment(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    assert model.main([str(tmp_path)]) == 2
    monkeypatch.setenv("SIGNOFF_VDDD", "1.62")
    assert model.main([str(tmp_path)]) == 0
    assert "code_diff_lsb = 1" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def fails(folder, capsys):
    status = model.main([str(folder), "--vddd", str(VDDD)])
    output = capsys.readouterr()
    assert output.out == ""
    assert "error:" in output.err
    return status != 0


@pytest.mark.parametrize("name", ["model_levels.txt", "model_sweep.txt", "model_sine.txt",
                                  "model_offset.txt", "model_drift.txt", "convert_1/waves.txt",
                                  "convert_5/waves.txt"])
def test_missing_file_fails(tmp_path, capsys, name):
    assert fails(make_folder(tmp_path, skip=[name]), capsys)


def test_missing_file_exits_nonzero_from_the_command_line(tmp_path):
    make_folder(tmp_path, skip=["model_drift.txt"])
    finished = subprocess.run([sys.executable, os.path.join(SCRIPTS, "model_measure.py"), str(tmp_path)],
                              capture_output=True, text=True, env={**os.environ, "SIGNOFF_VDDD": "1.8"})
    assert finished.returncode != 0
    assert " = " not in finished.stdout


def test_missing_column_fails(tmp_path, capsys):
    make_folder(tmp_path)
    shutil.copy(case("model_levels_no_ovr.txt"), tmp_path / "model_levels.txt")
    assert fails(tmp_path, capsys)
    with pytest.raises(MeasureError):
        model.read_table(case("model_levels_no_ovr.txt"), ("x_volts", "code", "result_fine", "ovr"))


def test_garbled_line_fails(tmp_path, capsys):
    # a fractional result_fine in an integer column
    make_folder(tmp_path)
    shutil.copy(case("model_levels_garbled.txt"), tmp_path / "model_levels.txt")
    assert fails(tmp_path, capsys)


@pytest.mark.parametrize("line", ["0.01 3 x 0", "0.01 3 190", "0.01 3 190 0 1", "0.01 3 190 2",
                                  "nan 3 190 0", "# 0.01 3 190 0"])
def test_bad_line_in_a_table_fails(tmp_path, line):
    path = tmp_path / "table.txt"
    path.write_text("# x_volts code result_fine ovr\n0.0 0 0 0\n" + line + "\n")
    with pytest.raises(MeasureError):
        model.read_table(str(path), ("x_volts", "code", "result_fine", "ovr"))


def test_table_without_header_or_rows_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("x_volts code result_fine ovr\n0.0 0 0 0\n")
    with pytest.raises(MeasureError):
        model.read_table(str(path), ("x_volts", "code"))
    path.write_text("# x_volts code result_fine ovr\n")
    with pytest.raises(MeasureError):
        model.read_table(str(path), ("x_volts", "code"))


def test_non_monotonic_sweep_fails(tmp_path, capsys):
    make_folder(tmp_path)
    order = np.arange(model.SWEEP_ROWS)
    order[[8000, 8001]] = order[[8001, 8000]]
    write_sweep(tmp_path / "model_sweep.txt", x_order=order)
    assert fails(tmp_path, capsys)


@pytest.mark.parametrize("name, keep", [("model_levels.txt", 4), ("model_offset.txt", 3),
                                        ("model_drift.txt", 2), ("model_sweep.txt", 16384)])
def test_wrong_row_count_fails(tmp_path, capsys, name, keep):
    make_folder(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    (tmp_path / name).write_text("\n".join(lines[:keep + 1]) + "\n")
    assert fails(tmp_path, capsys)


def test_extra_row_fails(tmp_path, capsys):
    make_folder(tmp_path)
    with open(tmp_path / "model_offset.txt", "a") as handle:
        handle.write("0.030  0  25  0\n")
    assert fails(tmp_path, capsys)


@pytest.mark.parametrize("name, row", [("model_offset.txt", 1), ("model_drift.txt", 2),
                                       ("model_sweep.txt", 8000)])
def test_ovr_where_none_is_allowed_fails(tmp_path, capsys, name, row):
    make_folder(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    fields = lines[row].split()
    lines[row] = " ".join(fields[:-1] + ["1"])
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    assert fails(tmp_path, capsys)


def test_levels_out_of_order_fail(tmp_path, capsys):
    make_folder(tmp_path)
    lines = (tmp_path / "model_levels.txt").read_text().splitlines()
    lines[1], lines[2] = lines[2], lines[1]
    (tmp_path / "model_levels.txt").write_text("\n".join(lines) + "\n")
    assert fails(tmp_path, capsys)


def test_drift_must_start_at_27_c(tmp_path, capsys):
    make_folder(tmp_path)
    lines = (tmp_path / "model_drift.txt").read_text().splitlines()
    lines[1], lines[2] = lines[2], lines[1]
    (tmp_path / "model_drift.txt").write_text("\n".join(lines) + "\n")
    assert fails(tmp_path, capsys)


def test_sweep_in_the_wrong_unit_fails(tmp_path, capsys):
    # x written in 6-bit LSB would make the sweep 64 times too wide
    make_folder(tmp_path)
    text = (tmp_path / "model_sweep.txt").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    for fields in rows:
        fields[0] = repr(float(fields[0]) * 64)
    (tmp_path / "model_sweep.txt").write_text(text[0] + "\n" + "\n".join(" ".join(f) for f in rows) + "\n")
    assert fails(tmp_path, capsys)


def model_figures_alone(folder, capsys):
    """The model's figures, without the agreement, and the reason on stderr."""
    assert model.main([str(folder), "--vddd", str(VDDD)]) == 0
    output = capsys.readouterr()
    found = figures_of(output.out)
    assert list(found) == ["inl_lsb", "dnl_lsb", "missing_codes", "enob",
                           "offset_residual_lsb", "drift_lsb"]
    assert found["inl_lsb"] == 0 and found["offset_residual_lsb"] == 25 / 64
    assert "no agreement figure:" in output.err and "code_diff_lsb is not printed" in output.err
    assert "error" not in output.err
    return output.err


def test_transistor_run_with_too_few_codes_keeps_the_model_figures(tmp_path, capsys):
    # the last deck read no code, or the first deck one of its two
    error = model_figures_alone(make_folder(tmp_path, transistor_codes=TRANSISTOR_CODES[:4]), capsys)
    assert "deck from level 5: 0 calibrated codes for 1 levels" in error
    (tmp_path / "short").mkdir()
    make_folder(tmp_path / "short")
    write_convert_waves(tmp_path / "short" / "convert_1" / "waves.txt", TRANSISTOR_CODES[:1],
                        TRANSISTOR_READINGS[:1])
    error = model_figures_alone(tmp_path / "short", capsys)
    assert "deck from level 1: 1 calibrated codes for 2 levels" in error


def test_levels_are_taken_from_each_deck_in_turn(tmp_path, capsys):
    make_folder(tmp_path, transistor_codes=[-30, -13, -1, 2, 27])
    assert model.main([str(tmp_path), "--vddd", str(VDDD)]) == 0
    assert figures_of(capsys.readouterr().out)["code_diff_lsb"] == 3
    (tmp_path / "first").mkdir()
    make_folder(tmp_path / "first", transistor_codes=[-26, -13, -1, 2, 30])
    assert model.main([str(tmp_path / "first"), "--vddd", str(VDDD)]) == 0
    assert figures_of(capsys.readouterr().out)["code_diff_lsb"] == 4


def test_transistor_run_with_ovr_keeps_the_model_figures(tmp_path, capsys):
    error = model_figures_alone(make_folder(tmp_path, transistor_ovr=[0, 0, 0, 0, 1]), capsys)
    assert "ovr set on level 5" in error


def test_model_level_with_ovr_keeps_the_model_figures(tmp_path, capsys):
    make_folder(tmp_path)
    lines = (tmp_path / "model_levels.txt").read_text().splitlines()
    fields = lines[3].split()
    lines[3] = " ".join(fields[:-1] + ["1"])
    (tmp_path / "model_levels.txt").write_text("\n".join(lines) + "\n")
    error = model_figures_alone(tmp_path, capsys)
    assert "model levels: ovr set on conversion 3" in error


def test_garbled_transistor_waves_fail(tmp_path, capsys):
    make_folder(tmp_path)
    path = tmp_path / "convert_3" / "waves.txt"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert fails(tmp_path, capsys)
