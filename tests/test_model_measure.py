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
    """Transition into each code -2047 ... +2047 in LSB, rounding to nearest,
    set off the sweep's grid and its halvings."""
    return np.array(CODES, dtype=float) - 0.5 + 0.1


def code_at(edges, x):
    """Code of a transfer with the given transitions (a code is reached at
    its transition, as in round half up), clamped to the end codes."""
    return int(np.clip(-2048 + np.searchsorted(edges, x, side="right"), -2048, 2047))


def sweep_rows(edges, transition=model.TRANSITION_LSB, gap=model.GAP_LSB):
    """x in LSB and codes in the order the model testbench converts them:
    the whole-LSB grid, each step followed by the halvings that close in on
    its transitions, and on any skipped code further."""
    grid = model.SWEEP_FIRST + model.SWEEP_STEP * np.arange(model.SWEEP_GRID)
    x = [grid[0]]
    code = [code_at(edges, grid[0])]
    previous = code[0]
    for low, high in zip(grid[:-1], grid[1:]):
        x.append(high)
        code.append(code_at(edges, high))
        stack = [(low, previous, high, code[-1])]
        previous = code[-1]
        while stack:
            a, code_a, b, code_b = stack.pop()
            jump = abs(code_b - code_a)
            if jump == 0 or (b - a <= transition * 1.000001 and (jump == 1 or b - a <= gap * 1.000001)):
                continue
            middle = 0.5 * (a + b)
            x.append(middle)
            code.append(code_at(edges, middle))
            stack += [(a, code_a, middle, code[-1]), (middle, code[-1], b, code_b)]
    return np.array(x), np.array(code)


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write("# " + " ".join(names) + "\n")
        for values in zip(*columns):
            handle.write(" ".join(f"{value:.12g}" if isinstance(value, float) else str(value)
                                  for value in values) + "\n")


def write_sweep(path, edges=None, rows=None):
    x, code = sweep_rows(ideal_edges() if edges is None else edges) if rows is None else rows
    ovr = (((x > 2047.25) & (code == 2047)) | ((x < -2048.25) & (code == -2048))).astype(int)
    write_table(path, ["x_volts", "code", "result_fine", "ovr"],
                [[float(value) for value in x * LSB], [int(value) for value in code],
                 [int(value) for value in np.round(x * 64)], [int(value) for value in ovr]])


def sweep_path(root, offset):
    return root / f"model_{model.sweep_task(offset)}.txt"


def wide_code_edges(code, extra):
    """Ideal transitions with code made extra LSB wider."""
    return ideal_edges() + extra * (np.array(CODES) > code)


def drift_rows(shifts):
    """Drift table of an ideal transfer around vag, moved by shifts[temp] LSB
    at each temperature, 27 C first."""
    grid = -model.DRIFT_SPAN + model.DRIFT_STEP * np.arange(model.DRIFT_ROWS)
    rows = []
    for temp in (27, -40, 125):
        edges = ideal_edges() + shifts.get(temp, 0.0)
        for x in grid:
            code = code_at(edges, x)
            rows.append((float(temp), float(x * LSB), code, code * 64, 0))
    return rows


def write_drift(path, shifts, rows=None):
    rows = drift_rows(shifts) if rows is None else rows
    write_table(path, ["temp_c", "x_volts", "code", "result_fine", "ovr"], list(zip(*rows)))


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


SINE_NOISE_LSB = (1.0, 0.5, 3.0, 2.0, 1.5)


def enob_of(noise_lsb):
    """rounding error and noise add in power: rms^2 = 1/12 + sigma^2"""
    return 12 - 0.5 * np.log2(1 + 12 * noise_lsb ** 2)


def write_sine(path, noise_lsb, seed=1):
    x, code, ovr = sine_rows(4096, noise_lsb=noise_lsb, seed=seed)
    write_table(path, ["x_volts", "code", "result_fine", "ovr"],
                [[float(value) for value in x], list(code), list(code * 64), list(ovr)])


