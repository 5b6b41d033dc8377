import itertools
import shutil
import tomllib

import pytest

from sarto import ROOT, ngspice
from sarto.ngspice import SimulationError
from sarto.sizing import decks, effort, report as sizing_report, sizer, sizes
from sarto.sizing.sizer import SizerError


def committed(template, cell):
    """The committed point of cell in template's record, in seconds, joules and farads."""
    study = sizer.read_record(template)
    index, _ = study["chosen"][cell]
    return study["results"][cell][index]


def raw_record(template="s"):
    return tomllib.loads((ROOT / "sizes" / template / "sizing.toml").read_text())


def write_raw(tmp_path, record, template="s"):
    folder = tmp_path / "sizes" / template
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizing.toml").write_text(sizer.toml_text(record))


def point(delay, gate_width=1000):
    return {"delay": delay, "gate_width": gate_width}


# CHOICE OF THE COMMITTED POINT

def test_least_delay_is_the_later_point_when_it_is_quicker():
    assert sizer.least_delay([point(120e-12), point(110e-12)]) == 1


def test_least_delay_is_the_earlier_point_when_it_is_quicker():
    assert sizer.least_delay([point(110e-12), point(120e-12)]) == 0


def test_least_delay_of_no_points_fails():
    with pytest.raises(SizerError, match="no sweep points"):
        sizer.least_delay([])


def test_bound_is_the_point_where_sensitivity_rises_to_minus_two_percent():
    # S = (D1 - D0) / (C1 - C0) * C1 / D1 = -0.01 / 0.5 * 2 / 0.99 = -0.0202, then -0.0098
    points = [point(1.0, 1000), point(0.99, 2000), point(0.985, 3000)]
    assert sizer.choose_bound(points) == (2, True)


def test_sweep_that_never_saturates_commits_its_widest_point():
    points = [point(1.0, 1000), point(0.8, 2000), point(0.7, 3000)]
    assert sizer.choose_bound(points) == (2, False)


def test_bound_is_the_first_of_two_points_that_reach_minus_two_percent():
    # S = -0.01 / 0.5 * 2 / 0.99 = -0.0202, then -0.005 / (1/3) * 3 / 0.985 = -0.0152, then -0.0113
    points = [point(1.0, 1000), point(0.99, 2000), point(0.985, 3000), point(0.981, 4000)]
    assert sizer.choose_bound(points) == (2, True)


def test_bound_that_is_reached_at_the_widest_point_is_labelled_crossed():
    # the same index as a sweep that never saturates, but another label:
    # S = -0.2 / 0.5 * 2 / 0.8 = -1.0, then -0.001 / (1/3) * 3 / 0.799 = -0.0113
    points = [point(1.0, 1000), point(0.8, 2000), point(0.799, 3000)]
    assert sizer.choose_bound(points) == (2, True)


def test_bound_just_short_of_minus_two_percent_is_not_crossed_and_just_past_it_is():
    # S = (D1 - 1) / 1000 * 2000 / D1: -0.0201 at D1 = 2 / 2.0201, -0.0199 at D1 = 2 / 2.0199
    assert sizer.choose_bound([point(1.0, 1000), point(2 / 2.0201, 2000)]) == (1, False)
    assert sizer.choose_bound([point(1.0, 1000), point(2 / 2.0199, 2000)]) == (1, True)


def test_bound_of_a_sweep_whose_delay_rises_again_is_the_first_rise():
    # a rise is a positive sensitivity, which is past -2 %
    points = [point(1.0, 1000), point(0.9, 2000), point(0.95, 3000), point(0.8, 4000)]
    assert sizer.choose_bound(points) == (2, True)


# CHECK OF COMMITTED POINTS

def test_delay_just_inside_the_tolerance_holds():
    assert not sizer.moved(100.0, 101.99)
    assert not sizer.moved(100.0, 98.01)


def test_delay_just_past_the_tolerance_has_moved_either_way():
    assert sizer.moved(100.0, 102.01)
    assert sizer.moved(100.0, 97.99)


def test_figures_just_inside_the_tolerance_hold_either_way():
    base = {"delay": 100.0, "input_capacitance": 10.0, "energy": 200.0}
    for figure in sizer.CHECKED_FIGURES:
        for factor in (1.0199, 0.9801):
            assert sizer.moved_figures(base, dict(base, **{figure: base[figure] * factor})) == [], (figure, factor)


