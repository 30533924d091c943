#!/usr/bin/env python3
# ============================================================================
# model_blocks.py    block decks and fit of the converter model
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

VAG = 0.9
STEP_V = 0.4
BOLTZMANN = 1.380649e-23

NAMES = (
    [f"opamp_input_{k}" for k in range(11)]
    + ["opamp_unity_hz", "cint_f", "rin_cap_f",
       "array_r12_ohm", "array_r6_ohm", "array_rfine_ohm",
       "array_vc1_12_per_v", "array_vc2_12_per_v2",
       "array_vc1_6_per_v", "array_vc2_6_per_v2",
       "array_vc1_fine_per_v", "array_vc2_fine_per_v2",
       "array_tau12_s", "array_tau6_s", "array_taufine_s",
       "array_swap_on_s", "array_swap_off_s",
       "switch_on_s", "switch_ron_0p5_ohm", "switch_ron_0p9_ohm", "switch_ron_1p3_ohm",
       "switch_charge_c", "az_charge_c",
       "comparator_offset_v", "comparator_memory_v", "comparator_delay_s",
       "comparator_kick_high_c", "comparator_kick_low_c", "comparator_noise_v",
       "integrator_noise_v2_per_hz", "integrator_decision_noise_v"])

DECK_NAMES = ["opamp", "array", "switch", "switch_dc", "integrator", "integrator_low",
              "comparator_place", "comparator", "noise"]


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------

LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S*)\s*$")


def parse_values(text):
    """Every 'name = number' line, in order, as lists of floats by name."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            number = float(word)
        except ValueError:
            raise FitError(f"{name} does not parse: {line.strip()!r}")
        if not math.isfinite(number):
            raise FitError(f"{name} is not finite: {line.strip()!r}")
        values.setdefault(name, []).append(number)
    return values


def one(values, name):
    if name not in values:
        raise FitError(f"missing value {name}")
    if len(values[name]) != 1:
        raise FitError(f"{name} printed {len(values[name])} times, expected once")
    return values[name][0]


def many(values, name, count=None):
    if name not in values:
        raise FitError(f"missing value {name}")
    series = np.array(values[name], dtype=float)
    if count is not None and len(series) != count:
        raise FitError(f"{name} has {len(series)} values, expected {count}")
    return series


# ----------------------------------------------------------------------------
# Fits, each from printed values only
# ----------------------------------------------------------------------------

def fit_opamp_transfer(vint, vinput, log):
    """opamp_input at vint = 0.40 + 0.10 k, clipped points take the last reached."""
    vint = np.asarray(vint, dtype=float)
    vinput = np.asarray(vinput, dtype=float)
    if len(vint) < 2 or len(vint) != len(vinput):
        raise FitError("op-amp transfer needs two equal columns of at least two points")
    order = np.argsort(vint)
    vint, vinput = vint[order], vinput[order]
    if np.any(np.diff(vint) <= 0):
        raise FitError("op-amp transfer: vint is not monotonic in the battery")
    targets = 0.40 + 0.10 * np.arange(11)
    reached = (targets >= vint[0]) & (targets <= vint[-1])
    if not reached.any():
        raise FitError(f"op-amp transfer reaches none of the points (vint {vint[0]:.3f} to {vint[-1]:.3f} V)")
    result = np.interp(targets, vint, vinput)
    first, last = np.flatnonzero(reached)[[0, -1]]
    for k in range(11):
        if k < first:
            result[k] = result[first]
            log(f"opamp_input_{k}: vint {targets[k]:.2f} V not reached (lowest {vint[0]:.4f} V), "
                f"value of opamp_input_{first} used")
        elif k > last:
            result[k] = result[last]
            log(f"opamp_input_{k}: vint {targets[k]:.2f} V not reached (highest {vint[-1]:.4f} V), "
                f"value of opamp_input_{last} used")
    return result


def fit_resistance(u, r):
    """R0, vc1, vc2 of R(u) = R0 (1 + vc1 u + vc2 u^2), least squares over |u| <= 0.4 V."""
    u = np.asarray(u, dtype=float)
    r = np.asarray(r, dtype=float)
    keep = (np.abs(u) <= STEP_V + 1e-3) & (np.abs(u) > 1e-3)
    if keep.sum() < 3 or len(u) != len(r):
        raise FitError("array sweep needs at least three points with u away from zero")
    c2, c1, c0 = np.polyfit(u[keep], r[keep], 2)
    if c0 <= 0:
        raise FitError(f"array resistance fit gives R0 = {c0:g}")
    return c0, c1 / c0, c2 / c0


def fit_step_delay(deficit, step_mid):
    """First-order delay: deficit integral from zero less the step's midpoint."""
    return deficit - step_mid


