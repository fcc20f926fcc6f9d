# ----------------------------------------------------------------------------
# test_flow.py    report reading of the OpenROAD flow bench
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from benches.flow import (FlowError, cell_count, core_area, corner_slack,
                          route_violations, tree_misses, tree_script,
                          unannotated_nets, worst_slacks)

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Timing reports
# ----------------------------------------------------------------------------

def test_known_slacks():
    assert worst_slacks(case("flow_timing_setup_worse.log")) == (12.5, 31.25)


def test_setup_worse_than_hold():
    assert corner_slack(case("flow_timing_setup_worse.log")) == 12.5


def test_hold_worse_than_setup():
    assert corner_slack(case("flow_timing_hold_worse.log")) == -6.75


def test_report_in_ns_is_scaled():
    assert worst_slacks(case("flow_timing_ns.log")) == pytest.approx((40.0, 20.0))


def test_missing_hold_line_fails():
    with pytest.raises(FlowError):
        worst_slacks(case("flow_timing_no_hold.log"))


def test_garbled_slack_fails():
    with pytest.raises(FlowError):
        corner_slack(case("flow_timing_garbled.log"))


def test_missing_unit_fails():
    text = case("flow_timing_setup_worse.log").replace(" time 1ps\n", "")
    with pytest.raises(FlowError):
        worst_slacks(text)


def test_unannotated_count():
    assert unannotated_nets(case("flow_timing_setup_worse.log")) == 0
    assert unannotated_nets(case("flow_timing_unannotated.log")) == 214


def test_missing_annotation_count_fails():
    text = case("flow_timing_setup_worse.log").replace("loaded drivers 0", "loaded drivers none")
    with pytest.raises(FlowError):
        unannotated_nets(text)


# ----------------------------------------------------------------------------
# Block with its clock tree
# ----------------------------------------------------------------------------

def test_tree_report_slacks():
    assert worst_slacks(case("flow_tree_slow.log")) == (12.66, 48.08)


def test_tree_report_cut_short_fails():
    text = case("flow_tree_slow.log").split("worst slack max")[0]
    with pytest.raises(FlowError):
        worst_slacks(text)


def test_tree_script_propagates_after_sdc():
    lines = tree_script(["slow.lib"], "4_cts.odb").splitlines()
    sdc = next(index for index, line in enumerate(lines) if line.startswith("read_sdc "))
    assert (sdc < lines.index("set_propagated_clock [all_clocks]")
            < lines.index("estimate_parasitics -placement"))


def test_tree_met_names_nothing():
    slacks = {("setup", "slow"): 12.66, ("hold", "slow"): 0.0,
              ("setup", "fast"): 116.2, ("hold", "fast"): 20.61}
    assert tree_misses(slacks) is None


def test_tree_setup_miss_named():
    slacks = {("setup", "slow"): -222.94, ("hold", "slow"): 48.08,
              ("setup", "fast"): 3.5, ("hold", "fast"): 20.61}
    assert tree_misses(slacks) == ("block with its clock tree misses setup at the "
                                   "slow corner (-222.94 ps)")


def test_tree_every_miss_named_in_order():
    slacks = {("setup", "slow"): 5.0, ("hold", "slow"): -1.25,
              ("setup", "fast"): -40.0, ("hold", "fast"): 20.61}
    assert tree_misses(slacks) == ("block with its clock tree misses hold at the slow "
                                   "corner (-1.25 ps), setup at the fast corner (-40.00 ps)")


# ----------------------------------------------------------------------------
# Detailed route log
# ----------------------------------------------------------------------------

def test_last_iteration_counts():
    assert route_violations(case("flow_route_clean.log")) == 0
    assert route_violations(case("flow_route_left.log")) == 7


def test_route_log_without_count_fails():
    with pytest.raises(FlowError):
        route_violations(case("flow_route_no_count.log"))


def test_garbled_violation_count_fails():
    text = case("flow_route_left.log").replace("violations = 7.", "violations = 7a.")
    with pytest.raises(FlowError):
        route_violations(text)


def test_unfinished_route_fails():
    text = case("flow_route_clean.log").replace("Complete detail routing.", "")
    with pytest.raises(FlowError):
        route_violations(text)


# ----------------------------------------------------------------------------
# Cells and area
# ----------------------------------------------------------------------------

def test_cell_count():
    assert cell_count(case("flow_timing_setup_worse.log")) == 21034


def test_missing_cell_count_fails():
    with pytest.raises(FlowError):
        cell_count(case("flow_timing_no_hold.log").replace("logic cells", "cells"))


def test_core_area():
    assert core_area({"finish__design__core__area": 4512.25}) == 4512.25


@pytest.mark.parametrize("metrics", [
    {"cts__design__core__area": 4512.25},
    {"finish__design__core__area": "ERR"},
    {"finish__design__core__area": 0},
])
def test_missing_or_garbled_area_fails(metrics):
    with pytest.raises(FlowError):
        core_area(metrics)
