"""meas.flow: the decoder's route violations and its slack at each corner, from the flow's reports.

The cases in tests/cases/flow are excerpts of this project's own runs: route_drc_three.rpt is the
first three entries of the router's DRC report after one iteration of a route cut short;
route_metrics.json holds the route step's counts from a whole flow; sta_slow.rpt is the head of
flow/sta.tcl's report at ss_100C_1v60, up to its first path; sta_unconstrained.rpt the same with
the output delays left out of the SDC. Other cases are edits of these, made in the tests."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

from meas import MeasureError
from meas import flow

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/flow"
DRC3 = (CASES / "route_drc_three.rpt").read_text()
METRICS = (CASES / "route_metrics.json").read_text()
SLOW = (CASES / "sta_slow.rpt").read_text()     # worst slack max 2.4709, min 0.2721


def metrics(drc=0, pins=0):
    data = json.loads(METRICS)
    data["detailedroute__route__drc_errors"] = drc
    data["detailedroute__antenna__violating__pins"] = pins
    return json.dumps(data)


def view(setup, hold, lib="ss_100C_1v60"):
    """the slow excerpt with its view and its two figures replaced"""
    text = SLOW.replace("sky130_fd_sc_hd__ss_100C_1v60.lib", f"sky130_fd_sc_hd__{lib}.lib")
    return text.replace("worst slack max 2.4709", f"worst slack max {setup}").replace(
        "worst slack min 0.2721", f"worst slack min {hold}")


# ---- route violations --------------------------------------------------------------------------

def test_drc_report_entries_are_counted():
    assert flow.drc_violations(DRC3) == 3
    assert flow.drc_violations("") == 0
    assert flow.drc_violations(DRC3 + DRC3) == 6


def test_drc_report_with_a_stray_line_fails():
    with pytest.raises(MeasureError):
        flow.drc_violations("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(MeasureError):
        flow.drc_violations("\tsrcs: net:_002_ net:_064_\n")          # details before any entry
    with pytest.raises(MeasureError):
        flow.drc_violations(DRC3 + "Short on met1\n")


def test_route_violations_add_drc_and_antenna():
    assert flow.route_violations("", METRICS, "") == 0
    assert flow.route_violations(DRC3, metrics(drc=3), "") == 3
    assert flow.route_violations("", metrics(pins=2), "Net: n1\n  Pin: u1/A\n") == 2
    assert flow.route_violations(DRC3, metrics(drc=3, pins=2), "Net: n1\n") == 5


def test_route_records_that_disagree_fail():
    with pytest.raises(MeasureError):
        flow.route_violations(DRC3, metrics(drc=0), "")                # report 3, metrics 0
    with pytest.raises(MeasureError):
        flow.route_violations("", metrics(drc=3), "")                  # report 0, metrics 3
    with pytest.raises(MeasureError):
        flow.route_violations("", metrics(pins=0), "Net: n1\n")        # antenna report not empty
    with pytest.raises(MeasureError):
        flow.route_violations("", metrics(pins=4), "")                 # antenna report empty


def test_route_metrics_missing_or_garbled_fail():
    data = json.loads(METRICS)
    del data["detailedroute__antenna__violating__pins"]
    for text in (json.dumps(data), METRICS[:40], "", json.dumps({**json.loads(METRICS),
                 "detailedroute__route__drc_errors": "0"})):
        with pytest.raises(MeasureError):
            flow.route_violations("", text, "")


# ---- slack at one view -------------------------------------------------------------------------

def test_slack_excerpt_reads_its_figures():
    assert flow.slacks(SLOW, "slow") == {"max": pytest.approx(2.4709), "min": pytest.approx(0.2721)}


def test_negative_slack_keeps_its_sign():
    assert flow.slacks(view(-0.12, 0.3), "slow")["max"] == pytest.approx(-0.12)
    assert flow.slacks(view(1.0, -0.0345), "slow")["min"] == pytest.approx(-0.0345)


def test_view_of_the_other_corner_fails():
    with pytest.raises(MeasureError):
        flow.slacks(SLOW, "fast")
    with pytest.raises(MeasureError):
        flow.slacks(view(1.0, 0.2, lib="ff_n40C_1v95"), "slow")
    assert flow.slacks(view(1.0, 0.2, lib="ff_n40C_1v95"), "fast")["min"] == pytest.approx(0.2)


def test_unconstrained_endpoints_fail():
    with pytest.raises(MeasureError, match="unconstrained"):
        flow.slacks((CASES / "sta_unconstrained.rpt").read_text(), "slow")


def test_a_loaded_driver_without_parasitics_fails():
    # clkload0/Y listed as without parasitics, but no longer as a driver without load
    with pytest.raises(MeasureError, match="parasitics"):
        flow.slacks(SLOW.replace("driver without load clkload0/Y\n", ""), "slow")
    with pytest.raises(MeasureError, match="partly"):
        flow.slacks(SLOW.replace("Found 0 partially unannotated drivers.",
                                 "Found 1 partially unannotated drivers.\n _040_/Y"), "slow")


def test_garbled_or_short_timing_reports_fail():
    cases = [
        "",
        SLOW.replace("worst slack min 0.2721\n", ""),                        # no hold figure
        SLOW.replace("worst slack max 2.4709\n", ""),                        # no setup figure
        SLOW.replace("worst slack max 2.4709", "worst slack max INF"),       # nothing timed
        SLOW.replace("worst slack max 2.4709", "worst slack max 2.47.09"),
        SLOW.replace("Found 3 unannotated drivers.", "Found 4 unannotated drivers."),
        SLOW.replace("Found 0 partially unannotated drivers.\n", ""),        # no annotation report
        SLOW.split("\n", 1)[1],                                              # no view named
        SLOW.replace("worst slack max 2.4709\n", "worst slack max 2.4709\nworst slack max 1.0\n"),
        SLOW.replace("Found 0 partially", "Warning: There is 1 clock without a period.\nFound 0 partially"),
        SLOW.split("worst slack")[0],                                        # cut short
    ]
    for text in cases:
        with pytest.raises(MeasureError):
            flow.slacks(text, "slow")


# ---- corners -----------------------------------------------------------------------------------

def test_corner_takes_the_worst_view_in_both_orders():
    a, b = view(2.0, 0.5), view(3.0, 0.1, lib="ss_n40C_1v60")
    assert flow.corner_slacks({"a": a, "b": b}, "slow") == (pytest.approx(2.0), pytest.approx(0.1))
    assert flow.corner_slacks({"b": b, "a": a}, "slow") == (pytest.approx(2.0), pytest.approx(0.1))


def test_each_corner_gets_its_own_figures_in_both_orders():
    for slow, fast in (((2.5, 0.3), (4.0, 0.12)), ((4.0, 0.12), (2.5, 0.3))):
        found = flow.figures("", METRICS, "", {"s": view(*slow)}, {"f": view(*fast, lib="ff_n40C_1v95")})
        assert (found["setup_slack_slow_ns"], found["hold_slack_slow_ns"]) == pytest.approx(slow)
        assert (found["setup_slack_fast_ns"], found["hold_slack_fast_ns"]) == pytest.approx(fast)
        assert found["route_violations"] == 0


def test_a_corner_without_reports_fails():
    with pytest.raises(MeasureError):
        flow.figures("", METRICS, "", {"s": SLOW}, {})


# ---- the command -------------------------------------------------------------------------------

def run(tmp_path, drop=None):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    files = {reports / "5_route_drc.rpt": "", reports / "drt_antennas.log": "", logs / "5_2_route.json": METRICS,
             tmp_path / "slow.rpt": SLOW, tmp_path / "fast.rpt": view(3.9888, 0.1194, lib="ff_n40C_1v95")}
    for path, text in files.items():
        if path.name != drop:
            path.write_text(text)
    return subprocess.run([sys.executable, "-m", "meas.flow", "--reports", str(reports), "--logs", str(logs),
                           "--slow", str(tmp_path / "slow.rpt"), "--fast", str(tmp_path / "fast.rpt")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_prints_every_figure(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[:5] == ["route_violations = 0", "setup_slack_slow_ns = 2.4709",
                                           "hold_slack_slow_ns = 0.2721", "setup_slack_fast_ns = 3.9888",
                                           "hold_slack_fast_ns = 0.1194"]


@pytest.mark.parametrize("drop", ["5_route_drc.rpt", "drt_antennas.log", "5_2_route.json", "fast.rpt"])
def test_command_with_a_missing_report_fails_and_prints_no_figure(tmp_path, drop):
    done = run(tmp_path, drop)
    assert done.returncode != 0
    assert " = " not in done.stdout