def fit_switch_on(times):
    times = np.asarray(times, dtype=float)
    if len(times) == 0:
        raise FitError("no switch turn-on times")
    return float(times.mean()), float(times.max() - times.min())


def fit_ron(drop, current):
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise FitError("switch current must flow from the source pin into rin")
    return np.asarray(drop, dtype=float) / current


def fit_threshold(x, q, supply, rising):
    """Threshold of one ramp: midpoint of the two inputs around the first change."""
    x = np.asarray(x, dtype=float)
    high = np.asarray(q, dtype=float) > supply / 2
    if len(x) != len(high) or len(x) < 2:
        raise FitError("threshold ramp needs equal columns of at least two decisions")
    wanted = high if rising else ~high
    if wanted[0]:
        raise FitError(f"{'rising' if rising else 'falling'} ramp starts already past the threshold")
    if not wanted.any():
        raise FitError(f"{'rising' if rising else 'falling'} ramp never crosses the threshold "
                       f"(inputs {x[0]:.5f} to {x[-1]:.5f} V)")
    k = int(np.argmax(wanted))
    return 0.5 * (x[k - 1] + x[k]), abs(x[k] - x[k - 1])


def fit_ramp_kick(a_start, a_end, b_end, c_start, c_end, cint, clocks=3):
    """Kick per clock from three windows of one ramp, each of clocks clocks:
    A and B with the comparator off, back to back, and C with it clocked.
    Returns the kick (from C against B) and the slopes per clock of A, B and
    C; A shows how far the ramp had settled."""
    slope_a = (a_end - a_start) / clocks
    slope_b = (b_end - a_end) / clocks
    slope_c = (c_end - c_start) / clocks
    return cint * (slope_c - slope_b), slope_a, slope_b, slope_c


def fit_worst_delay(delays):
    delays = np.asarray(delays, dtype=float)
    if len(delays) == 0 or np.any(delays <= 0):
        raise FitError("comparator delays must be positive")
    return float(delays.max())


def fit_comparator_noise(pair_density, integration):
    """rms of one decision: white density of the pair over 1/(2 T) of bandwidth."""
    if pair_density <= 0 or integration <= 0:
        raise FitError("comparator noise needs a positive density and integration time")
    return math.sqrt(pair_density / (2 * integration))


def read_spectrum(path, points):
    """Frequency and density columns of an ngspice wrdata file, checked
    against the number of points the deck printed."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path.name}: {error}")
    if table.shape[1] != 2 or len(table) != int(points):
        raise FitError(f"{path.name}: {table.shape[0]} rows of {table.shape[1]} columns, "
                       f"expected {int(points)} of 2")
    frequency, density = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)) or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise FitError(f"{path.name}: frequencies must rise and densities be finite and not negative")
    return frequency, density


# A decision sees the mean of vint over the comparator's integration window,
# so the density is weighted by that window's sinc squared.
NOISE_SPAN_HZ = (1e3, 1e11)


def window_rms(frequency, density, window, top_hz=math.inf):
    """rms of a one-sided density averaged over a window of window seconds,
    trapezoidal, over the points up to top_hz."""
    kept = np.asarray(frequency, dtype=float) <= top_hz
    frequency = np.asarray(frequency, dtype=float)[kept]
    weighted = np.asarray(density, dtype=float)[kept] * np.sinc(frequency * window) ** 2
    return math.sqrt(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(frequency)))


def fit_decision_noise(frequency, density, window):
    if window <= 0:
        raise FitError("decision noise needs a positive window")
    low, high = NOISE_SPAN_HZ
    if len(frequency) < 2 or frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise FitError(f"decision noise spectrum must span {NOISE_SPAN_HZ[0]:g} to {NOISE_SPAN_HZ[1]:g} Hz")
    return window_rms(frequency, density, window)


# Thermal noise of one kit poly unit within this ratio of 4kTR
POLY_NOISE_RATIO = (0.9, 1.1)


def check_poly_noise(ohm, density, temp_c):
    """Ratio of a poly unit's .noise density to 4kTR; fails outside the band."""
    if ohm <= 0:
        raise FitError(f"poly unit reads {ohm:g} Ohm")
    ratio = density / (4 * BOLTZMANN * (temp_c + 273.15) * ohm)
    if not POLY_NOISE_RATIO[0] <= ratio <= POLY_NOISE_RATIO[1]:
        raise FitError(f"poly unit makes {ratio:.3g} of its 4kTR in .noise")
    return ratio