def make_folder(root, skip=(), transistor_codes=TRANSISTOR_CODES, transistor_ovr=None):
    """Folder as the model bench leaves it: hand-written 6-bit and offset
    tables, ideal sweeps at every op-amp offset, noisy sines, a drift table
    and the transistor waveforms."""
    for name in ("model_levels.txt", "model_offset.txt"):
        shutil.copy(case(name), root / name)
    rows = sweep_rows(ideal_edges())
    for offset in model.SWEEP_OFFSETS_V:
        write_sweep(sweep_path(root, offset), rows=rows)
    for seed, noise in zip(model.SINE_SEEDS, SINE_NOISE_LSB):
        write_sine(root / f"model_sine_{seed}.txt", noise, seed)
    write_drift(root / "model_drift.txt", {-40: -0.625, 125: 0.5})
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

def sorted_rows(edges):
    x, code = sweep_rows(edges)
    return model.sorted_sweep(x * LSB, code)


def test_ideal_ramp_has_no_nonlinearity():
    # Each transition k - 0.4 is closed in to (k - 0.5, k - 0.25] and read
    # at k - 0.375, the same offset for every code.
    x, code = sorted_rows(ideal_edges())
    inl, dnl, lsb, start = model.linearity(x, code)
    assert len(inl) == 4095 and len(dnl) == 4094
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9
    assert lsb == pytest.approx(1.0, rel=1e-12)
    assert start == pytest.approx(-2047.375, abs=1e-9)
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
    x, code = sorted_rows(wide_code_edges(1000, 1.0))
    inl, dnl, lsb, _ = model.linearity(x, code)
    at = 1000 + 2047
    assert lsb == pytest.approx(4095 / 4094, rel=1e-12)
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
    # 2 LSB wide and the end points do not move. The skip is closed in to
    # 1/256 LSB around -499.4 and read within 1/512 LSB of it, where the
    # other transitions read 0.025 LSB high, so DNL(-501) = +1 and
    # INL(-500) = +1 to within 0.03.
    edges = ideal_edges()
    edges[-500 + 2047] = edges[-499 + 2047]
    x, code = sorted_rows(edges)
    inl, dnl, lsb, _ = model.linearity(x, code)
    assert list(model.missing_codes(code)) == [-500]
    assert lsb == pytest.approx(1.0, rel=1e-12)
    assert dnl[-501 + 2047] == pytest.approx(1.0, abs=0.03)
    assert dnl[-500 + 2047] == -1.0
    assert inl[-500 + 2047] == pytest.approx(1.0, abs=0.03)
    assert inl[-501 + 2047] == pytest.approx(0.0, abs=1e-9)


def test_code_narrower_than_a_step_is_found():
    # Code +300 is 0.3 LSB wide inside one grid step, between +299.6 and
    # +299.9; the sweep closes in on the skip and reads it.
    edges = ideal_edges()
    edges[300 + 2047] = 299.6
    edges[301 + 2047] = 299.9
    x, code = sorted_rows(edges)
    # Its transitions read at 299.625 and 299.875, so its DNL reads -0.75
    # against -0.7.
    assert 300 in code
    assert len(model.missing_codes(code)) == 0
    _, dnl, _, _ = model.linearity(x, code)
    assert dnl[300 + 2047] == pytest.approx(-0.75, abs=1e-9)


def test_code_narrower_than_the_gap_resolution_counts_missing():
    edges = ideal_edges()
    edges[300 + 2047] = 299.6
    edges[301 + 2047] = 299.6 + model.GAP_LSB / 4
    x, code = sorted_rows(edges)
    assert list(model.missing_codes(code)) == [300]


def test_missing_codes_cover_minus_2047_to_plus_2046():
    assert list(model.missing_codes(range(-2048, 2047))) == []
    assert list(model.missing_codes(range(-2046, 2048))) == [-2047]
    assert list(model.missing_codes([-2047, -2046, 2045, 2047])) == list(range(-2045, 2045)) + [2046]


