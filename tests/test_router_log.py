import re

import pytest

from sarto import ROOT
from sarto.block.router_log import RouterLogError, main, parse, read_log

LOGS = ROOT / "tests" / "cases" / "router_logs"


def log_text(name):
    return (LOGS / name).read_text()


def with_violations(text, counts):
    """The log with the count after each iteration replaced, in order."""
    found = iter(counts)
    return re.sub(r"Number of violations = \d+\.", lambda _: f"Number of violations = {next(found)}.", text)


# CLEAN RUNS

def test_a_clean_t_run_has_no_failures_and_no_violations_after_its_last_iteration():
    figures = read_log(LOGS / "t_clean.log")

    assert figures.pin_access_failures == 0
    assert figures.violations == [19, 2, 0]
    assert figures.drvs == 0
    assert figures.wire_um == {"li1": 0, "met1": 2402, "met2": 2974, "met3": 817, "met4": 0, "met5": 0}
    assert figures.cpu_seconds == 5


def test_a_clean_s_run_counts_a_guides_tiles_iteration_among_its_four():
    figures = read_log(LOGS / "s_clean.log")

    assert figures.violations == [47, 38, 28, 0]
    assert figures.drvs == 0


# THE LAST ITERATION, NOT THE WORST OR THE LEAST

def test_the_violations_are_those_of_the_last_iteration_when_they_fall():
    assert parse(with_violations(log_text("t_clean.log"), [19, 7, 3])).drvs == 3


def test_the_violations_are_those_of_the_last_iteration_when_they_rise():
    assert parse(with_violations(log_text("t_clean.log"), [3, 7, 19])).drvs == 19


def test_one_violation_left_is_one():
    assert parse(with_violations(log_text("t_clean.log"), [19, 2, 1])).drvs == 1


# PIN ACCESS

def test_one_pin_without_an_access_point_in_the_summary_is_one_failure():
    text = log_text("t_clean.log").replace("#stdCellPinNoAp        = 0", "#stdCellPinNoAp        = 1")
    assert parse(text).pin_access_failures == 1


def test_a_macro_pin_without_an_access_point_counts_too():
    text = log_text("t_clean.log").replace("#macroNoAp             = 0", "#macroNoAp             = 3")
    assert parse(text).pin_access_failures == 3


def test_a_router_stopped_at_pins_without_access_counts_them_and_leaves_the_violations_unknown():
    figures = read_log(LOGS / "no_access_point.log")

    assert figures.pin_access_failures == 2
    assert figures.stopped_pins == ["_158_/A", "_160_/A"]
    assert figures.drvs is None


def test_the_stopped_router_prints_its_pins_and_unknown_violations_and_ends_non_zero(capsys):
    assert main([str(LOGS / "no_access_point.log")]) == 1
    printed = capsys.readouterr().out
    assert "pin_access_failures = 2" in printed
    assert "drvs unknown" in printed and "drvs =" not in printed


# AGAINST THE ROUTER'S OWN REPORT

def test_the_violations_of_a_one_iteration_run_equal_the_entries_of_the_router_drc_report():
    report = (LOGS / "s_one_iteration_drc.rpt").read_text()
    entries = len(re.findall(r"^violation type:", report, flags=re.MULTILINE))

    figures = read_log(LOGS / "s_one_iteration.log")

    assert figures.violations == [47, 38]
    assert figures.drvs == entries == 38


# LOGS THAT CANNOT BE READ

def test_a_missing_log_fails(tmp_path):
    with pytest.raises(RouterLogError, match="router log not found"):
        read_log(tmp_path / "route.log")


def test_a_log_with_no_detailed_routing_fails():
    with pytest.raises(RouterLogError, match="no pin access"):
        parse("OpenROAD 26Q2\n[INFO GRT-0001] global routing\n")


def test_a_log_cut_off_during_the_iterations_fails():
    text = log_text("t_clean.log")
    cut = text[:text.index("[INFO DRT-0195] Start 2nd optimization iteration.")]
    with pytest.raises(RouterLogError, match="does not complete"):
        parse(cut)


def test_a_log_cut_off_during_the_pin_access_fails():
    text = log_text("t_clean.log")
    cut = text[:text.index("#stdCellPinCnt")]
    with pytest.raises(RouterLogError, match="pin access does not complete"):
        parse(cut)


def test_a_garbled_count_of_violations_fails_with_its_line():
    text = log_text("t_clean.log").replace("Number of violations = 2.", "Number of violations = two.")
    with pytest.raises(RouterLogError, match=r":\d+: cannot read .*Number of violations = two"):
        parse(text, "route.log")


def test_a_garbled_pin_access_counter_fails():
    text = log_text("t_clean.log").replace("#stdCellPinNoAp        = 0", "#stdCellPinNoAp        = none")
    with pytest.raises(RouterLogError, match="cannot read '#stdCellPinNoAp"):
        parse(text)


def test_a_pin_access_summary_without_the_no_access_counter_fails():
    text = log_text("t_clean.log").replace("#stdCellPinNoAp        = 0\n", "")
    with pytest.raises(RouterLogError, match="lacks #stdCellPinNoAp"):
        parse(text)


def test_an_iteration_without_its_count_of_violations_fails():
    text = log_text("t_clean.log").replace("[INFO DRT-0199]   Number of violations = 2.\n", "", 1)
    with pytest.raises(RouterLogError, match="iteration 2 where|no count"):
        parse(text)


def test_a_garbled_stop_at_a_pin_fails():
    text = log_text("no_access_point.log").replace("No access point for _158_/A (sarto_t__inv_4).",
                                                   "No access point for")
    with pytest.raises(RouterLogError, match="cannot read"):
        parse(text)


def test_a_log_without_wire_by_layer_fails():
    text = re.sub(r"Total wire length on LAYER .*\n", "", log_text("t_clean.log"))
    with pytest.raises(RouterLogError, match="no wire length"):
        parse(text)


def test_a_garbled_cpu_time_fails():
    text = log_text("t_clean.log")
    end = text.index("[INFO DRT-0198]")
    tail = re.sub(r"cpu time = \d+:\d\d:\d\d", "cpu time = soon", text[end:], count=1)
    with pytest.raises(RouterLogError, match="cannot read '\\[INFO DRT-0267\\] cpu time = soon"):
        parse(text[:end] + tail)