def fit_params(values, temp_c, spectrum):
    """All parameters from the printed values of every deck, and the log lines."""
    params = {}
    lines = []
    log = lines.append

    # op-amp
    opamp = values["opamp"]
    params_input = fit_opamp_transfer(many(opamp, "dc_vint_v"), many(opamp, "dc_input_v"), log)
    for k, value in enumerate(params_input):
        params[f"opamp_input_{k}"] = value
    log("opamp_input_0..10: .dc of the battery from vint to vneg, -0.6 to 0.6 V in 20 mV, "
        "v(vneg) - 0.9 interpolated onto vint 0.4 to 1.4 V, 12-bit array, switches open, comparator on vint")
    gain = 1.0 / abs((params_input[10] - params_input[0]) / 1.0)
    log(f"  mean gain over vint 0.4 to 1.4 V {20 * math.log10(gain):.1f} dB")
    params["opamp_unity_hz"] = one(opamp, "unity_hz")
    log("opamp_unity_hz: .ac, |v(vint) / (v(vag) - v(vneg))| = 1, C_int and comparator on vint, "
        "DC loop through 1e9 H")

    # C_int
    integ = values["integrator"]
    charge = one(integ, "ramp_charge_c")
    step = one(integ, "ramp_vint_step_v")
    if step == 0:
        raise FitError("C_int ramp did not move vint")
    params["cint_f"] = charge / step
    log("cint_f: charge into vrefn (integral of its source current) over 8 clocks of S_refn "
        "through the 6-bit array divided by the rise of vint, comparator off")

    # rin
    sdc = values["switch_dc"]
    params["rin_cap_f"] = one(sdc, "rin_cap_f")
    log(f"rin_cap_f: .ac at 1 MHz into rin through 100 Ohm, every input switch open, S_az on, "
        f"less a lone 12-bit array's admittance ({one(sdc, 'lone_array_cap_f'):.3g} F, in its delays)")

    # array
    arr = values["array"]
    for path, label in (("12", "sel12 = 1"), ("6", "sel12 = 0, fine = 0"), ("fine", "sel12 = 0, fine = 1")):
        r0, vc1, vc2 = fit_resistance(many(arr, f"dc{path}_u_v"), many(arr, f"dc{path}_r_ohm"))
        params[f"array_r{path}_ohm"] = r0
        params[f"array_vc1_{path}_per_v"] = vc1
        params[f"array_vc2_{path}_per_v2" if path != "fine" else "array_vc2_fine_per_v2"] = vc2
        log(f"array_r{path}_ohm, array_vc1_{path}_per_v, array_vc2_{path}_per_v2: .dc of a from 0.5 to "
            f"1.3 V with b at 0.9 V ({label}), R = pin voltage / b source current, quadratic least squares. "
            f"The kit's res_high_po model has no voltage coefficient, so vc1 and vc2 are those of the "
            f"bypass and fine switches alone")
        params[f"array_tau{path}_s"] = fit_step_delay(one(arr, f"step{path}_deficit_s"), one(arr, "step_mid_s"))
        log(f"array_tau{path}_s: integral of (1 - i/i_final) of the current into b after a 0.4 V step "
            f"at a (100 ps edge), from the edge's midpoint, 3 us run")
    late = one(arr, "step12_late_a")
    final = one(arr, "step12_final_a")
    if abs(late - final) > 1e-3 * abs(final):
        log(f"  12-bit step still settling at 2.5 us: {late:.6g} A against {final:.6g} A at 3 us")
    params["array_swap_on_s"] = one(arr, "swap_on_s")
    params["array_swap_off_s"] = one(arr, "swap_off_s")
    log("array_swap_on_s, array_swap_off_s: 50% of fine at its buf_2 input to 50% of the change "
        "of the current into b, a at 0.5 V, b at 0.9 V, sel12 = 0")

    # switches
    sw = values["switch"]
    on_times = [one(sw, "switch_on_up_s"), one(sw, "switch_on_down_s"), one(sw, "switch_on_fine_s")]
    params["switch_on_s"], spread = fit_switch_on(on_times)
    log(f"switch_on_s: mean of INT to UP, UP to DOWN and DOWN to FINE "
        f"({', '.join(f'{t * 1e9:.3f}' for t in on_times)} ns, spread {spread * 1e9:.3f} ns), "
        f"50% of the control at its buf_2 input to rin half-way to the new level, 6-bit array")
    levels = many(sdc, "ron_level_v", 3)
    ron = fit_ron(many(sdc, "ron_drop_v", 3), many(sdc, "ron_current_a", 3))
    for level, name in zip((0.5, 0.9, 1.3), ("0p5", "0p9", "1p3")):
        matches = np.flatnonzero(np.isclose(levels, level))
        if len(matches) != 1:
            raise FitError(f"on-resistance level {level} V missing")
        params[f"switch_ron_{name}_ohm"] = ron[matches[0]]
    log("switch_ron_*: .op, S_in and S_az on, 1 uA drawn from rin, 12-bit array, "
        "(v(vin) - v(rin)) / the vin source's branch current")
    rin_step = one(sw, "rin_open_v") - one(sw, "rin_closed_v")
    params["switch_charge_c"] = params["rin_cap_f"] * rin_step
    log(f"switch_charge_c: rin_cap_f times the step of rin ({rin_step * 1e3:.3f} mV) 10 ns after S_in "
        f"opens at 0.9 V with no other switch on, 12-bit array")

    # S_az
    az_step = one(integ, "az_across_after_v") - one(integ, "az_across_before_v")
    params["az_charge_c"] = params["cint_f"] * az_step
    log(f"az_charge_c: cint_f times the step of vint - vneg ({az_step * 1e3:.3f} mV), 40 ns after "
        f"S_az opens from the auto-zero operating point, S_cal on")

    # comparator in place
    place = values["comparator_place"]
    supply = one(place, "supply_v")
    skip = RAMP_SETTLE_CLOCKS
    down, down_step = fit_threshold(many(place, "ramp_down_x_v")[skip:], many(place, "ramp_down_q_v")[skip:],
                                    supply, rising=False)
    up, up_step = fit_threshold(many(place, "ramp_up_x_v")[skip:], many(place, "ramp_up_q_v")[skip:],
                                supply, rising=True)
    params["comparator_offset_v"] = 0.5 * (down + up)
    log(f"comparator_offset_v: mean of the falling ({down * 1e3:.3f} mV) and rising ({up * 1e3:.3f} mV) "
        f"thresholds in place, S_refp then S_refn through the FINE path "
        f"({down_step * 1e3:.3f} and {up_step * 1e3:.3f} mV a clock), steps held to 100 ps")
    for side, source, prefix in (("high", integ, ""), ("low", values["integrator_low"], "low_")):
        kick, slope_a, slope_b, slope_c = fit_ramp_kick(
            one(source, prefix + "window_a_start_v"), one(source, prefix + "window_a_end_v"),
            one(source, prefix + "window_b_end_v"), one(source, prefix + "window_c_start_v"),
            one(source, prefix + "window_c_end_v"), params["cint_f"])
        params[f"comparator_kick_{side}_c"] = kick
        log(f"comparator_kick_{side}_c: cint_f times the change of vint's slope when the comparator "
            f"is clocked, {'S_refn' if side == 'high' else 'S_refp'} through the 6-bit array with every "
            f"decision {side}: {slope_c * 1e6:.3f} uV a clock against {slope_b * 1e6:.3f} uV in the "
            f"3 clocks before, and {slope_a * 1e6:.3f} uV in the 3 before those")

    # comparator alone
    cmp = values["comparator"]
    params["comparator_memory_v"] = one(cmp, "threshold_rising_v") - one(cmp, "threshold_falling_v")
    log("comparator_memory_v: rising threshold after 15 low decisions less falling threshold after "
        "15 high decisions, 20 uV a clock, steps held to 100 ps")
    delays = [one(cmp, "delay_rise_s"), one(cmp, "delay_fall_s")]
    params["comparator_delay_s"] = fit_worst_delay(delays)
    log(f"comparator_delay_s: worse of {delays[0] * 1e9:.3f} ns (q rising) and {delays[1] * 1e9:.3f} ns "
        f"(q falling), 150 uV after 10 mV the other way, steps of 10 ps")

    # noise
    noise = values["noise"]
    integration = one(cmp, "integration_s")
    pair = one(noise, "pair_input_v2_per_hz")
    params["comparator_noise_v"] = fit_comparator_noise(pair, integration)
    log(f"comparator_noise_v: estimate, input pair and tail copied with eval high and drains held at "
        f"the supply, .noise at 100 MHz ({pair:.3g} V2/Hz) over a bandwidth of 1/(2 T) with "
        f"T = {integration * 1e9:.3f} ns, falling edge to di_p at half supply; the latch is left out")
    params["integrator_noise_v2_per_hz"] = one(noise, "integrator_input_1k_v2_per_hz")
    thermal = 4 * BOLTZMANN * (temp_c + 273.15) * params["array_r12_ohm"]
    log(f"integrator_noise_v2_per_hz: .noise of vint referred to vin at 1 kHz, 12-bit array, "
        f"option sparse; 4kTR of the array is {thermal:.3g} V2/Hz, and 100 kHz reads "
        f"{one(noise, 'integrator_input_100k_v2_per_hz'):.3g} V2/Hz as the op-amp's noise gain rises")
    frequency, density = spectrum
    if len(frequency) != one(noise, "decision_noise_points"):
        raise FitError("decision noise spectrum does not match the deck's point count")
    params["integrator_decision_noise_v"] = fit_decision_noise(frequency, density, integration)
    below = window_rms(frequency, density, integration, 30e6)
    ratio = check_poly_noise(one(noise, "poly_unit_ohm"), one(noise, "poly_unit_v2_per_hz"), temp_c)
    log(f"integrator_decision_noise_v: estimate, .noise of v(vint) with S_refn closed through the 12-bit "
        f"array, the comparator on vint and the integrator's own bias, option sparse, {NOISE_SPAN_HZ[0]:g} "
        f"to {NOISE_SPAN_HZ[1]:g} Hz weighted by sinc^2 of the {integration * 1e9:.3f} ns window "
        f"({below * 1e6:.1f} uV of it below 30 MHz); a poly unit alone makes {ratio:.3f} of its 4kTR")

    for name in NAMES:
        if name not in params:
            raise FitError(f"parameter {name} not fitted")
        if not math.isfinite(params[name]):
            raise FitError(f"parameter {name} is not finite ({params[name]})")
    return params, lines