def test_transition_is_read_between_the_conversions_around_it():
    # a code that drops back after its first reading keeps its first transition
    x, code = sorted_rows(ideal_edges())
    at = np.flatnonzero(code == 10)[0]
    code[at + 1] = 9
    edges = model.transitions(x, code)
    assert edges[10 + 2047] == pytest.approx(0.5 * (x[at - 1] + x[at]))
    assert edges[10 + 2047] == pytest.approx(9.625)
    assert edges[11 + 2047] == pytest.approx(10.625)


def test_sweep_short_of_an_end_code_reads_a_large_inl():
    # A transfer clipped at code -2040 has T(-2047) ... T(-2040) at the
    # sweep's start, -2100. The end-point line then has an LSB of
    # (2046.625 + 2100) / 4094 and reaches -2100 + 8 LSB at code -2039,
    # whose transition reads -2039.375, so INL(-2039) is 51.86 LSB.
    x, code = sorted_rows(ideal_edges())
    clipped = np.maximum(code, -2040)
    assert not model.end_codes_reached(clipped)
    edges = model.transitions(x, clipped)
    assert np.all(edges[:8] == model.SWEEP_FIRST)
    inl, _, _, _ = model.linearity(x, clipped)
    lsb = (2046.625 + 2100) / 4094
    assert np.max(np.abs(inl)) == pytest.approx((2100 - 2039.375 - 8 * lsb) / lsb, abs=1e-6)
    assert inl[-2039 + 2047] == np.max(np.abs(inl))
    assert list(model.missing_codes(clipped)) == list(range(-2047, -2040))
    top = np.minimum(code, 2046)
    assert not model.end_codes_reached(top)
    assert model.transitions(x, top)[-1] == model.SWEEP_LAST
    assert model.end_codes_reached(code)


def test_sweep_in_any_order_reads_alike():
    x, code = sweep_rows(wide_code_edges(-700, 0.5))
    order = np.random.default_rng(3).permutation(len(x))
    first = model.linearity(*model.sorted_sweep(x * LSB, code))
    second = model.linearity(*model.sorted_sweep(x[order] * LSB, code[order]))
    for one, other in zip(first, second):
        assert np.all(one == other)


def test_sweep_not_closed_in_fails():
    # the grid alone, and a skip left at the transition resolution
    x, code = sweep_rows(ideal_edges())
    grid = np.abs(x - np.round(x)) < 1e-9
    with pytest.raises(MeasureError, match="not closed in"):
        model.sorted_sweep(x[grid] * LSB, code[grid])
    edges = ideal_edges()
    edges[-500 + 2047] = edges[-499 + 2047]
    x, code = sweep_rows(edges, gap=model.TRANSITION_LSB)
    with pytest.raises(MeasureError, match="not closed in"):
        model.sorted_sweep(x * LSB, code)


def test_sweep_short_of_its_grid_or_twice_at_one_x_fails():
    x, code = sweep_rows(ideal_edges())
    with pytest.raises(MeasureError, match="grid rows"):
        model.sorted_sweep(x[:-1] * LSB, code[:-1])
    with pytest.raises(MeasureError, match="grid rows"):
        model.sorted_sweep(x * 64 * LSB, code)
    with pytest.raises(MeasureError, match="twice"):
        model.sorted_sweep(np.append(x, x[5]) * LSB, np.append(code, code[5]))


def test_worst_magnitude_in_both_orders():
    assert model.worst_magnitude([0.3, -0.9, 0.5]) == 0.9
    assert model.worst_magnitude([0.5, -0.9, 0.3][::-1]) == 0.9
    assert model.worst_magnitude([1.2, -0.4]) == 1.2
    assert model.worst_magnitude([-0.4, 1.2]) == 1.2
    with pytest.raises(MeasureError):
        model.worst_magnitude([])


def test_sweep_names():
    assert [model.sweep_task(offset) for offset in model.SWEEP_OFFSETS_V] == [
        "sweep_0mv", "sweep_p7p5mv", "sweep_m7p5mv", "sweep_p15mv", "sweep_m15mv", "sweep_p30mv", "sweep_m30mv"]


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


