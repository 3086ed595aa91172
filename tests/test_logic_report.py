from pathlib import Path

import pytest

from hokwakeosc import logic_report
from hokwakeosc.logic_report import ReportError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# testbench log

def test_bench_figures_of_a_clean_run():
    assert logic_report.bench_figures(case("logic_log_pass.txt")) == {
        "failures": 0, "unknown": 0, "checks": 22815}


def test_bench_figures_count_failures_and_unknowns():
    assert logic_report.bench_figures(case("logic_log_failed.txt")) == {
        "failures": 3, "unknown": 1, "checks": 520}


@pytest.mark.parametrize("name", ["logic_log_timeout.txt", "logic_log_garbled.txt"])
def test_bench_log_without_readable_figures_fails(name):
    with pytest.raises(ReportError):
        logic_report.bench_figures(case(name))


def test_bench_log_with_a_figure_twice_fails():
    with pytest.raises(ReportError):
        logic_report.bench_figures(case("logic_log_pass.txt") + "failures = 0\n")


def test_bench_log_whose_counts_disagree_fails():
    text = case("logic_log_pass.txt").replace("0 failed", "2 failed")
    with pytest.raises(ReportError):
        logic_report.bench_figures(text)


# slack at each corner

def test_corner_slack_takes_the_worst_group():
    slack = logic_report.corner_slack(case("flow_corners.rpt"))
    assert slack == {"slow": {"max": pytest.approx(16.4917), "min": pytest.approx(0.2486)},
                     "fast": {"max": pytest.approx(17.2417), "min": pytest.approx(0.0776)}}
    assert logic_report.worst_slack(slack, ("slow", "fast")) == (pytest.approx(16.4917), pytest.approx(0.0776))


def test_worst_slack_in_the_other_order_and_below_zero():
    slack = logic_report.corner_slack(case("flow_corners_fast_first.rpt"))
    assert slack["fast"] == {"max": pytest.approx(-2.5), "min": pytest.approx(0.3)}
    assert slack["slow"] == {"max": pytest.approx(3.25), "min": pytest.approx(-0.12)}
    assert logic_report.worst_slack(slack, ("slow", "fast")) == (pytest.approx(-2.5), pytest.approx(-0.12))
    assert logic_report.worst_slack(slack, ("fast", "slow")) == (pytest.approx(-2.5), pytest.approx(-0.12))


@pytest.mark.parametrize("name", ["flow_corners_no_hold.rpt", "flow_corners_no_paths.rpt",
                                  "flow_corners_garbled.rpt"])
def test_corner_report_with_a_gap_fails(name):
    with pytest.raises(ReportError):
        logic_report.corner_slack(case(name))


def test_a_corner_left_out_of_the_report_fails():
    slack = logic_report.corner_slack(case("flow_corners.rpt"))
    with pytest.raises(ReportError):
        logic_report.worst_slack(slack, ("slow", "fast", "typical"))


def test_finish_report_setup_slack():
    assert logic_report.finish_setup(case("flow_finish.rpt")) == pytest.approx(16.49)
    with pytest.raises(ReportError):
        logic_report.finish_setup(case("flow_finish.rpt").replace("16.49", "n/a"))
    with pytest.raises(ReportError):
        logic_report.finish_setup(case("flow_corners.rpt"))


# detailed route

def test_route_violations_after_the_last_iteration():
    assert logic_report.route_violations(case("flow_route_clean.log"), "") == 0
    assert logic_report.route_violations(case("flow_route_two.log"), case("flow_route_two.rpt")) == 2


def test_route_log_and_report_that_disagree_fail():
    with pytest.raises(ReportError):
        logic_report.route_violations(case("flow_route_clean.log"), case("flow_route_two.rpt"))
    with pytest.raises(ReportError):
        logic_report.route_violations(case("flow_route_two.log"), "")


def test_route_log_without_a_count_fails():
    with pytest.raises(ReportError):
        logic_report.route_violations(case("flow_route_unfinished.log"), "")


# constraints and size

def test_derates_and_clock_of_a_written_sdc():
    sdc = case("flow_final.sdc")
    assert logic_report.derates(sdc) == {("early", "cell"): 0.95, ("early", "net"): 0.95,
                                         ("late", "cell"): 1.05, ("late", "net"): 1.05}
    period, line = logic_report.clock(sdc, "clk_raw")
    assert period == 1000.0
    assert "-waveform {0.0000 599.9999}" in line


def test_sdc_without_a_net_derate_or_clock_fails():
    with pytest.raises(ReportError):
        logic_report.derates(case("flow_split_derate.sdc"))
    with pytest.raises(ReportError):
        logic_report.clock(case("flow_final.sdc"), "clk_out")
    assert logic_report.clock(case("flow_split_derate.sdc"), "clk_raw")[0] == 500.0


def test_design_size_from_final_metrics():
    assert logic_report.design_size(case("flow_metrics.json")) == (79, 3600.0)
    with pytest.raises(ReportError):
        logic_report.design_size(case("flow_metrics_no_die.json"))
    with pytest.raises(ReportError):
        logic_report.design_size(case("flow_metrics.json")[:40])