def format_params(params, temp_c):
    out = [f"# Tislope block parameters at {temp_c:g} C"]
    out += [f"{name} {params[name]:.9g}" for name in NAMES]
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Running the decks
# ----------------------------------------------------------------------------

def write_deck(body_path, out_path, header, netlist, temp_c):
    """The deck's title, the corner's header and cells, then the temperature.

    A second .temp after the header's own wins in ngspice 45 and applies to
    every analysis; .option temp= does not override the header's .temp.
    """
    title, _, rest = body_path.read_text().partition("\n")
    out_path.write_text(f"{title}\n.include {header}\n.include {netlist}\n.temp {temp_c:g}\n{rest}")


# In-place threshold ramps: each is 26 clocks of the FINE path, after a coarse
# step of whole clocks that moves the start when the threshold lies outside
PLACE_START_NS = 105.0
CLOCK_NS       = 20.0
RAMP_CLOCKS    = 26
PLACE_TRIES    = 6

# After a coarse step the virtual ground still moves for a clock or two, so
# the first decisions of each ramp are not read.
RAMP_SETTLE_CLOCKS = 2


def place_body(text, step):
    """comparator_place.sp with its times written for a coarse step of step
    clocks, up through S_refn when positive and down through S_refp when
    negative."""
    start = PLACE_START_NS
    down = start + CLOCK_NS * abs(step)
    up = down + CLOCK_NS * RAMP_CLOCKS
    end = up + CLOCK_NS * RAMP_CLOCKS
    refp_on = start if step < 0 else down
    refp = f"0 0 {refp_on:g}n 0 {refp_on + 0.1:g}n {{vddd}} {up:g}n {{vddd}} {up + 0.1:g}n 0"
    if step > 0:
        refn = (f"0 0 {start:g}n 0 {start + 0.1:g}n {{vddd}} {down:g}n {{vddd}} {down + 0.1:g}n 0 "
                f"{up:g}n 0 {up + 0.1:g}n {{vddd}}")
    else:
        refn = f"0 0 {up:g}n 0 {up + 0.1:g}n {{vddd}}"
    tokens = {"@REFP@": refp, "@REFN@": refn, "@DOWN_EDGE@": f"{down + 0.1:g}",
              "@DOWN_FIRST@": f"{down + 24.7:g}", "@DOWN_READ@": f"{down + 33:g}",
              "@UP_FIRST@": f"{up + 4.7:g}", "@UP_READ@": f"{up + 13:g}",
              "@DOWN@": f"{down:g}", "@UP@": f"{up:g}", "@END@": f"{end:g}"}
    for token, value in tokens.items():
        text = text.replace(token, value)
    if "@" in text:
        raise FitError("comparator_place.sp has a time left unwritten")
    return text


