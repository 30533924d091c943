# ============================================================================
# test_merge_fingers.py    known answers for the finger merge of the core
# ============================================================================

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402
from merge_fingers import MergeError  # noqa: E402

CASES  = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "merge_fingers.py")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(text):
    """Device lines of a merged netlist, by instance name."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            found[fields[0]] = (fields[1:6], dict(f.split("=") for f in fields[6:]))
    return found


def test_fingers_in_either_orientation_become_one_instance():
    text, before, after = merge_fingers.merge(case("merge_two_fingers.spice"), "core")
    assert (before, after) == (4, 3)
    nets, params = devices(text)["X0"]
    assert nets == ["a", "g", "b", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert params["m"] == "2"
    assert params["mult"] == "2"
    # net a: 2 + 3 um2 and 10 + 14 um; net b: 0 + 1 um2 and 0 + 4 um, per finger
    assert float(params["ad"]) == pytest.approx(2.5)
    assert float(params["pd"]) == pytest.approx(12.0)
    assert float(params["as"]) == pytest.approx(0.5)
    assert float(params["ps"]) == pytest.approx(2.0)


def test_junction_of_each_net_is_kept():
    text, _, _ = merge_fingers.merge(case("merge_two_fingers.spice"), "core")
    totals = {}
    for nets, params in devices(text).values():
        m = float(params["m"])
        totals[nets[0]] = totals.get(nets[0], 0.0) + float(params["ad"]) * m
        totals[nets[2]] = totals.get(nets[2], 0.0) + float(params["as"]) * m
    # a: 2 + 3 + 1 (X3); b: 1 + 5 + 1 (dummy) + 1 (X3)
    assert totals == pytest.approx({"a": 6.0, "b": 8.0})


def test_other_width_and_other_gate_stay_apart():
    text, _, _ = merge_fingers.merge(case("merge_two_fingers.spice"), "core")
    found = devices(text)
    assert found["X2"][1]["m"] == "1" and found["X2"][0][1] == "g2"
    assert found["X3"][1]["m"] == "1" and found["X3"][1]["w"] == "3"
    assert found["X2"][1]["mult"] == "1" and found["X3"][1]["mult"] == "1"


def test_capacitors_and_name():
    text, _, _ = merge_fingers.merge(case("merge_two_fingers.spice"), "core")
    assert ".subckt core a b g vdd" in text
    assert "C0 a b 1.5f" in text


def test_garbled_value_fails():
    with pytest.raises(MergeError):
        merge_fingers.merge(case("merge_garbled.spice"), "core")


def test_no_subcircuit_fails():
    with pytest.raises(MergeError):
        merge_fingers.merge("X0 a g b vdd sky130_fd_pr__pfet_01v8 w=1 l=1\n", "core")


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice"), "core"], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_multiplied_input_fails():
    with pytest.raises(MergeError):
        merge_fingers.merge(".subckt c a g b vdd\n"
                            "X0 a g b vdd sky130_fd_pr__pfet_01v8 w=1 l=1 mult=2\n.ends\n", "core")


# ----------------------------------------------------------------------------
# Forms of a four-finger device in the kit's mismatch corner
# ----------------------------------------------------------------------------

INSTANCES = 40

# The schematic's form, the four fingers as Magic extracts them, the merge
# with m alone and the merge as the script writes it
FORMS = {
    "schematic": ["w=4 l=0.5 nf=4"],
    "extracted": ["w=1 l=0.5"] * 4,
    "m_only":    ["w=1 l=0.5 m=4"],
    "merged":    None,
}


def merged_form():
    """Sizes of the four extracted fingers as the merge writes them."""
    fingers = "".join(f"X{index} d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5\n" for index in range(4))
    text, before, after = merge_fingers.merge(f".subckt flat d g s b\n{fingers}.ends\n", "core")
    assert (before, after) == (4, 1)
    line = next(line for line in text.splitlines() if line.startswith("X"))
    return [" ".join(line.split()[6:])]


def mismatch_currents(folder):
    """Drain current of INSTANCES separate copies of each form, tt_mm,
    Vgs 0.7 V and Vds 0.9 V, one operating point with a fixed seed."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise AssertionError("PDK_ROOT is not set")
    forms = dict(FORMS, merged=merged_form())
    lines = ["forms of one four-finger NMOS",
             f".lib {pdk}/sky130A/libs.tech/ngspice/sky130.lib.spice tt_mm",
             ".option seed=7", "vg g 0 0.7", "vd d 0 0.9"]
    for form, fingers in forms.items():
        for index in range(INSTANCES):
            lines.append(f"v{form}{index} d {form}{index} 0")
            for finger, sizes in enumerate(fingers):
                lines.append(f"x{form}{index}f{finger} {form}{index} g 0 0 sky130_fd_pr__nfet_01v8 {sizes}")
    lines += [".control", "op"]
    for form in FORMS:
        lines += [f"print {' '.join(f'i(v{form}{index})' for index in range(INSTANCES))} > {form}.txt"]
    lines += [".endc", ".end"]
    with open(os.path.join(folder, "forms.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset rndseed=7\n")
    run = subprocess.run(["ngspice", "-b", "forms.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    currents = {}
    for form in FORMS:
        with open(os.path.join(folder, f"{form}.txt")) as handle:
            values = [float(field.split("=")[1]) for field in handle.read().split("\n") if "=" in field]
        assert len(values) == INSTANCES, f"{form}: {len(values)} currents"
        currents[form] = values
    return currents


def test_merged_device_draws_the_mismatch_of_its_fingers(tmp_path):
    import numpy as np
    currents = {form: np.array(values) for form, values in mismatch_currents(str(tmp_path)).items()}
    spread = {form: np.std(values) / np.mean(values) for form, values in currents.items()}
    mean = {form: np.mean(values) for form, values in currents.items()}

    # the merge carries the extracted fingers' current
    assert mean["merged"] == pytest.approx(mean["extracted"], rel=0.03)
    assert mean["m_only"] == pytest.approx(mean["extracted"], rel=0.03)

    # and their mismatch, which is also the schematic's; m alone draws one
    # finger's, about twice that of four
    assert spread["merged"] == pytest.approx(spread["extracted"], rel=0.4)
    assert spread["merged"] == pytest.approx(spread["schematic"], rel=0.4)
    assert 1.4 < spread["m_only"] / spread["merged"] < 2.9
    assert 1.4 < spread["m_only"] / spread["extracted"] < 2.9