@pytest.mark.parametrize("figure", ["input_capacitance", "energy"])
@pytest.mark.parametrize("factor", [1.0201, 0.9799])
def test_capacitance_or_energy_just_past_the_tolerance_has_moved(figure, factor):
    base = {"delay": 100.0, "input_capacitance": 10.0, "energy": 200.0}
    assert sizer.moved_figures(base, dict(base, **{figure: base[figure] * factor})) == [figure]


def copy_inputs(tmp_path, template="s"):
    """The inputs of a sweep under tmp_path, with a record of their digests."""
    for name in sizer.input_files(template):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    record = raw_record(template)
    record["inputs"] = sizer.input_digests(template)
    return record


@pytest.fixture
def copied(tmp_path, monkeypatch):
    """A copy of the sweep's inputs with a record of their digests, where the sizer looks."""
    monkeypatch.setattr(sizer, "ROOT", tmp_path)
    write_raw(tmp_path, copy_inputs(tmp_path))
    return tmp_path


def add_line(path):
    with path.open("a") as stream:
        stream.write("\n# one line more\n")


def test_check_of_a_record_from_other_inputs_names_them(copied):
    add_line(copied / "tech" / "templates" / "s.toml")
    add_line(copied / "sarto" / "sizing" / "decks.py")
    with pytest.raises(SizerError, match=r"^sizes/s/sizing.toml was made from other inputs "
                                         r"\(sarto/sizing/decks.py, tech/templates/s.toml changed\); run make sizing$"):
        sizer.check("s", 1)


def test_check_of_a_missing_input_names_it_missing_and_not_changed(copied):
    (copied / "tech" / "templates" / "s.toml").unlink()
    with pytest.raises(SizerError, match=r"^sizes/s/sizing.toml: input tech/templates/s.toml is missing$"):
        sizer.check("s", 1)
    (copied / "cells" / "xor2_4.stick").unlink()
    with pytest.raises(SizerError, match=r"^sizes/s/sizing.toml: inputs cells/xor2_4.stick, "
                                         r"tech/templates/s.toml are missing$"):
        sizer.check("s", 1)


def test_check_of_a_missing_and_a_changed_input_names_both_kinds(copied):
    add_line(copied / "tech" / "templates" / "s.toml")
    (copied / "sarto" / "sizing" / "decks.py").unlink()
    with pytest.raises(SizerError, match=r"^sizes/s/sizing.toml: input sarto/sizing/decks.py is missing, and "
                                         r"tech/templates/s.toml changed since the record was made$"):
        sizer.check("s", 1)


def test_check_command_of_a_missing_stick_fails_naming_it(copied, capsys):
    (copied / "cells" / "xnor2_4.stick").unlink()
    assert sizer.main(["check", "--template", "s", "--jobs", "1"]) == 1
    assert capsys.readouterr().err == "sarto.sizing.sizer: sizes/s/sizing.toml: input cells/xnor2_4.stick is missing\n"


def test_sweep_with_a_missing_input_fails_before_it_builds(tmp_path, monkeypatch):
    monkeypatch.setattr(sizer, "ROOT", tmp_path)
    copy_inputs(tmp_path)
    (tmp_path / "cells" / "paths.toml").unlink()
    with pytest.raises(SizerError, match=r"^input cells/paths.toml is missing$"):
        sizer.sweep("s", 1, "make sizing")
    assert not (tmp_path / "build").exists()


def test_record_holds_a_digest_of_every_input():
    sources = ["layout/shapes", "layout/compactor", "layout/draw", "layout/mag", "layout/magic", "sizing/decks",
               "sizing/effort", "ngspice", "sizing/sizer", "sizing/sizes", "layout/stick", "layout/template",
               "layout/rules", "build", "library", "units"]
    for template in ("s", "t"):
        inputs = ["cells/inv_4.stick", "cells/xor2_4.stick", "cells/xnor2_4.stick", "cells/tap.stick",
                  "cells/aids/inverter.stick", f"tech/templates/{template}.toml", "tech/sky130_rules.toml",
                  "cells/paths.toml", "cells/cells.toml"] + [f"sarto/{source}.py" for source in sources]
        assert sorted(sizer.input_files(template)) == sorted(inputs)
        assert sorted(raw_record(template)["inputs"]) == sorted(inputs)