def place_step(values):
    """Coarse clocks to add to the start after a run whose ramps missed the
    threshold, or 0 when both ramps found it."""
    supply = one(values, "supply_v")
    skip = RAMP_SETTLE_CLOCKS
    down_q = many(values, "ramp_down_q_v")[skip:]
    up_q = many(values, "ramp_up_q_v")[skip:]
    down_high = down_q > supply / 2
    up_high = up_q > supply / 2
    if len(down_high) and not down_high[0]:
        return 1
    if down_high.all():
        return -1
    # A crossing late in the falling ramp leaves the rising one starting at
    # the threshold, where a decision can go either way.
    if int(np.argmin(down_high)) > len(down_high) - 5 or up_high[0] or not up_high.any():
        return -1
    return 0


def run_deck(deck, log_path):
    with open(log_path, "w") as log_file:
        status = subprocess.run(["ngspice", "-b", str(deck)], stdout=log_file, stderr=subprocess.STDOUT,
                                cwd=deck.parent, timeout=600).returncode
    text = Path(log_path).read_text()
    if status != 0:
        raise FitError(f"ngspice failed on {deck.name} (status {status}), see {log_path}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "Reference value" not in line:
            raise FitError(f"ngspice error in {deck.name}: {line.strip()}")
    return text


def spice_init():
    """The .spiceinit that signoff gives its own decks, with one thread.
    ngspice reads a .spiceinit in the deck's folder in place of signoff's,
    so each folder gets a copy of it."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        raise FitError("SPICE_USERINIT_DIR is not set, so signoff's ngspice settings are unknown")
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        raise FitError(f"no {path}")
    lines = path.read_text().splitlines()
    if "set num_threads=1" not in lines:
        lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="block decks and fit of the converter model")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--temp", type=float)
    args = parser.parse_args(argv)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_c = args.temp if args.temp is not None else float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"model_blocks: {missing.args[0]} is not set")
    except ValueError:
        sys.exit("model_blocks: SIGNOFF_TEMP does not parse")

    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    values = {}
    try:
        (out / ".spiceinit").write_text(spice_init())
        (out / "decision_noise.txt").unlink(missing_ok=True)
        place_lines = []
        for name in DECK_NAMES:
            deck = out / f"{name}.cir"
            if name != "comparator_place":
                write_deck(DECKS / f"{name}.sp", deck, header, netlist, temp_c)
                values[name] = parse_values(run_deck(deck, out / f"{name}.log"))
                continue
            step = 0
            for attempt in range(PLACE_TRIES):
                body = out / "comparator_place.sp"
                body.write_text(place_body((DECKS / "comparator_place.sp").read_text(), step))
                write_deck(body, deck, header, netlist, temp_c)
                values[name] = parse_values(run_deck(deck, out / f"{name}.log"))
                move = place_step(values[name])
                place_lines.append(f"comparator_place: run {attempt + 1} with a coarse step of {step:+d} clocks"
                                   + ("" if move == 0 else f", threshold missed, step {move:+d}"))
                if move == 0:
                    break
                step += move
            else:
                raise FitError(f"comparator_place: threshold not found in {PLACE_TRIES} runs")
        spectrum = read_spectrum(out / "decision_noise.txt", one(values["noise"], "decision_noise_points"))
        params, lines = fit_params(values, temp_c, spectrum)
        lines = place_lines + lines
    except (FitError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"model_blocks: {error}")

    (out / "params.txt").write_text(format_params(params, temp_c))
    (out / "blocks.log").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