def drift_table(shifts, order=(27, -40, 125)):
    rows = [row for temp in order for row in drift_rows(shifts) if row[0] == temp]
    columns = list(zip(*rows))
    return (np.array(columns[0]), np.array(columns[1]) / LSB, np.array(columns[2]))


def test_drift_reads_the_shift_of_the_transitions_around_vag():
    # transitions at -0.4 and +0.6 LSB at 27 C, moved by whole sixteenths
    shifts, beyond = model.drift(*drift_table({-40: -0.625, 125: 0.5625}))
    assert shifts == {-40.0: pytest.approx(-0.625, abs=1e-9), 125.0: pytest.approx(0.5625, abs=1e-9)}
    assert beyond == []


def test_drift_between_steps_reads_within_a_sixteenth():
    shifts, _ = model.drift(*drift_table({-40: -0.3, 125: 0.01}))
    assert shifts[-40.0] == pytest.approx(-0.3, abs=1 / 32)
    assert shifts[125.0] == pytest.approx(0.01, abs=1 / 32)


@pytest.mark.parametrize("cold, hot, worst", [(-0.625, 0.5625, 0.625), (0.5625, -0.625, 0.625),
                                              (0.25, -1.5, 1.5), (-1.5, 0.25, 1.5)])
def test_drift_figure_is_the_worst_temperature(tmp_path, cold, hot, worst):
    write_drift(tmp_path / "drift.txt", {-40: cold, 125: hot})
    table = model.read_table(str(tmp_path / "drift.txt"), model.FILES["drift"][1])
    shift, line = model.drift_figure(table)
    assert shift == pytest.approx(worst, abs=1e-9)
    assert f"{cold:+.4f} LSB at -40 C" in line and f"{hot:+.4f} LSB at 125 C" in line


def test_drift_needs_reference_rows():
    temp, x, code = drift_table({})
    with pytest.raises(MeasureError):
        model.drift(temp[temp != 27], x[temp != 27], code[temp != 27])
    with pytest.raises(MeasureError):
        model.drift(np.full(len(temp), 27.0), x, code)


def test_drift_beyond_the_sweep_reads_at_least_the_sweep(tmp_path):
    # The transitions read at -0.40625 and +0.59375 at 27 C. Moved by +7
    # LSB they leave the sweep, whose end at +6 stands in for both, so the
    # shift reads (6.40625 + 5.40625) / 2; moved by -9, the start at -6
    # gives (-5.59375 - 6.59375) / 2.
    shifts, beyond = model.drift(*drift_table({-40: 7.0}))
    assert shifts[-40.0] == pytest.approx(5.90625, abs=1e-9) and beyond == [-40.0]
    shifts, beyond = model.drift(*drift_table({125: -9.0}))
    assert shifts[125.0] == pytest.approx(-6.09375, abs=1e-9) and beyond == [125.0]
    write_drift(tmp_path / "drift.txt", {-40: 7.0})
    table = model.read_table(str(tmp_path / "drift.txt"), model.FILES["drift"][1])
    shift, line = model.drift_figure(table)
    assert shift == pytest.approx(5.90625, abs=1e-9) and "at least +5.9062 LSB at -40 C" in line


def test_drift_without_a_transition_at_27_c_fails():
    temp, x, code = drift_table({})
    code = np.where(temp == 27, 0, code)
    with pytest.raises(MeasureError, match="no transition"):
        model.drift(temp, x, code)


@pytest.mark.parametrize("change", ["short", "order", "ovr", "x"])
def test_garbled_drift_table_fails(tmp_path, change):
    rows = drift_rows({-40: -0.625})
    if change == "short":
        rows = rows[:-1]
    elif change == "order":
        rows = rows[model.DRIFT_ROWS:2 * model.DRIFT_ROWS] + rows[:model.DRIFT_ROWS] + rows[2 * model.DRIFT_ROWS:]
    elif change == "ovr":
        rows[40] = rows[40][:4] + (1,)
    else:
        rows[40] = (rows[40][0], rows[41][1]) + rows[40][2:]
    write_drift(tmp_path / "drift.txt", {}, rows)
    table = model.read_table(str(tmp_path / "drift.txt"), model.FILES["drift"][1])
    with pytest.raises(MeasureError):
        model.drift_figure(table)


