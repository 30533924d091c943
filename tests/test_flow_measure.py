# ============================================================================
# test_flow_measure.py    known answers for the flow figures script
# ============================================================================

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_measure as flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def make_work(root, setup_slow="flow_setup_slow.rpt", skip=()):
    """Work folder as flow/run.sh leaves it, from the hand-written cases."""
    logs = root / "logs" / flow.STAGE_PATH
    reports = root / "reports" / flow.STAGE_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    files = {logs / "5_2_route.json": "flow_route.json",
             logs / "6_report.json": "flow_report.json",
             reports / "6_drc_count.rpt": "flow_drc_count.rpt",
             reports / "sta_setup_slow.rpt": setup_slow,
             reports / "sta_setup_fast.rpt": "flow_setup_fast.rpt",
             reports / "sta_hold_slow.rpt": "flow_hold_slow.rpt",
             reports / "sta_hold_fast.rpt": "flow_hold_fast.rpt"}
    for target, source in files.items():
        if target.name not in skip:
            shutil.copy(case(source), target)
    if "elapsed.txt" not in skip:
        (root / "elapsed.txt").write_text("flow took 612 s\n")
    return root


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_known_answer(tmp_path):
    result = flow.figures(make_work(tmp_path))
    assert result["violations"] == 6
    assert (result["route_drc"], result["antenna_nets"], result["klayout_drc"]) == (2, 1, 3)
    assert result["area_um2"] == pytest.approx(30600.6)
    assert result["cell_count"] == 4055
    assert result["flow_s"] == 612


def test_worst_group_of_a_report_is_taken():
    assert flow.worst_slack(case("flow_setup_slow.rpt"), "slow") == pytest.approx(-1.3684)
    assert flow.worst_slack(case("flow_setup_fast.rpt"), "fast") == pytest.approx(3.7554)


# ----------------------------------------------------------------------------
# Worst corner, both orders
# ----------------------------------------------------------------------------

def test_slow_corner_worse(tmp_path):
    result = flow.figures(make_work(tmp_path))
    assert result["setup_slack_slow_ns"] == pytest.approx(-1.3684)
    assert result["setup_slack_ns"] == pytest.approx(-1.3684)


def test_fast_corner_worse(tmp_path):
    result = flow.figures(make_work(tmp_path, setup_slow="flow_setup_slow_met.rpt"))
    assert result["setup_slack_ns"] == pytest.approx(3.7554)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.2960)
    assert result["hold_slack_ns"] == pytest.approx(0.0979)


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["sta_hold_fast.rpt", "6_drc_count.rpt", "5_2_route.json",
                                  "elapsed.txt"])
def test_missing_report_fails(tmp_path, name):
    with pytest.raises(flow.FlowError):
        flow.figures(make_work(tmp_path, skip=(name,)))


@pytest.mark.parametrize("name", ["flow_slack_garbled.rpt", "flow_slack_sign.rpt"])
def test_garbled_slack_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case(name), "slow")


def test_wrong_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_setup_fast.rpt"), "slow")


def test_garbled_count_and_metric_fail(tmp_path):
    (tmp_path / "count.rpt").write_text("grep: no such file\n")
    with pytest.raises(flow.FlowError):
        flow.count(tmp_path / "count.rpt")
    with pytest.raises(flow.FlowError):
        flow.metric(case("flow_report.json"), "detailedroute__route__drc_errors")
    with pytest.raises(flow.FlowError):
        flow.metric(case("flow_setup_slow.rpt"), "finish__design__instance__area__stdcell")


def test_main_prints_no_figure_on_failure(tmp_path, capsys):
    assert flow.main(["flow_measure.py", str(make_work(tmp_path, skip=("6_report.json",)))]) == 1
    assert " = " not in capsys.readouterr().out
