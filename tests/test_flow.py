import re
from pathlib import Path

import pytest

from alsring import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# corner reports

def test_slacks_of_both_corners():
    assert flow.corner_slacks(text("corner_slow.rpt"), "slow", "slow") == pytest.approx((4.9599, 0.3133))
    assert flow.corner_slacks(text("corner_fast.rpt"), "fast", "fast") == pytest.approx((12.5021, 0.1168))


def test_report_of_the_other_corner_fails():
    with pytest.raises(flow.FlowError, match="corner"):
        flow.corner_slacks(text("corner_fast.rpt"), "slow", "fast")


@pytest.mark.parametrize("name, message", [
    ("corner_no_hold.rpt", "no hold section"),
    ("corner_cut.rpt", "no end section"),
    ("corner_bare.rpt", "no corner, setup, hold, checks, end section"),
    ("corner_unparsed.rpt", "cannot read 'worst slack max INF'"),
])
def test_broken_corner_report_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_slacks(text(name), "slow", name)


def test_second_worst_slack_line_fails():
    doubled = text("corner_slow.rpt").replace("worst slack max 4.9599", "worst slack max 4.9599\nworst slack max 3.1")
    with pytest.raises(flow.FlowError, match="2 worst max slack lines"):
        flow.corner_slacks(doubled, "slow", "doubled")


def test_unknown_section_fails():
    extra = text("corner_slow.rpt").replace("== checks", "== power\n== checks")
    with pytest.raises(flow.FlowError, match="unknown section"):
        flow.corner_slacks(extra, "slow", "extra")


def test_checks_lines_are_returned():
    warned = text("corner_slow.rpt").replace("== checks", "== checks\nWarning: There is 1 unclocked register.")
    assert flow.timing_warnings(warned, "warned") == ["Warning: There is 1 unclocked register."]
    assert flow.timing_warnings(text("corner_slow.rpt"), "clean") == []


# router

def test_clean_route_counts_zero():
    assert flow.route_violations(text("route_clean.rpt"), text("route_clean.log"), "clean") == 0


def test_violations_are_counted():
    assert flow.route_violations(text("route_dirty.rpt"), text("route_dirty.log"), "dirty") == 2


@pytest.mark.parametrize("report, log, message", [
    ("route_dirty.rpt", "route_clean.log", "2 violations in the report, 0"),
    ("route_clean.rpt", "route_cut.log", "no violation count"),
    ("route_clean.rpt", "route_unparsed.log", "cannot read the violation count"),
])
def test_broken_route_fails(report, log, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(text(report), text(log), report)


# cells

def test_cell_usage():
    assert flow.stdcell_count(text("final_report.log"), "final") == 1109


def test_missing_cell_usage_fails():
    with pytest.raises(flow.FlowError, match="no cell usage report"):
        flow.stdcell_count(text("route_clean.log"), "route")


# a whole work folder

def finished(work, corners=("slow", "fast")):
    stages = flow.STAGES
    for folder in ("results", "reports", "logs"):
        (work / folder / stages).mkdir(parents=True)
    for name in ("6_final.odb", "6_final.gds"):
        (work / "results" / stages / name).write_bytes(b"")
    (work / "reports" / stages / "5_route_drc.rpt").write_text(text("route_clean.rpt"))
    (work / "logs" / stages / "5_2_route.log").write_text(text("route_clean.log"))
    (work / "logs" / stages / "6_report.log").write_text(text("final_report.log"))
    for corner in corners:
        (work / "reports" / stages / f"7_corner_{corner}.rpt").write_text(text(f"corner_{corner}.rpt"))
    return work


def test_bench_prints_the_figures_of_a_finished_run(tmp_path, capsys):
    assert flow.main(["--work", str(finished(tmp_path)), "--reports-only"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["violations = 0", "setup_slow_ns = 4.9599", "hold_slow_ns = 0.3133",
                     "timing_warnings_slow = 0", "setup_fast_ns = 12.5021", "hold_fast_ns = 0.1168",
                     "timing_warnings_fast = 0", "cells = 1109"]


def test_bench_without_the_fast_report_fails(tmp_path, capsys):
    assert flow.main(["--work", str(finished(tmp_path, ("slow",))), "--reports-only"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "7_corner_fast.rpt: missing" in captured.err


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="did not finish"):
        flow.figures(tmp_path)


def test_bench_exits_nonzero_on_missing_reports(tmp_path, capsys):
    assert flow.main(["--work", str(tmp_path), "--reports-only"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err


def test_cell_usage_that_does_not_add_up_fails():
    short = text("final_report.log").replace("716    4963.51", "700    4963.51")
    with pytest.raises(flow.FlowError, match="do not add up"):
        flow.stdcell_count(short, "short")


def test_unreadable_cell_usage_row_fails():
    broken = text("final_report.log").replace("211    5293.83", "two hundred")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.stdcell_count(broken, "broken")


# constraints against the logic's ports

def port_names(pattern):
    """Port names of every get_ports list assigned to pattern in the constraints."""
    sdc = (flow.ROOT / "flow" / "alsring_logic.sdc").read_text()
    found = re.search(rf"set {pattern} \[get_ports {{([^}}]*)}}\]", sdc)
    assert found, f"no {pattern} list in the constraints"
    return {name.removesuffix("[*]") for name in found.group(1).split()}


def test_every_output_port_is_constrained():
    source = (flow.ROOT / "rtl" / "alsring_logic.sv").read_text()
    header = source[source.index("module alsring_logic"):source.index(");")]
    outputs = set(re.findall(r"output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", header))
    assert "ready" in outputs
    assert port_names("analog_outputs") | port_names("register_outputs") == outputs