def test_reading_difference_worst_in_both_orders():
    transistor = [-30.03125, -12.953125, -1.0, 2.0, 29.984375]
    assert model.reading_difference([-30.0, -12.953125, -1.0, 2.0, 30.0], transistor) == 1 / 32
    assert model.reading_difference(transistor, [-30.0, -12.953125, -1.0, 2.0, 30.0]) == 1 / 32
    assert model.reading_difference([-30.03125, -12.953125, -1.25, 2.0, 29.984375], transistor) == 0.25
    assert model.reading_difference([-30.03125, -12.953125, -0.75, 2.0, 29.984375], transistor) == 0.25
    assert model.reading_difference(transistor, transistor) == 0
    with pytest.raises(MeasureError):
        model.reading_difference(transistor[:4], transistor)
    with pytest.raises(MeasureError):
        model.reading_difference(transistor, transistor[:4] + [None])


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

TAGS = ["0mv", "p7p5mv", "m7p5mv", "p15mv", "m15mv", "p30mv", "m30mv"]
FIGURES = (["inl_lsb", "dnl_lsb", "missing_codes", "enob", "enob_best", "offset_residual_lsb", "drift_lsb"]
           + [f"{name}_{tag}" for tag in TAGS for name in ("inl_lsb", "dnl_lsb", "missing_codes")])


def test_figures_of_a_folder(tmp_path, capsys):
    assert model.main([str(make_folder(tmp_path)), "--vddd", str(VDDD)]) == 0
    output = capsys.readouterr()
    found = figures_of(output.out)
    assert list(found) == FIGURES + ["code_diff_lsb", "fine_diff_lsb"]
    assert found["inl_lsb"] == 0 and found["dnl_lsb"] == 0 and found["missing_codes"] == 0
    assert found["code_diff_lsb"] == 1
    assert found["fine_diff_lsb"] == pytest.approx(0.53125, abs=1e-6)
    assert found["enob"] == pytest.approx(enob_of(3.0), abs=0.05)
    assert found["enob_best"] == pytest.approx(enob_of(0.5), abs=0.05)
    assert found["offset_residual_lsb"] == 25 / 64
    assert found["drift_lsb"] == 0.625

    # both sets of 6-bit readings on stderr, none of them as figures
    assert " = " not in output.err
    assert "-1.0312" in output.err and "-1.5625" in output.err
    assert "-0.6250 LSB at -40 C" in output.err and "+0.5000 LSB at 125 C" in output.err


@pytest.mark.parametrize("first, second", [(-0.0075, 0.015), (0.015, -0.0075)])
def test_sweep_figures_are_the_worst_over_offsets(tmp_path, capsys, first, second):
    # one sweep with a code 1.5 LSB wide, another with two codes missing
    make_folder(tmp_path)
    write_sweep(sweep_path(tmp_path, first), edges=wide_code_edges(1000, 0.5))
    edges = ideal_edges()
    edges[-500 + 2047] = edges[-499 + 2047]
    edges[700 + 2047] = edges[701 + 2047]
    write_sweep(sweep_path(tmp_path, second), edges=edges)
    assert model.main([str(tmp_path), "--vddd", str(VDDD)]) == 0
    found = figures_of(capsys.readouterr().out)
    wide, skipped = model.sweep_task(first)[6:], model.sweep_task(second)[6:]
    assert found[f"inl_lsb_{wide}"] == pytest.approx(0.5 * 3047 / 4094.5, abs=1e-3)
    assert found[f"dnl_lsb_{wide}"] == pytest.approx(0.5, abs=1e-3)
    assert found[f"missing_codes_{wide}"] == 0
    assert found[f"inl_lsb_{skipped}"] == pytest.approx(1.0, abs=0.03)
    assert found[f"dnl_lsb_{skipped}"] == 1.0
    assert found[f"missing_codes_{skipped}"] == 2
    assert found["inl_lsb"] == found[f"inl_lsb_{skipped}"]
    assert found["dnl_lsb"] == 1.0
    assert found["missing_codes"] == 2
    assert found["inl_lsb_0mv"] == 0 and found["missing_codes_m30mv"] == 0


