import pytest

from sarto import ROOT
from sarto.characterisation.liberty import LibertyError, read
from sarto.views.specify import POINT, condition, lines

TOP = read((ROOT / "tests" / "cases" / "characterise" / "specify.lib").read_text())


# PATHS

def test_entry_is_taken_at_the_fourth_slew_and_load():
    assert POINT == (3, 3)


def test_xor2_gives_one_conditional_path_of_each_sense():
    assert lines(TOP, "sarto_case__xor2_4") == ["    specify",
                                                "        if (~B) (A +=> X) = (0.440, 1.440);",
                                                "        if (B) (A -=> X) = (2.440, 3.440);",
                                                "    endspecify"]


def test_entry_is_not_the_last_of_a_larger_table():
    assert lines(TOP, "sarto_case__inv_4")[1] == "        (A -=> Y) = (0.440, 1.440);"


def test_condition_of_several_terms_is_bracketed_per_term():
    assert lines(TOP, "sarto_case__xor3_4")[1] == "        if ((~B & ~C) | (B & C)) (A +=> X) = (0.440, 1.440);"


@pytest.mark.parametrize("when, written", [("!B", "~B"), ("A&!B", "A & ~B"), ("!A&B | A&!B", "(~A & B) | (A & ~B)")])
def test_condition_is_written_in_verilog_operators(when, written):
    assert condition(when) == written


def test_cell_without_timing_groups_has_no_specify_block():
    assert lines(TOP, "sarto_case__tie") == []


def test_entry_of_another_point_is_taken_when_asked():
    assert lines(TOP, "sarto_case__xor2_4", point=(0, 1))[1] == "        if (~B) (A +=> X) = (0.120, 1.120);"


# FAILURES

def test_timing_group_without_a_related_pin_fails():
    with pytest.raises(LibertyError, match="sarto_case__no_related: a timing group of X has no related pin"):
        lines(TOP, "sarto_case__no_related")


def test_timing_group_that_is_not_unate_fails():
    with pytest.raises(LibertyError, match="sarto_case__non_unate: .*no unate sense"):
        lines(TOP, "sarto_case__non_unate")


@pytest.mark.parametrize("cell", ["sarto_case__three_slews", "sarto_case__three_loads"])
def test_table_one_short_of_the_point_fails(cell):
    with pytest.raises(LibertyError, match=r"table cell_rise has no entry \(3, 3\)"):
        lines(TOP, cell)


def test_missing_cell_fails_with_its_name():
    with pytest.raises(LibertyError, match=r'0 groups cell \("sarto_case__nand2_1"\)'):
        lines(TOP, "sarto_case__nand2_1")
