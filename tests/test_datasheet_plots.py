# ============================================================================
# test_datasheet_plots.py    known answers for the datasheet plot script
# ============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_plots as plots  # noqa: E402
import model_measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VR = 0.4
LSB_12BIT = VR / 2048

OPPOSITE = plots.Conditions(opamp_offset=-0.030, comparator_offset=0.020)


# ----------------------------------------------------------------------------
# Conversion time
# ----------------------------------------------------------------------------

# Phase log that make logic-test prints for 6-bit full scale with the op-amp
# at +30 mV and the comparator at -20 mV
LOGIC_TEST_PLUS = [("AZ", 16), ("PRESET", 5), ("ZERO", 13), ("FINE", 17), ("INT", 32),
                   ("UP", 32), ("DOWN", 6), ("FINE", 11), ("DONE", 2)]
LOGIC_TEST_MINUS = [("AZ", 16), ("PRESET", 5), ("ZERO", 13), ("FINE", 17), ("INT", 32),
                    ("UP", 5), ("DOWN", 44), ("FINE", 13), ("DONE", 2)]

# The same at 12 bits
LOGIC_TEST_PLUS_12 = [("AZ", 256), ("PRESET", 65), ("ZERO", 851), ("INT", 4096), ("UP", 3590),
                      ("DOWN", 77), ("DONE", 2)]
LOGIC_TEST_MINUS_12 = [("AZ", 256), ("PRESET", 65), ("ZERO", 851), ("INT", 4096), ("UP", 65),
                       ("DOWN", 4836), ("DONE", 2)]


@pytest.mark.parametrize("x, mode12, expected", [(VR, False, LOGIC_TEST_PLUS),
                                                 (-VR, False, LOGIC_TEST_MINUS),
                                                 (VR, True, LOGIC_TEST_PLUS_12),
                                                 (-VR, True, LOGIC_TEST_MINUS_12)])
def test_phases_match_logic_testbench(x, mode12, expected):
    assert plots.conversion_phases(x, mode12, plots.TESTBENCH) == expected


# Totals worked by hand from the same behavioural integrator
@pytest.mark.parametrize("x, mode12, conditions, expected", [
    (VR, False, plots.TESTBENCH, 134),
    (-VR, False, plots.TESTBENCH, 147),
    (0.0, False, plots.TESTBENCH, 122),
    (VR, False, OPPOSITE, 144),
    (0.0, False, OPPOSITE, 120),
    (VR, True, plots.TESTBENCH, 8937),
    (-VR, True, plots.TESTBENCH, 10171),
    (0.0, True, plots.TESTBENCH, 5743),
])
def test_conversion_clocks_known(x, mode12, conditions, expected):
    assert plots.conversion_clocks(x, mode12, conditions) == expected


def test_first_code_matches_logic_testbench():
    # make logic-test: reset release to first code 6.300 us at 6-bit full scale
    assert plots.first_code_clocks(VR, False, plots.TESTBENCH) == 315


@pytest.mark.parametrize("x, worst, clocks", [(VR, OPPOSITE, 144), (-VR, plots.TESTBENCH, 147)])
def test_longest_in_both_orders(x, worst, clocks):
    for spread in ((plots.TESTBENCH, OPPOSITE), (OPPOSITE, plots.TESTBENCH)):
        assert plots.longest_clocks(x, False, spread) == (clocks, worst)


def test_longest_needs_conditions():
    with pytest.raises(plots.PlotError):
        plots.longest_clocks(0.0, False, ())


# ----------------------------------------------------------------------------
# 12-bit linearity
# ----------------------------------------------------------------------------

def sweep(bow=0.0, drop=None):
    """A 1/4 LSB grid over the model sweep's span, which holds its whole-LSB
    grid and closes in on every transition."""
    x = model_measure.SWEEP_FIRST + 0.25 * np.arange(4 * 4200 + 1)
    code = np.floor(x - bow * (1.0 - (x / 2048.0) ** 2) + 0.5).astype(int)
    code = np.clip(code, -2048, 2047)
    if drop is not None:
        code[code == drop] = drop + 1
    return x, code