# RECORD

@pytest.mark.parametrize("template", ["s", "t"])
def test_committed_record_is_the_writers_text_of_its_own_table(template):
    text = sizer.record_path(template).read_text()
    header = [line[2:] for line in itertools.takewhile(lambda line: line.startswith("# "), text.splitlines())]
    assert sizer.toml_text(tomllib.loads(text), header) == text


@pytest.mark.parametrize("template", ["s", "t"])
def test_committed_report_is_the_one_its_record_gives(template):
    assert sizer.report_path(template).read_text() == sizer.render_report(template)


def test_record_without_a_cell_fails(tmp_path, monkeypatch):
    record = raw_record()
    del record["xnor2_4"]
    write_raw(tmp_path, record)
    monkeypatch.setattr(sizer, "ROOT", tmp_path)
    with pytest.raises(SizerError, match=r"sizes/s/sizing.toml: no \[xnor2_4\]"):
        sizer.read_record("s")


def test_garbled_record_fails(tmp_path, monkeypatch):
    folder = tmp_path / "sizes" / "s"
    folder.mkdir(parents=True)
    (folder / "sizing.toml").write_text("[calibration]\ntau = = 27\n")
    monkeypatch.setattr(sizer, "ROOT", tmp_path)
    with pytest.raises(SizerError, match="sizes/s/sizing.toml: not valid TOML"):
        sizer.read_record("s")


def test_record_that_is_not_text_fails(tmp_path, monkeypatch):
    folder = tmp_path / "sizes" / "s"
    folder.mkdir(parents=True)
    (folder / "sizing.toml").write_bytes(b"template = \"s\"\n\xff\xfe\n")
    monkeypatch.setattr(sizer, "ROOT", tmp_path)
    with pytest.raises(SizerError, match="sizes/s/sizing.toml: not valid TOML"):
        sizer.read_record("s")


def test_record_that_cannot_be_read_fails(tmp_path, monkeypatch):
    (tmp_path / "sizes" / "s" / "sizing.toml").mkdir(parents=True)
    monkeypatch.setattr(sizer, "ROOT", tmp_path)
    with pytest.raises(SizerError, match="^sizes/s/sizing.toml: cannot be read"):
        sizer.read_record("s")


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sizer, "ROOT", tmp_path)
    with pytest.raises(SizerError, match="^sizes/s/sizing.toml: not found$"):
        sizer.read_record("s")


@pytest.mark.parametrize("text, message", [
    (None, "sizes/s/sizing.toml: not found"),
    ("[calibration]\ntau = = 27\n", "sizes/s/sizing.toml: not valid TOML"),
])
def test_check_command_of_a_missing_or_garbled_record_fails_naming_it(tmp_path, monkeypatch, capsys,
                                                                      text, message):
    monkeypatch.setattr(sizer, "ROOT", tmp_path)
    copy_inputs(tmp_path)
    if text is not None:
        (tmp_path / "sizes" / "s").mkdir(parents=True)
        (tmp_path / "sizes" / "s" / "sizing.toml").write_text(text)
    assert sizer.main(["check", "--template", "s", "--jobs", "1"]) == 1
    assert capsys.readouterr().err.startswith(f"sarto.sizing.sizer: {message}")


def test_record_with_a_negative_delay_fails(tmp_path, monkeypatch):
    record = raw_record()
    index = record["xor2_4"]["point"]
    record["xor2_4"]["points"][index]["delay"] *= -1
    write_raw(tmp_path, record)
    monkeypatch.setattr(sizer, "ROOT", tmp_path)
    with pytest.raises(SizerError, match=rf"sizes/s/sizing.toml: \[xor2_4\] point {index} delay = -"):
        sizer.read_record("s")


@pytest.mark.parametrize("place, key, message", [
    (("calibration",), "fo4_chain", r"\[calibration\] has no fo4_chain"),
    (("aids",), "drc", r"\[aids\] has no drc"),
    (("signoff",), "delay", r"\[signoff\] has no delay"),
    (("xor2_4", "points", 0), "energy", r"\[xor2_4\] point 0 has no energy"),
    (("inv_4", "points", 1), "widths", r"\[inv_4\] point 1 has no widths"),
    (("xnor2_4",), "bound", r"\[xnor2_4\] has no bound"),
    ((), "inputs", r"no \[inputs\]"),
])
def test_incomplete_record_fails_with_the_place(tmp_path, monkeypatch, place, key, message):
    record = raw_record()
    table = record
    for step in place:
        table = table[step]
    del table[key]
    write_raw(tmp_path, record)
    monkeypatch.setattr(sizer, "ROOT", tmp_path)
    with pytest.raises(SizerError, match="sizes/s/sizing.toml: " + message):
        sizer.read_record("s")


