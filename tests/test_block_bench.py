import pytest

from sarto import BuildError, ROOT
from sarto.block.bench import main, measure
from sarto.block.placement import PlacementError, netlist_cell, placed_masters

CASES = ROOT / "tests" / "cases" / "block"
LOGS = ROOT / "tests" / "cases" / "router_logs"


def test_the_placed_cells_are_counted_by_master_across_wrapped_statements():
    assert placed_masters(CASES / "placed.def") == {"sarto_t__tap": 1, "sarto_t__xor2_4": 2,
                                                    "sarto_t__xnor2_4": 1}


def test_a_component_count_other_than_the_declared_one_fails(tmp_path):
    broken = tmp_path / "placed.def"
    broken.write_text((CASES / "placed.def").read_text().replace("COMPONENTS 4 ;", "COMPONENTS 5 ;"))
    with pytest.raises(PlacementError, match="4 components where the section declares 5"):
        placed_masters(broken)


def test_a_garbled_component_fails_with_its_line(tmp_path):
    broken = tmp_path / "placed.def"
    broken.write_text((CASES / "placed.def").read_text().replace("- _100_ sarto_t__xor2_4", "_100_"))
    with pytest.raises(PlacementError, match=r"placed\.def:9: cannot read"):
        placed_masters(broken)


def test_a_def_without_the_end_of_its_components_fails(tmp_path):
    broken = tmp_path / "placed.def"
    broken.write_text((CASES / "placed.def").read_text().replace("END COMPONENTS\n", ""))
    with pytest.raises(PlacementError, match="no end"):
        placed_masters(broken)


def test_a_missing_def_fails(tmp_path):
    with pytest.raises(PlacementError, match="DEF not found"):
        placed_masters(tmp_path / "placed.def")


def test_the_netlist_names_its_cell():
    assert netlist_cell(CASES / "sarto_t__xor2_4.spice") == "sarto_t__xor2_4"


def test_a_netlist_without_a_subcircuit_fails(tmp_path):
    broken = tmp_path / "cell.spice"
    broken.write_text("* nothing here\n")
    with pytest.raises(PlacementError, match="no .subckt"):
        netlist_cell(broken)


def test_the_bench_reads_the_log_of_a_block_that_places_the_cell():
    figures = measure(LOGS / "t_clean.log", CASES / "placed.def", CASES / "sarto_t__xor2_4.spice")
    assert (figures.pin_access_failures, figures.drvs) == (0, 0)


def test_the_bench_fails_for_a_cell_the_block_does_not_place():
    with pytest.raises(BuildError, match="places no sarto_t__inv_4"):
        measure(LOGS / "t_clean.log", CASES / "placed.def", CASES / "sarto_t__inv_4.spice")


def test_the_bench_prints_both_figures(capsys):
    assert main(["--log", str(LOGS / "t_clean.log"), "--placed", str(CASES / "placed.def"),
                 "--netlist", str(CASES / "sarto_t__xor2_4.spice")]) == 0
    assert capsys.readouterr().out.splitlines() == ["pin_access_failures = 0", "drvs = 0"]


def test_a_stopped_router_prints_its_pin_count_and_no_violation_figure(capsys):
    assert main(["--log", str(LOGS / "no_access_point.log"), "--placed", str(CASES / "placed.def"),
                 "--netlist", str(CASES / "sarto_t__xor2_4.spice")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "pin_access_failures = 2"
    assert not any(line.startswith("drvs =") for line in printed)


def test_a_garbled_log_ends_the_bench_non_zero(tmp_path, capsys):
    log = tmp_path / "route.log"
    log.write_text((LOGS / "t_clean.log").read_text().replace("Number of violations = 0.", "Number of violations = ."))
    assert main(["--log", str(log), "--placed", str(CASES / "placed.def"),
                 "--netlist", str(CASES / "sarto_t__xor2_4.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err
