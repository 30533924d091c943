# ============================================================================
# test_model_blocks.py    fits of the converter model's block parameters
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_blocks as mb  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def read_case(name):
    return mb.parse_values((CASES / name).read_text())


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_garbled_value_fails():
    with pytest.raises(mb.FitError, match="does not parse"):
        read_case("model_blocks_garbled.txt")


def test_empty_value_fails():
    with pytest.raises(mb.FitError):
        mb.parse_values("rin_cap_f = \n")


def test_missing_value_fails():
    with pytest.raises(mb.FitError, match="missing value"):
        mb.one({"a": [1.0]}, "rin_cap_f")


def test_repeated_value_fails():
    with pytest.raises(mb.FitError, match="printed 2 times"):
        mb.one({"rin_cap_f": [1.0, 2.0]}, "rin_cap_f")


def test_nan_fails():
    with pytest.raises(mb.FitError, match="not finite"):
        mb.parse_values("unity_hz = nan\n")


# ----------------------------------------------------------------------------
# Op-amp transfer
# ----------------------------------------------------------------------------

def test_opamp_transfer_offset_gain_and_clipping():
    values = read_case("model_blocks_opamp_clipped.txt")
    lines = []
    result = mb.fit_opamp_transfer(values["dc_vint_v"], values["dc_input_v"], lines.append)
    targets = 0.4 + 0.1 * np.arange(11)
    expected = 0.002 - (targets - 0.9) / 5000
    assert result[:10] == pytest.approx(expected[:10], abs=1e-9)
    assert result[5] == pytest.approx(0.002, abs=1e-9)
    assert (result[0] - result[9]) == pytest.approx(0.9 / 5000, rel=1e-6)
    # 1.4 V is not reached: the value at 1.3 V stands in, and the log says so
    assert result[10] == result[9]
    assert len(lines) == 1 and "opamp_input_10" in lines[0] and "not reached" in lines[0]


def test_opamp_transfer_low_clip():
    vint = np.linspace(0.55, 1.45, 46)
    vinput = -(vint - 0.9) / 4000
    lines = []
    result = mb.fit_opamp_transfer(vint[::-1], vinput[::-1], lines.append)
    assert result[0] == result[1] == result[2]
    assert result[2] == pytest.approx(-(0.6 - 0.9) / 4000, abs=1e-9)
    assert len(lines) == 2


def test_opamp_transfer_unreached_fails():
    with pytest.raises(mb.FitError):
        mb.fit_opamp_transfer([1.5, 1.6], [0.0, -1e-5], print)


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

def test_array_resistance_and_coefficients():
    values = read_case("model_blocks_array_sweep.txt")
    r0, vc1, vc2 = mb.fit_resistance(values["dc6_u_v"], values["dc6_r_ohm"])
    assert r0 == pytest.approx(46e3, rel=1e-6)
    assert vc1 == pytest.approx(-2e-3, rel=1e-3)
    assert vc2 == pytest.approx(5e-3, rel=1e-3)


def test_array_sweep_too_short_fails():
    with pytest.raises(mb.FitError):
        mb.fit_resistance([0.0, 0.1], [1e3, 1e3])


def test_step_delay_from_deficit():
    # 20 ns before the step, 50 ps of edge and 52 ns of delay
    tau = 52e-9
    t = np.linspace(0, 3e-6, 300001)
    current = np.where(t < 20.05e-9, 0.0, 1 - np.exp(-(t - 20.05e-9) / tau))
    gap = 1 - current
    deficit = float(np.sum((gap[1:] + gap[:-1]) / 2 * np.diff(t)))
    assert mb.fit_step_delay(deficit, 20.05e-9) == pytest.approx(tau, rel=1e-3)


# ----------------------------------------------------------------------------
# Switches and comparator
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("times", [[3.2e-9, 3.5e-9, 3.8e-9], [3.8e-9, 3.5e-9, 3.2e-9]])
def test_switch_on_mean_and_spread(times):
    mean, spread = mb.fit_switch_on(times)
    assert mean == pytest.approx(3.5e-9)
    assert spread == pytest.approx(0.6e-9)


def test_ron_and_wrong_current_sign():
    assert mb.fit_ron([5e-5], [1e-6])[0] == pytest.approx(50.0)
    with pytest.raises(mb.FitError):
        mb.fit_ron([5e-5], [-1e-6])


def test_threshold_falling_and_rising():
    x = -0.001 * np.arange(20)
    q = np.where(x > -0.0105, 1.8, 0.0)
    threshold, step = mb.fit_threshold(x, q, 1.8, rising=False)
    assert threshold == pytest.approx(-0.0105)
    assert step == pytest.approx(0.001)
    x_up = -0.02 + 0.001 * np.arange(20)
    q_up = np.where(x_up > -0.0085, 1.8, 0.0)
    assert mb.fit_threshold(x_up, q_up, 1.8, rising=True)[0] == pytest.approx(-0.0085)


def test_threshold_not_crossed_fails():
    x = -0.001 * np.arange(10)
    with pytest.raises(mb.FitError, match="never crosses"):
        mb.fit_threshold(x, np.full(10, 1.8), 1.8, rising=False)


def test_kick_sign_and_size():
    # A steady 9 mV a clock, then 0.3 mV less over the 3 clocks with the
    # comparator on: -0.1 mV a clock, -2 fC a clock into 20 pF
    kick, slope_a, slope_b, slope_c = mb.fit_ramp_kick(0.0, 0.027, 0.054, 0.060, 0.0867, 20e-12)
    assert (slope_a, slope_b, slope_c) == pytest.approx((0.009, 0.009, 0.0089))
    assert kick == pytest.approx(-2e-15)
    kick, _, _, _ = mb.fit_ramp_kick(0.0, 0.027, 0.054, 0.060, 0.0873, 20e-12)
    assert kick == pytest.approx(2e-15)


