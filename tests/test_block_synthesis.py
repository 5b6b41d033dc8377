import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from sarto import ROOT

BLOCK = ROOT / "block"
LIBRARY = ROOT / "lib" / "sarto_t"
LIBERTY = LIBRARY / "lib" / "sarto_t__tt_025C_1v80.lib"
CELLS = {"CELL_XOR2": "sarto_t__xor2_4", "CELL_XNOR2": "sarto_t__xnor2_4",
         "CELL_INV": "sarto_t__inv_4", "CELL_TIE": "sarto_t__tie"}
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_CELLS = {"CELL_XOR2": "sky130_fd_sc_hd__xor2_4", "CELL_XNOR2": "sky130_fd_sc_hd__xnor2_4",
             "CELL_INV": "sky130_fd_sc_hd__inv_4", "CELL_TIE": "sky130_fd_sc_hd__conb_1"}


def yosys(script, log, **settings):
    assert shutil.which("yosys"), "yosys is not on PATH"
    environment = dict(os.environ, TMPDIR="/tmp", **settings)
    return subprocess.run(["yosys", "-q", "-l", str(log), "-c", str(BLOCK / script)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def synthesise(tmp_path, rtl=None, liberty=LIBERTY, cells=CELLS):
    netlist = tmp_path / "synth.v"
    result = yosys("synth.tcl", tmp_path / "synth.log", BLOCK_TOP="syndrome",
                   BLOCK_RTL=str(rtl or BLOCK / "syndrome" / "syndrome.v"),
                   BLOCK_INCLUDE=str(BLOCK / "syndrome"), LIBERTY=str(liberty),
                   BLOCK_NETLIST=str(netlist), **cells)
    return result, netlist


def prove(tmp_path, netlist, models=None):
    models = models if models is not None else sorted((LIBRARY / "verilog").glob("*.v"))
    return yosys("equiv.tcl", tmp_path / "proof.log", BLOCK_TOP="syndrome", BLOCK_NETLIST=str(netlist),
                 CELL_MODELS=" ".join(str(model) for model in models), MODEL_TOP="syndrome_model",
                 BLOCK_MODEL=str(BLOCK / "syndrome" / "syndrome_model.v"),
                 BLOCK_INCLUDE=str(BLOCK / "syndrome"))


def instances(netlist):
    return Counter(re.findall(r"^\s*(\w+) _\d+_ \(", netlist.read_text(), flags=re.MULTILINE))


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synthesis")
    result, netlist = synthesise(folder)
    assert result.returncode == 0, result.stderr
    return netlist


# MAPPING

def test_the_block_maps_onto_the_four_row_cells_of_t_and_nothing_else(mapped):
    cells = instances(mapped)

    assert set(cells) == set(CELLS.values())
    assert cells["sarto_t__inv_4"] == 8
    assert cells["sarto_t__tie"] == 4
    assert cells["sarto_t__xor2_4"] > 0 and cells["sarto_t__xnor2_4"] > 0


def test_each_inverted_output_is_driven_by_an_inverter_from_its_syndrome_bit(mapped):
    text = mapped.read_text()
    for bit in range(8):
        assert re.search(rf"sarto_t__inv_4 _\d+_ \(\s*\.A\(syndrome\[{bit}\]\),\s*\.Y\(syndrome_n\[{bit}\]\)",
                         text), f"syndrome_n[{bit}]"


def test_logic_that_needs_a_cell_the_library_lacks_stops_the_synthesis(tmp_path):
    rtl = tmp_path / "syndrome.v"
    rtl.write_text("module syndrome (input wire a, input wire b, output wire y);\n"
                   "    assign y = a & b;\nendmodule\n")

    result, _ = synthesise(tmp_path, rtl)

    assert result.returncode != 0
    assert "Assertion failed" in result.stderr + (tmp_path / "synth.log").read_text()


def test_synthesis_stops_when_a_setting_is_missing(tmp_path):
    result = yosys("synth.tcl", tmp_path / "synth.log", BLOCK_TOP="syndrome")
    assert result.returncode != 0


# PROOF

def test_the_mapped_netlist_is_proved_equal_to_the_model(tmp_path, mapped):
    result = prove(tmp_path, mapped)

    assert result.returncode == 0, result.stderr
    assert "SAT proof finished - no model found: SUCCESS!" in (tmp_path / "proof.log").read_text()


def test_one_xor_swapped_for_an_xnor_fails_the_proof(tmp_path, mapped):
    broken = tmp_path / "synth.v"
    broken.write_text(mapped.read_text().replace("sarto_t__xor2_4 ", "sarto_t__xnor2_4 ", 1)
                      .replace(".X(", ".Y(", 1))

    result = prove(tmp_path, broken)

    assert result.returncode != 0
    assert "SUCCESS!" not in (tmp_path / "proof.log").read_text()


def test_two_outputs_swapped_fail_the_proof(tmp_path, mapped):
    text = mapped.read_text()
    broken = tmp_path / "synth.v"
    broken.write_text(text.replace(".Y(syndrome_n[6])", ".Y(swap)").replace(".Y(syndrome_n[5])", ".Y(syndrome_n[6])")
                      .replace(".Y(swap)", ".Y(syndrome_n[5])"))

    result = prove(tmp_path, broken)

    assert result.returncode != 0


def test_a_missing_cell_model_fails_the_proof(tmp_path, mapped):
    models = [model for model in sorted((LIBRARY / "verilog").glob("*.v")) if "xnor2_4" not in model.name]

    result = prove(tmp_path, mapped, models)

    assert result.returncode != 0


# THE KIT'S CELLS

@pytest.fixture(scope="module")
def kit_liberty():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY


@pytest.fixture(scope="module")
def kit_mapped(tmp_path_factory, kit_liberty):
    folder = tmp_path_factory.mktemp("kit_synthesis")
    result, netlist = synthesise(folder, liberty=kit_liberty, cells=KIT_CELLS)
    assert result.returncode == 0, result.stderr
    return netlist


def test_the_kit_block_maps_onto_the_four_kit_cells_and_is_proved_on_their_liberty_functions(
        tmp_path, kit_mapped, kit_liberty):
    cells = instances(kit_mapped)
    assert set(cells) == set(KIT_CELLS.values())
    assert cells["sky130_fd_sc_hd__inv_4"] == 8
    assert cells["sky130_fd_sc_hd__conb_1"] == 4

    result = prove(tmp_path, kit_mapped, [kit_liberty])

    assert result.returncode == 0, result.stderr
    assert "SAT proof finished - no model found: SUCCESS!" in (tmp_path / "proof.log").read_text()


def test_one_kit_xor_swapped_for_an_xnor_fails_the_proof(tmp_path, kit_mapped, kit_liberty):
    broken = tmp_path / "synth.v"
    broken.write_text(kit_mapped.read_text().replace("sky130_fd_sc_hd__xor2_4 ", "sky130_fd_sc_hd__xnor2_4 ", 1)
                      .replace(".X(", ".Y(", 1))

    result = prove(tmp_path, broken, [kit_liberty])

    assert result.returncode != 0
    assert "SAT proof finished - model found: FAIL!" in (tmp_path / "proof.log").read_text()


def test_a_kit_cell_without_a_function_fails_the_proof(tmp_path, kit_mapped, kit_liberty):
    text = kit_liberty.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__xor2_4")')
    function = text.index('function : "(A&!B) | (!A&B)";', start)
    liberty = tmp_path / "kit.lib"
    liberty.write_text(text[:function] + text[function:].replace('function : "(A&!B) | (!A&B)";', "", 1))

    result = prove(tmp_path, kit_mapped, [liberty])

    assert result.returncode != 0
    assert "sky130_fd_sc_hd__xor2_4' referenced in module" in result.stderr


def test_the_kit_netlist_with_our_cell_models_fails_the_proof(tmp_path, kit_mapped):
    result = prove(tmp_path, kit_mapped)

    assert result.returncode != 0
