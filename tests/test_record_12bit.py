# ============================================================================
# test_record_12bit.py    known answers for the 12-bit record script
# ============================================================================

import json
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import record_12bit as record  # noqa: E402
from tislope_measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def make_run(root, corner, name, waves, status=0, seconds=1800.0):
    """Run folder as record_12bit.py run leaves it, with a chosen waveform case."""
    folder = record.run_folder(str(root), corner, name)
    nested = os.path.join(folder, "signoff", "spec", "record_12bit", corner)
    os.makedirs(nested)
    if waves:
        shutil.copy(case(waves), os.path.join(nested, "waves.txt"))
    with open(os.path.join(folder, "run.json"), "w") as handle:
        json.dump({"name": name, "ideal_code": record.LEVELS[name], "corner": corner,
                   "status": status, "seconds": seconds, "commit": "abc1234"}, handle)


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def test_negative_code_reads_in_twos_complement():
    assert record.read_code(case("record_m1997.txt")) == (-1997, False)


def test_top_code_with_ovr_at_low_supply():
    assert record.read_code(case("record_p1997_ovr.txt")) == (2047, True)


def test_code_before_calibration_is_not_read():
    with pytest.raises(MeasureError):
        record.read_code(case("record_uncalibrated.txt"))


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        record.read_code(case("record_garbled.txt"))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        record.read_code(str(tmp_path / "waves.txt"))


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def test_worst_error_keeps_sign_in_both_orders():
    assert record.worst_error([{"error": -1}, {"error": 3}]) == 3
    assert record.worst_error([{"error": 3}, {"error": -1}]) == 3
    assert record.worst_error([{"error": 2}, {"error": -5}, {"error": None}]) == -5
    assert record.worst_error([{"error": None}]) is None


def test_error_is_code_minus_ideal(tmp_path):
    make_run(tmp_path, "tt", "code_m1997", "record_m1997.txt")
    make_run(tmp_path, "tt", "code_p1997", "record_p1997_ovr.txt")
    entry = record.row(record.run_folder(str(tmp_path), "tt", "code_p1997"))
    assert (entry["code"], entry["error"], entry["ovr"]) == (2047, 50, True)
    assert entry["level"] == pytest.approx(0.9 + 0.4 * 1997 / 2048, abs=1e-9)
    assert entry["minutes"] == pytest.approx(30.0)
    entry = record.row(record.run_folder(str(tmp_path), "tt", "code_m1997"))
    assert (entry["code"], entry["error"], entry["ovr"]) == (-1997, 0, False)


def test_table_passes_only_with_every_code(tmp_path):
    for name in record.LEVELS:
        make_run(tmp_path, "tt", name, "record_m1997.txt")
    assert record.table("tt", str(tmp_path)) == 0
    text = (tmp_path / "results.txt").read_text()
    assert "FAILED" not in text
    assert "worst error: -3994 LSB" in text


def test_failed_simulation_fails_the_table(tmp_path):
    make_run(tmp_path, "tt", "code_m1997", "record_m1997.txt")
    make_run(tmp_path, "tt", "code_p3", "record_m1997.txt", status=1)
    make_run(tmp_path, "tt", "code_p1997", "record_m1997.txt")
    assert record.table("tt", str(tmp_path)) == 1
    assert "FAILED code_p3: signoff sim exited with 1" in (tmp_path / "tt" / "results.txt").read_text()


def test_missing_run_or_waves_fails_the_table(tmp_path):
    make_run(tmp_path, "tt", "code_m1997", "record_m1997.txt")
    make_run(tmp_path, "tt", "code_p3", None)
    assert record.table("tt", str(tmp_path)) == 1
    text = (tmp_path / "results.txt").read_text()
    assert "FAILED code_p3: 0 waveform files" in text
    assert "FAILED code_p1997: no run record" in text