def test_record_with_an_unknown_bound_or_a_point_past_the_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sizer, "ROOT", tmp_path)
    record = raw_record()
    record["xor2_4"]["bound"] = "crossed twice"
    write_raw(tmp_path, record)
    with pytest.raises(SizerError, match=r"\[xor2_4\] bound = 'crossed twice' is not one of crossed, "
                                         r"never crossed, one stage"):
        sizer.read_record("s")
    record = raw_record()
    record["inv_4"]["point"] = len(record["inv_4"]["points"])
    write_raw(tmp_path, record)
    with pytest.raises(SizerError, match=r"\[inv_4\] point = \d+ is past its \d+ sweep points"):
        sizer.read_record("s")


# SIZES FILES

def test_written_sizes_file_reads_back_with_the_stick_fingers(tmp_path, monkeypatch):
    devices = sizer.cell_devices("s", "xnor2_4")
    widths = {name: 505 if devices.kind[name] == "nfet" else 760 for name in devices.kind}
    monkeypatch.setattr(sizes, "ROOT", tmp_path)
    (tmp_path / "sizes" / "s").mkdir(parents=True)
    sizer.write_sizes("s", "xnor2_4", devices, widths, "make sizing")
    read = sizes.load_nm("s", "xnor2_4")
    assert read["MNOUT"] == (505, 4)
    assert read["MPMID"] == (760, 1)
    assert (tmp_path / "sizes" / "s" / "xnor2_4.toml").read_text().startswith("# Generated by make sizing")


@pytest.mark.parametrize("template", ["s", "t"])
def test_committed_sizes_are_generated_by_the_sizer_on_their_own_template(template):
    # the Levenberg-Marquardt study writes every sizes file last, at the fit's or the sweep's widths
    for cell in sizer.SIZED_CELLS:
        first = sizes.path(template, cell).read_text().splitlines()[0]
        assert first == f"# Generated by make sizing (python -m sarto.sizing.levenberg_record run --template {template}).", \
            cell


def test_unit_inverter_is_the_kits_inv_1_held_to_the_s_bands():
    devices = sizer.cell_devices("s", "inv_4")
    assert devices.unit == {"nfet": 650, "pfet": 975}
    assert devices.most == {"nfet": 650, "pfet": 975}


def test_unit_inverter_is_the_kits_inv_1_whole_on_t():
    devices = sizer.cell_devices("t", "inv_4")
    assert devices.unit == {"nfet": 650, "pfet": 1000}
    assert devices.most == {"nfet": 1360, "pfet": 1995}


# NGSPICE FAILURES