@pytest.mark.parametrize("wide, worst", [(0.5, 3046 * 1.5 / 4095.5), (1.5, 3047 * 1.5 / 4095.5)])
def test_inl_figure_is_the_worst_sweep_either_way(tmp_path, capsys, wide, worst):
    # A code at k0 made e LSB wider gives a worst INL of 3047 e / (4094 + e)
    # at k0 = +1000 and 3046 e / (4094 + e) at k0 = -1000.
    make_folder(tmp_path)
    write_sweep(sweep_path(tmp_path, 0.030), edges=wide_code_edges(1000, wide))
    write_sweep(sweep_path(tmp_path, -0.030), edges=wide_code_edges(-1000, 2.0 - wide))
    assert model.main([str(tmp_path), "--vddd", str(VDDD)]) == 0
    found = figures_of(capsys.readouterr().out)
    assert found["inl_lsb"] == pytest.approx(worst, abs=1e-4)
    assert found["inl_lsb"] == max(found["inl_lsb_p30mv"], found["inl_lsb_m30mv"])


def test_enob_figures_are_the_worst_and_best_seed(tmp_path, capsys):
    make_folder(tmp_path)
    write_sine(tmp_path / "model_sine_1.txt", 3.0, 1)
    write_sine(tmp_path / "model_sine_3.txt", 1.0, 3)
    write_sine(tmp_path / "model_sine_5.txt", 0.25, 5)
    assert model.main([str(tmp_path), "--vddd", str(VDDD)]) == 0
    found = figures_of(capsys.readouterr().out)
    assert found["enob"] == pytest.approx(enob_of(3.0), abs=0.05)
    assert found["enob_best"] == pytest.approx(enob_of(0.25), abs=0.05)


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


@pytest.mark.parametrize("name", ["model_levels.txt", "model_sweep_0mv.txt", "model_sweep_m30mv.txt",
                                  "model_sine_1.txt", "model_sine_5.txt",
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


def test_sweep_not_closed_in_fails_the_folder(tmp_path, capsys):
    make_folder(tmp_path)
    x, code = sweep_rows(ideal_edges())
    keep = np.abs(x - np.round(x)) < 1e-9
    write_sweep(sweep_path(tmp_path, -0.015), rows=(x[keep], code[keep]))
    assert fails(tmp_path, capsys)


@pytest.mark.parametrize("name, keep", [("model_levels.txt", 4), ("model_offset.txt", 3),
                                        ("model_drift.txt", 2), ("model_sweep_p15mv.txt", 4200)])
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
                                       ("model_sweep_p7p5mv.txt", 4000)])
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
    rows = drift_rows({})
    write_drift(tmp_path / "model_drift.txt", {}, rows[model.DRIFT_ROWS:] + rows[:model.DRIFT_ROWS])
    assert fails(tmp_path, capsys)


def test_sweep_in_the_wrong_unit_fails(tmp_path, capsys):
    # x written in 6-bit LSB would make the sweep 64 times too wide
    make_folder(tmp_path)
    x, code = sweep_rows(ideal_edges())
    write_sweep(sweep_path(tmp_path, 0.0075), rows=(x * 64, code))
    assert fails(tmp_path, capsys)


def model_figures_alone(folder, capsys):
    """The model's figures, without the agreement, and the reason on stderr."""
    assert model.main([str(folder), "--vddd", str(VDDD)]) == 0
    output = capsys.readouterr()
    found = figures_of(output.out)
    assert list(found) == FIGURES
    assert found["inl_lsb"] == 0 and found["offset_residual_lsb"] == 25 / 64
    assert "no agreement figure:" in output.err
    assert "code_diff_lsb and fine_diff_lsb are not printed" in output.err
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
