"""Flow figures read from OpenROAD's reports"""

import json

import pytest

from winxo import flow_report


def section(corner, delay, *groups):
    rows = "".join(f"{name:<38}{slack:>6.2f}\n" for name, slack in groups)
    return f"corner {corner} path_delay {delay}\nGroup                                  Slack\n{'-' * 44}\n{rows}\n"


def report(slow_max, slow_min, fast_max, fast_min):
    return (section("slow", "max", ("asynchronous", 900.0), ("clk", slow_max))
            + section("slow", "min", ("asynchronous", 5.0), ("clk", slow_min))
            + section("fast", "max", ("asynchronous", 900.0), ("clk", fast_max))
            + section("fast", "min", ("clk", fast_min), ("asynchronous", 5.0)))


def test_slack_of_each_corner_is_its_worst_group():
    slacks = flow_report.corner_slacks(report(797.15, 0.61, 798.70, 0.09))
    assert slacks == {("slow", "max"): 797.15, ("slow", "min"): 0.61, ("fast", "max"): 798.70, ("fast", "min"): 0.09}


def test_asynchronous_group_counts_when_it_is_worse():
    text = section("slow", "max", ("asynchronous", -1.5), ("clk", 3.0)) + section("slow", "min", ("clk", 0.2)) \
        + section("fast", "max", ("clk", 4.0)) + section("fast", "min", ("clk", 0.3))
    assert flow_report.corner_slacks(text)["slow", "max"] == -1.5


@pytest.mark.parametrize("values, setup, hold", [
    ((797.15, 0.61, 798.70, 0.09), 797.15, 0.09),
    ((798.70, 0.09, 797.15, 0.61), 797.15, 0.09),
    ((5.0, -0.2, 10.0, 0.4), 5.0, -0.2),
    ((10.0, 0.4, 5.0, -0.2), 5.0, -0.2),
])
def test_worst_over_corners_in_both_orders(values, setup, hold):
    assert flow_report.worst_slacks(flow_report.corner_slacks(report(*values))) == (setup, hold)


@pytest.mark.parametrize("text", [
    "",
    section("slow", "max", ("clk", 1.0)) + section("slow", "min", ("clk", 1.0)) + section("fast", "max", ("clk", 1.0)),
    report(1, 1, 1, 1).replace("corner fast path_delay min\n", "corner fast path_delay min\nNo paths found.\n"),
    report(1, 1, 1, 1).replace("0.09", "n/a").replace("  1.00\n", "  one\n", 1),
    report(1, 1, 1, 1) + section("slow", "max", ("clk", 0.5)),
    "corner slow path_delay min\nGroup Slack\n",
])
def test_missing_or_garbled_slack_report_fails(text):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.corner_slacks(text)


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 120 violations.
[INFO DRT-0199]   Number of violations = 127.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 39.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_ENTRY = """violation type: Short
    srcs: net12 net40
    bbox = ( 10.5, 20.1 ) - ( 10.7, 20.3 ) on Layer Metal2
"""


def test_violations_are_the_last_iteration():
    assert flow_report.route_violations(ROUTE_LOG.format(last=0), "") == 0
    assert flow_report.route_violations(ROUTE_LOG.format(last=2), DRC_ENTRY * 2) == 2


@pytest.mark.parametrize("log, drc", [
    ("", ""),
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    (ROUTE_LOG.format(last=0), DRC_ENTRY),
    (ROUTE_LOG.format(last=3), DRC_ENTRY),
    (ROUTE_LOG.format(last=0), "garbage\n"),
])
def test_missing_or_inconsistent_violation_count_fails(log, drc):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.route_violations(log, drc)


def test_design_size():
    metrics = json.dumps({"finish__design__instance__count__stdcell": 338,
                          "finish__design__instance__area__stdcell": 4859.0})
    assert flow_report.design_size(metrics) == (338, 4859.0)
    with pytest.raises(flow_report.FlowReportError):
        flow_report.design_size("{}")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.design_size("not json")


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.read(tmp_path / "6_corner_slack.rpt")


VCD = """$date today $end
$timescale 1ps $end
$scope module bench $end
$var wire 1 ! clk $end
$scope module divider $end
$var wire 1 ! clk_pre $end
$var reg 2 " count [1:0] $end
$var reg 1 # stopped $end
$var parameter 6 $ Last $end
$scope module gate $end
$var wire 1 % inner $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
b11110 $
$end
#1000
$dumpvars
0!
b0 "
1#
0%
$end
#2000
1!
b1 "
#3000
0!
b10 "
#4000
1!
bx "
#5000
"""


def test_toggle_rates_of_one_scope():
    window, rates = flow_report.toggle_rates(VCD, "bench.divider")
    assert window == 4.0
    assert set(rates) == {"clk_pre", "count[1]", "count[0]", "stopped"}
    assert rates["clk_pre"] == (3 / 4.0, 0.5)
    assert rates["count[0]"] == (2.5 / 4.0, 0.25)
    assert rates["count[1]"] == (1.5 / 4.0, 0.25)
    assert rates["stopped"] == (0.0, 1.0)


@pytest.mark.parametrize("text", [
    VCD.replace("$timescale 1ps $end", ""),
    VCD.replace("1ps", "3ps"),
    VCD.replace("module divider", "module other"),
    VCD.replace("#2000\n1!", "#2000\n2!"),
    VCD.split("#1000")[0],
])
def test_unreadable_vcd_fails(text):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.toggle_rates(text, "bench.divider")


POWER = """instances {count}
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 1.469077e-07 6.650363e-08 6.926902e-10 2.141040e-07 clkbuf_0_clk_pre
 1.277084e-07 0.000000e+00 5.573935e-10 1.282658e-07 divider.run_sync$_DFF_PN0_
 2.005216e-11 2.458857e-11 6.294885e-11 1.075896e-10 _533_
"""


def test_instance_power_sums_the_rows():
    count, watts = flow_report.instance_power(POWER.format(count=3))
    assert count == 3
    assert watts == pytest.approx(2.141040e-07 + 1.282658e-07 + 1.075896e-10)


@pytest.mark.parametrize("text", [
    POWER.format(count=4),
    POWER.format(count=3).replace("instances 3\n", ""),
    POWER.format(count=3).replace("1.282658e-07", "-1.282658e-07"),
])
def test_incomplete_power_report_fails(text):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.instance_power(text)
