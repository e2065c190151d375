#------------------------------------------------------------------------------
# test_flow.py       known answers for the stock-flow figures
#------------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import report  # noqa: E402
from report import FlowError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def work_folder(root, drc="", skip=()):
    """A finished work folder built from the cases."""
    logs = root / "logs" / report.DESIGN
    reports = root / "reports" / report.DESIGN
    results = root / "results" / report.DESIGN
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    files = {
        logs / "5_2_route.log": case("flow_route.log"),
        reports / "5_route_drc.rpt": drc,
        results / "6_final.odb": "",
        root / "applied_slow.sdc": case("flow_applied.sdc"),
        root / "applied_fast.sdc": case("flow_applied.sdc"),
        root / "timing_slow.log": case("flow_timing_slow.log"),
        root / "timing_fast.log": case("flow_timing_fast.log"),
    }
    for path, text in files.items():
        if path.name not in skip:
            path.write_text(text)
    return str(root)


# ---------------------------------------------------------------------------
# routing
# ---------------------------------------------------------------------------

def test_route_takes_last_iteration():
    # iteration 0 left 1 violation, iteration 1 none
    assert report.route_violations(case("flow_route.log"), "") == 0


def test_route_takes_larger_of_log_and_report():
    drc = case("flow_route_drc.rpt")
    assert report.route_violations(case("flow_route.log"), drc) == 2
    log = "[INFO DRT-0199]   Number of violations = 3.\n"
    assert report.route_violations(log, drc) == 3


def test_route_log_without_count_fails():
    with pytest.raises(FlowError):
        report.route_violations("Total wire length = 425 um.\n", "")


# ---------------------------------------------------------------------------
# timing
# ---------------------------------------------------------------------------

def test_corner_slack_known_answer():
    assert report.corner_slack(case("flow_timing_slow.log")) == (3.362287, 0.289739)
    assert report.corner_slack(case("flow_timing_fast.log")) == (3.735249, 0.120931)


def test_negative_slack_keeps_sign():
    log = "paths_max = 7\nslack_max = -0.25\npaths_min = 7\nslack_min = -0.0125\n"
    assert report.corner_slack(log) == (-0.25, -0.0125)


@pytest.mark.parametrize("log", [
    "",
    "paths_max = 7\nslack_max = 3.3\npaths_min = 7\n",
    "paths_max = 0\npaths_min = 0\n",
    "paths_max = 1\nslack_max = 3.3\npaths_min = 1\nslack_min = 0.2\n",
    "paths_max = 7\nslack_max = 3.3\npaths_min = 6\nslack_min = 0.2\n",
    "paths_max = 7\nslack_max = 3.3\npaths_min = 0\nslack_min = 0.2\n",
    "paths_max = 7\nslack_max = INF\npaths_min = 7\nslack_min = 0.2\n",
    "paths_max = 7\nslack_max = nan\npaths_min = 7\nslack_min = 0.2\n",
    "paths_max = 7\nslack_max = 3.3ns\npaths_min = 7\nslack_min = 0.2\n",
    "paths_max = 7\nslack_max = 3.3\nslack_max = 2.0\npaths_min = 7\nslack_min = 0.2\n",
])
def test_untimed_or_garbled_corner_fails(log):
    with pytest.raises(FlowError):
        report.corner_slack(log)


# ---------------------------------------------------------------------------
# derate
# ---------------------------------------------------------------------------

def test_derate_read_back():
    assert report.derate_pct(case("flow_applied.sdc")) == 5


@pytest.mark.parametrize("early, late, smallest", [
    (0.95, 1.10, 5), (0.90, 1.05, 5), (0.98, 1.05, 2), (0.95, 0.97, -3)])
def test_derate_takes_smallest_side(early, late, smallest):
    sdc = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert report.derate_pct(sdc) == pytest.approx(smallest)


@pytest.mark.parametrize("sdc", [
    "",
    "set_timing_derate -late 1.05\n",
    "set_timing_derate -early 0.95\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late\n",
    "set_timing_derate -early 0.95\nset_timing_derate 1.05\n",
])
def test_missing_or_garbled_derate_fails(sdc):
    with pytest.raises(FlowError):
        report.derate_pct(sdc)


# ---------------------------------------------------------------------------
# work folder
# ---------------------------------------------------------------------------

def test_figures_of_a_work_folder(tmp_path):
    result = report.figures(work_folder(tmp_path))
    assert result == {
        "route_violations": 0,
        "derate_pct": 5,
        "setup_slack_slow_ns": 3.362287,
        "hold_slack_slow_ns": 0.289739,
        "setup_slack_fast_ns": 3.735249,
        "hold_slack_fast_ns": 0.120931,
    }
    assert all(math.isfinite(value) for value in result.values())


@pytest.mark.parametrize("missing", ["5_2_route.log", "5_route_drc.rpt", "6_final.odb",
                                     "applied_fast.sdc", "timing_fast.log"])
def test_missing_file_prints_nothing(tmp_path, capsys, missing):
    work = work_folder(tmp_path, skip=(missing,))
    assert report.main([work]) == 1
    assert capsys.readouterr().out == ""


def test_main_prints_figures(tmp_path, capsys):
    assert report.main([work_folder(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "route_violations = 0"
    assert "hold_slack_fast_ns = 0.120931" in lines


def test_run_needs_a_work_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    run = subprocess.run(["bash", os.path.join(HERE, "..", "flow", "run.sh")],
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0 and run.stdout == ""
