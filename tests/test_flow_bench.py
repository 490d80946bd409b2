import json

import pytest

from wolim.benches import flow
from wolim.benches.flow import FlowError

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
"""

VIOLATION = """violation type: Short
\tsrcs: net12 net13
\tbbox = ( 10.2, 3.4 ) - ( 10.4, 3.6 ) on Layer Metal2
"""


# Routing violations

def test_clean_route_counts_zero():
    assert flow.routing_violations("", ROUTE_LOG.format(last=0)) == 0


def test_route_violations_counted():
    assert flow.routing_violations(VIOLATION * 3, ROUTE_LOG.format(last=3)) == 3


def test_route_report_and_log_must_agree():
    with pytest.raises(FlowError, match="route log"):
        flow.routing_violations(VIOLATION, ROUTE_LOG.format(last=0))


def test_garbled_route_report_fails():
    with pytest.raises(FlowError):
        flow.routing_violations("srcs: net12 net13\n", ROUTE_LOG.format(last=0))


def test_route_log_without_count_fails():
    with pytest.raises(FlowError):
        flow.routing_violations("", "[INFO DRT-0195] Start 1st optimization iteration.\n")


# Design-rule violations

FINISH = """==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count {slew}

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count {fanout}

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count {cap}
"""


def test_rule_violations_known():
    counts = flow.rule_violations(FINISH.format(slew=2, fanout=0, cap=5))
    assert counts == {"slew": 2, "capacitance": 5, "fanout": 0}


def test_rule_violations_missing_count_fails():
    text = FINISH.format(slew=0, fanout=0, cap=0).replace("max cap violation count 0", "")
    with pytest.raises(FlowError, match="max cap"):
        flow.rule_violations(text)


def test_rule_violations_garbled_count_fails():
    with pytest.raises(FlowError):
        flow.rule_violations(FINISH.format(slew="n/a", fanout=0, cap=0))


# Slack at each corner

def corners_report(slow_setup, fast_setup, slow_hold, fast_hold):
    return (f"slow setup {slow_setup}\nslow hold {slow_hold}\n"
            f"fast setup {fast_setup}\nfast hold {fast_hold}\n")


@pytest.mark.parametrize("slow, fast, worst", [(0.25, 1.5, 0.25), (1.5, 0.25, 0.25), (-0.1, 0.3, -0.1)])
def test_worst_setup_over_corners(slow, fast, worst):
    slacks = flow.corner_slacks(corners_report(slow, fast, 0.9, 0.9))
    assert flow.worst_slack(slacks, "setup") == worst
    assert flow.worst_slack(slacks, "hold") == 0.9


@pytest.mark.parametrize("slow, fast, worst", [(0.02, 0.4, 0.02), (0.4, 0.02, 0.02)])
def test_worst_hold_over_corners(slow, fast, worst):
    slacks = flow.corner_slacks(corners_report(3.0, 3.0, slow, fast))
    assert flow.worst_slack(slacks, "hold") == worst
    assert flow.worst_slack(slacks, "setup") == 3.0


def test_missing_corner_fails():
    text = "slow setup 0.5\nslow hold 0.1\nfast setup 0.7\n"
    with pytest.raises(FlowError, match="fast hold"):
        flow.corner_slacks(text)


def test_garbled_slack_fails():
    with pytest.raises(FlowError):
        flow.corner_slacks(corners_report("0.5ns", 0.7, 0.1, 0.1))


def test_unknown_corner_fails():
    with pytest.raises(FlowError):
        flow.corner_slacks(corners_report(0.5, 0.7, 0.1, 0.1) + "nominal setup 0.3\n")


# Derate

WRITTEN = """set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} [get_ports {clk_ref}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def test_derate_as_written_by_the_flow():
    assert flow.derate_pct(WRITTEN) == pytest.approx(5.0)


def test_derate_takes_the_smallest_margin():
    sdc = """set_timing_derate -early -cell_delay 0.97
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.90
set_timing_derate -late -net_delay 1.10
"""
    assert flow.derate_pct(sdc) == pytest.approx(3.0)


def test_derate_needs_nets_too():
    sdc = "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
    with pytest.raises(FlowError, match="net delay"):
        flow.derate_pct(sdc)


def test_derate_needs_both_edges():
    with pytest.raises(FlowError, match="late"):
        flow.derate_pct("set_timing_derate -early 0.95\n")


def test_derate_on_objects_is_not_global():
    sdc = WRITTEN.replace("-late 1.0500", "-late 1.0500 [get_cells u_cdr]")
    with pytest.raises(FlowError, match="late"):
        flow.derate_pct(sdc)


def test_garbled_derate_fails():
    with pytest.raises(FlowError):
        flow.derate_pct(WRITTEN.replace("1.0500", "one"))


# Record

def test_design_size():
    metrics = json.dumps({"finish__design__instance__count": 12345, "finish__design__instance__area": 1.9e5,
                          "finish__design__core__area": 3.5e5})
    assert flow.design_size(metrics) == (12345, 1.9e5, 3.5e5)


def test_design_size_missing_key_fails():
    with pytest.raises(FlowError):
        flow.design_size(json.dumps({"finish__design__instance__count": 12345}))


# Folder

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.figures(tmp_path)