def write_sweep(path, x, code, ovr=None):
    ovr = np.zeros(len(x), dtype=int) if ovr is None else ovr
    with open(path, "w") as handle:
        handle.write("# x_volts code result_fine ovr\n")
        for value, number, flag in zip(x, code, ovr):
            handle.write(f"{value * LSB_12BIT:.9e} {number} {number * 64} {flag}\n")


def test_ideal_sweep_is_linear():
    _, inl, dnl, missing = plots.linearity(*sweep())
    assert np.max(np.abs(inl)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9 and len(missing) == 0


# Each transition reads midway between the grid points around it. A bow of
# +0.6 LSB puts the middle transition at +0.1 (read 0.025 high) and the end
# ones just above a grid point (read 1/8 high), and -0.6 LSB puts them at
# -1.1 and just below a grid point, so both bows read 0.5 LSB.
def test_bow_gives_signed_inl():
    codes, inl, _, _ = plots.linearity(*sweep(bow=0.6))
    assert inl[codes == 0][0] == pytest.approx(0.5)
    assert np.max(np.abs(inl)) == pytest.approx(0.5)
    codes, inl, _, _ = plots.linearity(*sweep(bow=-0.6))
    assert inl[codes == 0][0] == pytest.approx(-0.5)


def test_missing_code():
    codes, _, dnl, missing = plots.linearity(*sweep(drop=100))
    assert list(missing) == [100]
    assert dnl[codes[:-1] == 100][0] == pytest.approx(-1.0, abs=0.01)


def test_sweep_that_stops_short_fails():
    x, code = sweep()
    with pytest.raises(plots.PlotError):
        plots.linearity(x, np.minimum(code, 2000))


def test_sweep_plots_carry_the_script(tmp_path):
    from PIL import Image
    path = tmp_path / "model_sweep.txt"
    write_sweep(path, *sweep(bow=0.5))
    assert plots.main(["--out", str(tmp_path), "sweep", str(path)]) == 0
    for name in ("tislope_transfer_12bit.png", "tislope_inl_12bit.png"):
        image = Image.open(tmp_path / name)
        assert image.size == (640, 400)
        assert image.info["Software"] == plots.SCRIPT
        assert str(path) in image.info["Description"]
        assert os.path.getsize(tmp_path / name) < 80000


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["datasheet_sweep_garbled.txt", "datasheet_sweep_short.txt",
                                  "no_such_sweep.txt"])
def test_bad_sweep_fails(name, tmp_path, capsys):
    assert plots.main(["--out", str(tmp_path), "sweep", os.path.join(CASES, name)]) == 1
    captured = capsys.readouterr()
    assert "error:" in captured.err and "inl_lsb" not in captured.out
    assert not list(tmp_path.iterdir())


def test_sweep_with_ovr_inside_fails(tmp_path):
    x, code = sweep()
    ovr = np.zeros(len(x), dtype=int)
    ovr[len(x) // 2] = 1
    write_sweep(tmp_path / "sweep.txt", x, code, ovr)
    with pytest.raises(plots.PlotError, match="ovr"):
        plots.read_sweep(str(tmp_path / "sweep.txt"))


def test_sweep_read_twice_at_one_x_fails(tmp_path):
    x, code = sweep()
    x[11] = x[10]
    write_sweep(tmp_path / "sweep.txt", x, code)
    with pytest.raises(plots.PlotError, match="twice"):
        plots.read_sweep(str(tmp_path / "sweep.txt"))


def test_sweep_not_closed_in_fails(tmp_path):
    x, code = sweep(drop=100)
    write_sweep(tmp_path / "sweep.txt", x, code)
    with pytest.raises(plots.PlotError, match="not closed in"):
        plots.read_sweep(str(tmp_path / "sweep.txt"))


@pytest.mark.parametrize("name", ["datasheet_waves_garbled.txt", "no_such_waves.txt"])
def test_bad_waves_fail(name, tmp_path, capsys):
    assert plots.main(["--out", str(tmp_path), "waves", os.path.join(CASES, name)]) == 1
    assert "error:" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_waves_without_a_result_fail(tmp_path):
    path = tmp_path / "waves.txt"
    with open(os.path.join(CASES, "datasheet_waves_garbled.txt")) as source:
        path.write_text("".join(source.readlines()[:3]))
    with pytest.raises(plots.PlotError):
        plots.plot_waves(str(path), str(tmp_path), 1.8, 1, "vint")
