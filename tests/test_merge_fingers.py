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
