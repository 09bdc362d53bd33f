import pytest

from agola import logic, orfs
from agola.logic import BenchError
from agola.orfs import FlowError

# The *_met, *_clean and logic_gates cases come from a `make flow` run (the STA log cut to one
# path), the others are edited from them by hand.
CASES = logic.ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


# STA log of flow/sta.tcl

def test_slack_of_a_routed_run():
    found = orfs.sta(text("flow_sta_met.log"))
    assert found["setup"] == {"slow": pytest.approx(2.8815), "fast": pytest.approx(4.1161)}
    assert found["hold"] == {"slow": pytest.approx(0.2877), "fast": pytest.approx(0.1216)}
    assert [found[name] for name in orfs.LIMITS] == [0, 0, 0]


def test_negative_slack_keeps_its_sign():
    found = orfs.sta(text("flow_sta_violated.log"))
    assert found["setup"]["slow"] == pytest.approx(-0.421)
    assert found["hold"]["fast"] == pytest.approx(-0.035)
    assert min(found["hold"].values()) == pytest.approx(-0.035)
    assert (found["max_slew"], found["max_capacitance"], found["max_fanout"]) == (2, 0, 1)


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="unread"):
        orfs.sta(text("flow_sta_garbled.log"))


def test_cut_log_fails():
    log = text("flow_sta_met.log")
    with pytest.raises(FlowError, match="did not finish"):
        orfs.sta(log[:log.index("sta: setup fast")])


def test_missing_corner_fails():
    log = text("flow_sta_met.log").replace("sta: hold fast 0.1216\n", "")
    with pytest.raises(FlowError, match="hold slack at fast"):
        orfs.sta(log)


def test_untimed_design_fails():
    log = text("flow_sta_met.log").replace("sta: setup fast 4.1161", "sta: setup fast 1000000000000000019884624838656.0000")
    with pytest.raises(FlowError, match="no timed path"):
        orfs.sta(log)


def test_net_without_parasitics_fails():
    log = text("flow_sta_met.log").replace(" clkload1/Y", " _0412_/X")
    with pytest.raises(FlowError, match="_0412_"):
        orfs.sta(log)


def test_constraint_holes_fail():
    log = text("flow_sta_met.log").replace("check_setup_lines 0", "check_setup_lines 21")
    with pytest.raises(FlowError, match="check_setup"):
        orfs.sta(log)


# detailed routing and antenna metrics

def test_clean_route():
    route = text("flow_route_clean.json")
    assert orfs.route_drc(route, text("flow_route_clean.rpt")) == 0
    assert orfs.antenna_nets(route) == 0


def test_route_violations_counted():
    route = text("flow_route_drc.json")
    assert orfs.route_drc(route, text("flow_route_drc.rpt")) == 2
    # the antenna check after the router's repair is the last entry
    assert orfs.antenna_nets(route) == 1


def test_route_report_disagreeing_with_metric_fails():
    with pytest.raises(FlowError, match="lists 0"):
        orfs.route_drc(text("flow_route_drc.json"), text("flow_route_clean.rpt"))


def test_garbled_metrics_fail():
    with pytest.raises(FlowError, match="not JSON"):
        orfs.route_drc(text("flow_route_clean.json")[:200], "")
    with pytest.raises(FlowError, match="drc_errors"):
        orfs.route_drc('{"detailedroute__route__drc_errors": "0"}', "")


# KLayout deck on the final GDS

def test_klayout_clean_block_has_only_density_markers():
    assert orfs.klayout_drc(text("flow_drc_clean.lyrdb"), "15\n") == (0, 15)


def test_klayout_spacing_counted_density_aside():
    assert orfs.klayout_drc(text("flow_drc.lyrdb"), text("flow_drc_count.rpt")) == (2, 2)


def test_klayout_count_mismatch_or_garbage_fails():
    with pytest.raises(FlowError, match="counted"):
        orfs.klayout_drc(text("flow_drc.lyrdb"), "3\n")
    with pytest.raises(FlowError, match="not XML"):
        orfs.klayout_drc(text("flow_drc.lyrdb")[:500], "4\n")


# testbench printout, RTL and gates alike

def test_bench_figures_read():
    assert logic.read_log(text("logic_gates.log")) == {"failures": 0, "reset_unknowns": 0}
    assert logic.read_log(text("logic_gates_fail.log")) == {"failures": 1, "reset_unknowns": 1}


def test_bench_that_timed_out_fails():
    with pytest.raises(BenchError, match="did not finish"):
        logic.read_log(text("logic_gates_timeout.log"))


def test_bench_without_figures_fails():
    log = text("logic_gates.log").replace("reset_unknowns = 0\n", "")
    with pytest.raises(BenchError, match="reset_unknowns 0 times"):
        logic.read_log(log)
