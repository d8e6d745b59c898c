# ------------------------------------------------------------------------------
# test_sequencer_flow.py   Known answers for the flow's report parsing
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import sequencer_flow  # noqa: E402
from sequencer_flow import (  # noqa: E402
    FlowError, bench_failures, route_violations, worst_slacks)

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Route log
# ------------------------------------------------------------------------------

def test_clean_route_after_dirty_passes():
    assert route_violations(case("sequencer_route_clean.log")) == 0


def test_last_drc_and_antenna_counts_add():
    assert route_violations(case("sequencer_route_dirty.log")) == 3 + 2


def test_missing_antenna_check_fails():
    with pytest.raises(FlowError, match="antenna"):
        route_violations(case("sequencer_route_no_antenna.log"))


def test_garbled_drc_count_fails():
    with pytest.raises(FlowError, match="unreadable DRC"):
        route_violations(case("sequencer_route_garbled.log"))


def test_empty_route_log_fails():
    with pytest.raises(FlowError, match="no DRC"):
        route_violations("")


# ------------------------------------------------------------------------------
# Timing report
# ------------------------------------------------------------------------------

def swap_corners(text):
    return (text.replace("#### setup slow", "#### setup TEMP")
                .replace("#### setup fast", "#### setup slow")
                .replace("#### setup TEMP", "#### setup fast")
                .replace("#### hold slow", "#### hold TEMP")
                .replace("#### hold fast", "#### hold slow")
                .replace("#### hold TEMP", "#### hold fast"))


def test_positive_slack_of_routed_report():
    setup, hold = worst_slacks(case("sequencer_timing_met.log"))
    assert setup == pytest.approx(77.6030, abs=1e-4)
    assert hold == pytest.approx(0.6339, abs=1e-4)


def test_worst_corner_in_either_order():
    text = case("sequencer_timing_met.log")
    assert worst_slacks(swap_corners(text)) == worst_slacks(text)


def test_negative_slack_first_or_last_in_section():
    setup, hold = worst_slacks(case("sequencer_timing_violated.log"))
    assert setup == pytest.approx(-1.25, abs=1e-4)
    assert hold == pytest.approx(-0.04, abs=1e-4)


def test_negative_slack_at_either_corner():
    setup, hold = worst_slacks(swap_corners(case("sequencer_timing_violated.log")))
    assert setup == pytest.approx(-1.25, abs=1e-4)
    assert hold == pytest.approx(-0.04, abs=1e-4)


def test_corner_without_paths_fails():
    with pytest.raises(FlowError, match="no hold path at the fast corner"):
        worst_slacks(case("sequencer_timing_no_hold_fast.log"))


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="unreadable slack"):
        worst_slacks(case("sequencer_timing_garbled.log"))


def test_slack_sign_against_verdict_fails():
    with pytest.raises(FlowError, match="sign"):
        worst_slacks(case("sequencer_timing_wrong_sign.log"))


def test_cut_report_fails():
    text = case("sequencer_timing_met.log").replace("#### end", "")
    with pytest.raises(FlowError, match="ends early"):
        worst_slacks(text)


# ------------------------------------------------------------------------------
# Gate-level bench log
# ------------------------------------------------------------------------------

def test_routed_netlist_passing():
    assert bench_failures(case("sequencer_gates_pass.log")) == 0


def test_routed_netlist_read_a_clock_late():
    assert bench_failures(case("sequencer_gates_fail.log")) == 17


def test_cut_bench_log_fails():
    with pytest.raises(FlowError, match="did not complete"):
        bench_failures(case("sequencer_gates_cut.log"))


def test_garbled_failure_count_fails():
    with pytest.raises(FlowError, match="unreadable count"):
        bench_failures(case("sequencer_gates_garbled.log"))


def test_miss_without_count_fails():
    with pytest.raises(FlowError, match="lists 1"):
        bench_failures(case("sequencer_gates_uncounted.log"))


# ------------------------------------------------------------------------------
# Reports on disk
# ------------------------------------------------------------------------------

def test_missing_report_file_fails(tmp_path):
    with pytest.raises(FlowError, match="no report"):
        sequencer_flow.read(tmp_path / "timing.log")
