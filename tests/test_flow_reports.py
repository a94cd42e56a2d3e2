import json

import pytest

from flashstart import flow_reports
from flashstart.flow_reports import ReportError


def timing_log(setup="8.8579", hold="0.4928", unit="1ns"):
    return f"""corner slow
 time {unit}
 capacitance 1pF
Warning: There is 1 input port missing set_input_delay.
  rst_n
== setup
worst slack max {setup}
== hold
worst slack min {hold}
== paths
Startpoint: rst_n (input port)
                                 8.8579   slack (MET)
== end
"""


DRC_REPORT = """violation type: Short
\tsrcs: net:net2 net:state\\[0\\]
\tbbox = (17.6400, 30.9950) - (17.7800, 31.1300) on Layer met1
violation type: Short
\tsrcs: net:_051_ net:cycles\\[7\\]
\tbbox = (29.6000, 14.7250) - (29.7400, 14.8600) on Layer met1
"""

ROUTE_LOG = """[INFO DRT-0195] Start 3rd optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
"""


def metrics(**changes):
    values = {
        "finish__timing__drv__max_slew": 1,
        "finish__timing__drv__max_cap": 0,
        "finish__timing__drv__max_fanout": 2,
        "finish__timing__setup__ws": 8.8579,
    }
    values.update(changes)
    return json.dumps(values)


# timing
def test_corner_slacks_reads_setup_and_hold():
    assert flow_reports.corner_slacks(timing_log()) == (8.8579, 0.4928)


def test_corner_slacks_keeps_a_negative_sign():
    assert flow_reports.corner_slacks(timing_log(setup="-0.2500", hold="-0.0100")) == (-0.25, -0.01)


def test_corner_slacks_scales_picoseconds():
    setup, hold = flow_reports.corner_slacks(timing_log(setup="8857.9", hold="142.8", unit="1ps"))
    assert setup == pytest.approx(8.8579)
    assert hold == pytest.approx(0.1428)


def test_worst_slacks_takes_the_worst_of_each_check():
    slow = timing_log(setup="8.8579", hold="0.4928")
    fast = timing_log(setup="9.4938", hold="0.1428")
    assert flow_reports.worst_slacks({"slow": slow, "fast": fast}) == (8.8579, 0.1428)
    assert flow_reports.worst_slacks({"fast": fast, "slow": slow}) == (8.8579, 0.1428)


def test_worst_slacks_needs_a_corner():
    with pytest.raises(ReportError):
        flow_reports.worst_slacks({})


@pytest.mark.parametrize("text", [
    timing_log(setup="INF"),
    timing_log(hold="-"),
    timing_log(unit="1fs"),
    timing_log().replace("== end\n", ""),
    timing_log().replace("worst slack min", "worst slack max"),
    timing_log().replace("== hold\n", ""),
    "",
])
def test_corner_slacks_rejects_a_garbled_log(text):
    with pytest.raises(ReportError):
        flow_reports.corner_slacks(text)


# route
def test_violations_add_markers_antennas_and_electrical_rules():
    assert flow_reports.violations(DRC_REPORT, ROUTE_LOG, metrics()) == 2 + 3 + 3


def test_clean_route_counts_zero():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    clean = metrics(finish__timing__drv__max_slew=0, finish__timing__drv__max_fanout=0)
    assert flow_reports.violations("", log, clean) == 0


def test_violations_reject_a_report_that_disagrees_with_the_log():
    with pytest.raises(ReportError):
        flow_reports.violations(DRC_REPORT, ROUTE_LOG.replace("= 2.", "= 0."), metrics())


def test_drc_count_rejects_an_unknown_line():
    with pytest.raises(ReportError):
        flow_reports.drc_count(DRC_REPORT + "Segmentation fault\n")


def test_drc_count_rejects_a_cut_marker():
    with pytest.raises(ReportError):
        flow_reports.drc_count(DRC_REPORT.rsplit("\n", 2)[0] + "\n")


def test_route_log_without_counts_fails():
    with pytest.raises(ReportError):
        flow_reports.router_count("[INFO DRT-0195] Start 3rd optimization iteration.\n")
    with pytest.raises(ReportError):
        flow_reports.antenna_count("[INFO DRT-0199]   Number of violations = 0.\n")


@pytest.mark.parametrize("text", [
    metrics(finish__timing__drv__max_cap=None),
    metrics(finish__timing__drv__max_cap="0"),
    metrics(finish__timing__drv__max_cap=-1),
    json.dumps({"finish__timing__drv__max_slew": 0}),
    "{not json",
])
def test_drv_count_rejects_garbled_metrics(text):
    with pytest.raises(ReportError):
        flow_reports.drv_count(text)


# files and variables
def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_reports.read_text(tmp_path / "5_route_drc.rpt", empty_ok=True)


def test_empty_report_fails_unless_allowed(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("")
    assert flow_reports.read_text(path, empty_ok=True) == ""
    with pytest.raises(ReportError):
        flow_reports.read_text(path)


def test_make_variables_reads_print_targets():
    text = "CORNERS: slow fast\nRESULTS_DIR: /run/results\nother line\n"
    assert flow_reports.make_variables(text, ["CORNERS", "RESULTS_DIR"]) == {
        "CORNERS": "slow fast", "RESULTS_DIR": "/run/results"}
    with pytest.raises(ReportError):
        flow_reports.make_variables("CORNERS: \n", ["CORNERS"])