def test_kick_reads_against_the_second_window():
    # A still settling ramp in the first window does not enter the kick
    kick, slope_a, _, _ = mb.fit_ramp_kick(0.0, 0.033, 0.060, 0.070, 0.097, 20e-12)
    assert slope_a == pytest.approx(0.011)
    assert kick == pytest.approx(0.0, abs=1e-20)


def test_comparator_noise():
    assert mb.fit_comparator_noise(4e-17, 1e-9) == pytest.approx(math.sqrt(2e-8))
    with pytest.raises(mb.FitError):
        mb.fit_comparator_noise(-1e-17, 1e-9)


# ----------------------------------------------------------------------------
# Noise of vint in the decision window
# ----------------------------------------------------------------------------

GRID_HZ = np.logspace(3, 11, 161)


def test_white_density_in_a_window():
    # white S through a window T: S / (2 T), less the part above 100 GHz,
    # 1 / (pi^2 T F) of it, 0.87% at T = 1.17 ns
    density = np.full(len(GRID_HZ), 1e-15)
    window = 1.17e-9
    expected = 1e-15 / (2 * window) * (1 - 1 / (math.pi ** 2 * window * 1e11))
    assert mb.fit_decision_noise(GRID_HZ, density, window) ** 2 == pytest.approx(expected, rel=0.02)
    assert mb.fit_decision_noise(GRID_HZ, density, 2 * window) ** 2 == pytest.approx(expected / 2, rel=0.02)


def test_single_pole_density_is_not_weighted_below_the_window():
    # S0 / (1 + (f / fp)^2) with fp far below 1/T: S0 fp pi / 2 from 1 kHz
    # up, less S0 fp atan(1 kHz / fp)
    pole = 1e6
    density = 1e-14 / (1 + (GRID_HZ / pole) ** 2)
    expected = 1e-14 * pole * (math.pi / 2 - math.atan(1e3 / pole))
    assert mb.fit_decision_noise(GRID_HZ, density, 1.17e-9) ** 2 == pytest.approx(expected, rel=0.02)
    below = mb.window_rms(GRID_HZ, density, 1.17e-9, pole)
    assert below ** 2 == pytest.approx(1e-14 * pole * (math.pi / 4 - math.atan(1e3 / pole)), rel=0.02)


def test_decision_noise_needs_the_whole_span_and_a_window():
    density = np.full(len(GRID_HZ), 1e-15)
    with pytest.raises(mb.FitError):
        mb.fit_decision_noise(GRID_HZ[20:], density[20:], 1e-9)
    with pytest.raises(mb.FitError):
        mb.fit_decision_noise(GRID_HZ[:-20], density[:-20], 1e-9)
    with pytest.raises(mb.FitError):
        mb.fit_decision_noise(GRID_HZ, density, 0.0)


def test_spectrum_file(tmp_path):
    path = tmp_path / "decision_noise.txt"
    path.write_text("".join(f" {f:.10e}  {1e-15:.10e} \n" for f in GRID_HZ))
    frequency, density = mb.read_spectrum(path, 161)
    assert frequency[0] == pytest.approx(1e3) and np.all(density == 1e-15)
    with pytest.raises(mb.FitError, match="expected 160"):
        mb.read_spectrum(path, 160)


@pytest.mark.parametrize("text", ["1e3 1e-15\n1e4 x\n", "1e3 1e-15\n1e4\n", "1e4 1e-15\n1e3 1e-15\n",
                                  "1e3 1e-15\n1e4 -1e-15\n", "1e3 nan\n1e4 1e-15\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "decision_noise.txt"
    path.write_text(text)
    with pytest.raises(mb.FitError):
        mb.read_spectrum(path, 2)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(mb.FitError):
        mb.read_spectrum(tmp_path / "decision_noise.txt", 161)


def test_poly_noise_against_4ktr():
    # 44.8 kOhm at 27 C: 4kTR = 7.425e-16 V2/Hz
    thermal = 4 * mb.BOLTZMANN * 300.15 * 44800
    assert mb.check_poly_noise(44800, thermal, 27) == pytest.approx(1.0)
    assert mb.check_poly_noise(44800, 1.05 * thermal, 27) == pytest.approx(1.05)
    for density in (0.0, 0.5 * thermal, 2 * thermal):
        with pytest.raises(mb.FitError, match="4kTR"):
            mb.check_poly_noise(44800, density, 27)
    with pytest.raises(mb.FitError):
        mb.check_poly_noise(44800, thermal, 125)
    with pytest.raises(mb.FitError):
        mb.check_poly_noise(0.0, thermal, 27)


def test_spice_init_is_signoffs_with_one_thread(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert mb.spice_init() == "set ngbehavior=hsa\nset numdgt=10\nset num_threads=1\n"
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "none"))
    with pytest.raises(mb.FitError):
        mb.spice_init()
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    with pytest.raises(mb.FitError):
        mb.spice_init()


@pytest.mark.parametrize("delays", [[1.25e-9, 1.20e-9], [1.20e-9, 1.25e-9]])
def test_worst_delay_either_order(delays):
    assert mb.fit_worst_delay(delays) == pytest.approx(1.25e-9)


def test_format_has_every_name_once():
    params = {name: float(k) for k, name in enumerate(mb.NAMES)}
    text = mb.format_params(params, 27)
    names = [line.split()[0] for line in text.splitlines() if not line.startswith("#")]
    assert names == mb.NAMES and len(set(names)) == len(names) == 42