def test_measure_that_ngspice_cannot_make_fails_with_the_deck_name(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider that never crosses its target\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\n"
                    "r2 b 0 1k\n.control\ntran 10p 2n\n"
                    "meas tran late trig v(a) val=0.5 rise=1 targ v(b) val=0.9 rise=1\n"
                    "quit\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="divider.sp: no value for late"):
        ngspice.run(deck, ["late"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        ngspice.run(tmp_path / "any.sp", ["x"])


# HAND CHECKS OF THE COMMITTED FIGURES

def test_inv_4_energy_per_cycle_is_near_its_load_charged_to_the_rail():
    # load: 16 unit inverters, which is four times inv_4's own input (four units), in fF
    load = 4 * committed("s", "inv_4")["input_capacitance"] * 1e15
    # one cycle charges the load from the rail once: C V^2, in fJ
    hand = load * decks.VDD ** 2
    energy = committed("s", "inv_4")["energy"] * 1e15
    # the cell's own drain capacitance and crowbar current add to it, and never halve it
    assert hand < energy < 1.5 * hand


def test_inv_4_input_capacitance_is_near_its_gate_area_times_oxide_capacitance():
    # gate area: four fingers of 0.65 um N and 0.975 um P, at L = 0.15 um, in um2
    area = 4 * (0.65 + 0.975) * 0.15
    # oxide: 4.1 nm of SiO2, 3.9 x 8.854e-3 fF/um / 4.1e-3 um, in fF/um2
    oxide = 3.9 * 8.854e-3 / 4.1e-3
    hand = area * oxide
    # overlap and Miller charge add to the channel, never double it
    assert hand < committed("s", "inv_4")["input_capacitance"] * 1e15 < 1.5 * hand


# REPORT

def study_of(paths, devices, n_width):
    """A study with one point a cell at n_width nm of input N finger, figures made up."""
    results, chosen = {}, {}
    for cell in sizer.SIZED_CELLS:
        path = paths[cell]
        if any(stage.size == "input" for stage in path.stages):
            widths, asked = effort.size(path, devices[cell], n_width=n_width)
        else:
            widths, asked = effort.size(path, devices[cell], p_width=975)
        full = sizer.full_widths(devices[cell], widths)
        results[cell] = [{"widths": full, "asked": asked, "gate_width": 1000, "rise": 3e-10,
                          "fall": 2e-10, "delay": 3e-10, "energy": 2e-13, "input_capacitance": 4e-15,
                          "drc": 0}]
        chosen[cell] = (0, None if cell == "inv_4" else False)
    fanouts = [{"fanout": h, "rise": 3e-11 * h, "fall": 2e-11 * h, "mean": 2.5e-11 * h} for h in range(1, 9)]
    return {"template": "s", "command": "make sizing", "date": "today",
            "versions": {"ngspice": "ngspice-45", "magic": "8.3"},
            "inputs": {name: "0" * 64 for name in sizer.input_files("s")},
            "calibration": {"tau": 2.5e-11, "p_inv": 0.8, "fo4_fitted": 1.2e-10, "fo4_chain": 1.25e-10,
                            "fanouts": fanouts},
            "aid_drc": {"calibration_inverter": 0, "unit_inverter": 0}, "aid_least": 420,
            "compared_cell": "xor2_4", "unit": {"nfet": 650, "pfet": 975}, "most": {"nfet": 650, "pfet": 975},
            "results": results, "chosen": chosen,
            "signoff_point": {"rise": 3.1e-10, "fall": 2.1e-10, "delay": 3.1e-10}}


def test_report_lists_a_cell_whose_drawn_stage_effort_is_outside_the_range():
    paths = effort.load_paths()
    devices = {cell: sizer.cell_devices("s", cell) for cell in sizer.SIZED_CELLS}
    # xnor2_4 at the widest core: F = 1.5 x 1.5 x 26000 / 1625 = 36 over four stages, 2.45 each
    text = sizing_report.write(study_of(paths, devices, 650), paths, devices)
    assert "Every cell's drawn stage effort lies within 2.4 to 6." in text

    # inv_4 declared as two inverters in a row: F = 26000 / 6500 = 4 over two stages, 2.0 each
    two_stages = dict(paths)
    inverter = paths["inv_4"].stages[0]
    first = effort.Stage("INV", 1.0, 1.0, "A", ("MN", "MP"), "input")
    two_stages["inv_4"] = effort.CriticalPath("inv_4", 4, (first, inverter))
    text = sizing_report.write(study_of(two_stages, devices, 650), two_stages, devices)
    assert "Cells whose drawn stage effort lies outside 2.4 to 6: inv_4." in text


def test_report_names_the_band_when_the_sweep_never_saturates():
    paths = effort.load_paths()
    devices = {cell: sizer.cell_devices("s", cell) for cell in sizer.SIZED_CELLS}
    text = sizing_report.write(study_of(paths, devices, 650), paths, devices)
    assert "the band, and not the delay, bounds the widths" in text
    assert "The rise is the worse edge at every point" in text


# KIT FILES

def test_model_library_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        ngspice.model_library()


def test_model_library_under_a_kit_without_it_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="sky130.lib.spice: model library not found"):
        ngspice.model_library()


# SIDE BY SIDE

def test_committed_side_by_side_report_is_the_one_the_records_give():
    text = sizer.compare(["s", "t"], "make sizing (python -m sarto.sizing.sizer compare --template s t)")
    assert sizer.comparison_path(["s", "t"]).read_text() == text


def test_side_by_side_report_names_each_record_with_the_date_of_its_sweep(tmp_path, monkeypatch):
    dates = {"s": "2027-01-04 08:15 UTC", "t": "2027-01-05 17:40 UTC"}
    for template, date in dates.items():
        record = raw_record(template)
        record["date"] = date
        write_raw(tmp_path, record, template)
    monkeypatch.setattr(sizer, "ROOT", tmp_path)
    text = sizer.compare(["s", "t"], "make sizing")
    for template, date in dates.items():
        versions = raw_record(template)["versions"]
        assert (f"- ``sizes/{template}/sizing.toml``, swept on {date} with {versions['ngspice']} "
                f"and Magic {versions['magic']}\n") in text


def test_side_by_side_report_names_the_sizers_extraction_and_each_templates_comparison_with_sign_off():
    text = sizer.compare(["s", "t"], "make sizing")
    opening = text[:text.index("Calibration\n")]
    assert "on the sizer's extraction (Magic, C only)" in opening
    assert ("(Sizing on template S and Sizing on template T, section Sizing extraction against sign-off "
            "extraction)") in opening


def test_side_by_side_area_is_the_sum_of_every_finger():
    text = sizer.compare(["s", "t"], "make sizing")
    s_widths = sizes.load_nm("s", "inv_4")
    t_widths = sizes.load_nm("t", "inv_4")
    # four N and four P fingers each
    s_area = 4 * s_widths["MN"][0] + 4 * s_widths["MP"][0]
    t_area = 4 * t_widths["MN"][0] + 4 * t_widths["MP"][0]
    block = text[text.index("inv_4\n~~~~~"):text.index("xor2_4\n~~~~~~")]
    assert f"   * - area, sum of widths (um)\n     - {s_area / 1000:.2f}\n     - {t_area / 1000:.2f}\n" in block


def test_side_by_side_of_a_template_without_a_record_fails():
    with pytest.raises(sizer.SizerError, match="sizes/missing/sizing.toml: not found"):
        sizer.compare(["s", "missing"], "make sizing")


def test_report_gives_the_simulation_against_the_prediction_with_its_sign():
    paths = effort.load_paths()
    devices = {cell: sizer.cell_devices("s", cell) for cell in sizer.SIZED_CELLS}
    study = study_of(paths, devices, 650)
    point = study["results"]["xor2_4"][0]
    predicted = effort.predicted_delay(paths["xor2_4"], devices["xor2_4"], point["widths"], 2.5e-11, 0.8)
    text = sizing_report.write(study, paths, devices)
    # 300 ps simulated; the prediction at tau 25 ps is longer, so the simulation is under it
    assert predicted > point["delay"]
    assert f"({(point['delay'] / predicted - 1) * 100:+.1f} % from the prediction)" in text
    assert f"({(point['delay'] / predicted - 1) * 100:+.1f} % from the prediction)".startswith("(-")


def test_report_gives_the_chain_against_the_fit_with_its_sign():
    paths = effort.load_paths()
    devices = {cell: sizer.cell_devices("s", cell) for cell in sizer.SIZED_CELLS}
    study = study_of(paths, devices, 650)
    text = sizing_report.write(study, paths, devices)
    # the chain's 125 ps is over the fitted 120 ps
    assert "A chain of five inverters at fanout 4 gives 125.0 ps at its third stage (+4.2 % from the fit)." in text


def test_report_of_a_written_record_is_the_one_its_study_gives(tmp_path, monkeypatch):
    paths = effort.load_paths()
    devices = {cell: sizer.cell_devices("s", cell) for cell in sizer.SIZED_CELLS}
    study = study_of(paths, devices, 650)
    study["chosen"]["xnor2_4"] = (0, True)
    (tmp_path / "sizes" / "s").mkdir(parents=True)
    monkeypatch.setattr(sizer, "ROOT", tmp_path)
    sizer.write_record("s", study)
    read = sizer.read_record("s")
    assert read["chosen"] == {"inv_4": (0, None), "xor2_4": (0, False), "xnor2_4": (0, True)}
    assert read["results"]["xor2_4"][0]["widths"] == study["results"]["xor2_4"][0]["widths"]
    assert read["calibration"]["fanouts"][7]["fanout"] == 8
    assert sizer.render_report("s") == sizing_report.write(study, paths, devices)
