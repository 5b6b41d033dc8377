import shutil
import tomllib

import pytest

from sarto import ROOT
from sarto.ngspice import parse
from sarto.sizing import effort, levenberg, levenberg_record, levenberg_report, levenberg_study, sizer, sizes
from sarto.sizing.levenberg import Interval
from sarto.sizing.levenberg_study import FITTED, LOGICAL_EFFORT, StudyError


# FITTED WIDTHS

def test_xnor2_4_fits_each_diffusion_of_its_path_but_the_drive_n():
    found = levenberg_study.variables("xnor2_4", effort.load_paths()["xnor2_4"])
    assert found == {
        "NAND2/OAI21 P": ("p", ("MPNAND_A", "MPNAND_B", "MPOAI_C", "MPOAI_A", "MPOAI_B")),
        "INV1 P": ("p", ("MPMID",)),
        "INV4 P": ("p", ("MPOUT",)),
        "NAND2/OAI21 N": ("n", ("MNNAND_A", "MNNAND_B", "MNOAI_C", "MNOAI_A", "MNOAI_B")),
        "INV1 N": ("n", ("MNMID",))}


def test_inv_4_fits_its_p_width_alone():
    assert levenberg_study.variables("inv_4", effort.load_paths()["inv_4"]) == {"INV P": ("p", ("MP",))}


def test_a_diffusion_that_holds_a_device_off_the_path_fails():
    # xor2_4's path without the OAI's B devices, which share the input diffusions
    path = effort.load_paths()["xor2_4"]
    stages = [stage if stage.gate != "OAI21" else
              effort.Stage(stage.gate, stage.g, stage.p, stage.net,
                           tuple(device for device in stage.devices if not device.endswith("_B")), stage.size)
              for stage in path.stages]
    with pytest.raises(StudyError, match=r"xor2_4: a diffusion holds path devices .* beside others"):
        levenberg_study.variables("xor2_4", effort.CriticalPath("xor2_4", 4, tuple(stages)))


def devices_of(template="t"):
    return sizer.cell_devices(template, "xor2_4")


def sweep_point(widths):
    return {"widths": widths}


@pytest.mark.parametrize("widest, high", [(1200, 1200), (1800, 1360)])
def test_a_crossed_bound_holds_each_width_to_the_lesser_of_its_widest_finger_and_the_band(widest, high):
    # T's N band holds 1.36 um: a bound at 1.2 um is the lesser, one at 1.8 um is not
    found = {"INV P": ("p", ("MPOUT",)), "NAND2/OAI21 N": ("n", ("MNNAND_A",))}
    points = [sweep_point({"MPOUT": 1000, "MNNAND_A": 420}), sweep_point({"MPOUT": widest, "MNNAND_A": 900})]
    result = levenberg_study.intervals(found, devices_of(), points, (1, True))
    assert result["NAND2/OAI21 N"] == Interval(420, high)
    assert result["INV P"] == Interval(420, min(widest, 1995))


def test_a_bound_that_never_crossed_leaves_the_bands_widest():
    found = {"INV P": ("p", ("MPOUT",)), "NAND2/OAI21 N": ("n", ("MNNAND_A",))}
    points = [sweep_point({"MPOUT": 1000, "MNNAND_A": 420})]
    result = levenberg_study.intervals(found, devices_of(), points, (0, False))
    assert result == {"INV P": Interval(420, 1995), "NAND2/OAI21 N": Interval(420, 1360)}


def test_a_diffusion_whose_fingers_differ_fails():
    found = {"NAND2/OAI21 N": ("n", ("MNNAND_A", "MNNAND_B"))}
    with pytest.raises(StudyError, match=r"NAND2/OAI21 N: the fingers of one diffusion hold \[420, 425\] nm"):
        levenberg_study.start_widths(found, {"MNNAND_A": 420, "MNNAND_B": 425})


# TARGETS

def delays(*values):
    return [{"delay": value} for value in values]


def test_targets_are_the_slowest_the_middle_and_the_committed_fastest_point():
    points = delays(480e-12, 420e-12, 380e-12, 350e-12, 330e-12)
    # the middle of 480 and 330 ps is 405 ps, nearest to 420 and 380 ps alike: the first is taken
    assert levenberg_study.targets(points, 4) == [("slowest", 0), ("middle", 1), ("committed and fastest", 4)]


def test_targets_find_the_slowest_and_the_fastest_in_either_order():
    points = delays(330e-12, 350e-12, 390e-12, 480e-12)
    assert levenberg_study.targets(points, 1) == [("slowest", 3), ("middle", 2), ("committed", 1), ("fastest", 0)]


def test_a_committed_point_that_is_neither_end_is_a_target_of_its_own():
    points = delays(480e-12, 440e-12, 400e-12, 340e-12, 330e-12)
    assert levenberg_study.targets(points, 3) == [("slowest", 0), ("middle", 2), ("committed", 3), ("fastest", 4)]


def test_targets_of_no_points_fail():
    with pytest.raises(StudyError, match="no sweep points"):
        levenberg_study.targets([], 0)


# FIGURES AND THE CHOICE OF THE COMMITTED WIDTHS

def test_pdp_is_the_power_at_the_papers_clock_times_the_delay():
    # 200 fJ a cycle at 250 MHz is 50 uW; times 300 ps that is 15 fJ
    assert levenberg_study.power_delay({"energy": 200e-15, "delay": 300e-12}) == pytest.approx(15e-15)


def test_pdap_is_pdp_times_the_sum_of_every_fingers_width():
    devices = sizer.cell_devices("t", "inv_4")
    # MN 0.65 um x4 and MP 1 um x4: 6.6 um; 15 fJ times 6.6 um
    value = levenberg_study.power_delay_area(devices, {"MN": 650, "MP": 1000}, {"energy": 200e-15, "delay": 300e-12})
    assert value == pytest.approx(15e-15 * 6.6e-6)


def test_the_better_of_two_points_is_the_lower_in_either_order():
    low, high = {"value": 1.0}, {"value": 2.0}
    assert levenberg_study.better(low, high, lambda point: point["value"]) is low
    assert levenberg_study.better(high, low, lambda point: point["value"]) is low


def test_the_better_of_two_equal_points_is_the_first():
    first, second = {"value": 1.0}, {"value": 1.0}
    assert levenberg_study.better(first, second, lambda point: point["value"]) is first


def le_point(delay=300e-12, energy=200e-15, widths=None):
    return {"delay": delay, "energy": energy, "widths": widths or {"MN": 650, "MP": 1000}}


def fit(delay=300e-12, energy=190e-15, widths=None, state="converged"):
    return dict(le_point(delay, energy, widths or {"MN": 650, "MP": 900}), state=state)


def test_a_fit_of_lower_pdp_is_committed_and_one_of_higher_pdp_is_not():
    assert levenberg_study.choose_committed(le_point(), fit(energy=190e-15)) == FITTED
    assert levenberg_study.choose_committed(le_point(), fit(energy=210e-15)) == LOGICAL_EFFORT


def test_the_le_point_of_lower_pdp_stays_whichever_is_quicker():
    # lower PDP on the LE side although its delay is the longer: 200 fJ x 301 ps against 210 fJ x 290 ps
    assert levenberg_study.choose_committed(le_point(delay=301e-12), fit(delay=290e-12, energy=210e-15)) \
        == LOGICAL_EFFORT
    assert levenberg_study.choose_committed(le_point(delay=290e-12, energy=210e-15), fit(delay=301e-12,
                                                                                        energy=200e-15)) == FITTED


def test_a_fit_that_did_not_move_the_widths_or_did_not_converge_is_not_committed():
    assert levenberg_study.choose_committed(le_point(), fit(energy=190e-15, widths={"MN": 650, "MP": 1000})) \
        == LOGICAL_EFFORT
    assert levenberg_study.choose_committed(le_point(), fit(energy=190e-15, state="not converged")) == LOGICAL_EFFORT


def test_a_gain_under_the_records_precision_is_no_gain():
    # 0.4 fs of delay rounds away at the record's 1 fs
    assert levenberg_study.choose_committed(le_point(delay=300e-12), fit(delay=300e-12 - 0.4e-15, energy=200e-15)) \
        == LOGICAL_EFFORT


def test_a_failed_evaluation_leaves_a_failed_fit_that_names_the_deck():
    class Failing:
        devices = sizer.cell_devices("t", "inv_4")

        def __call__(self, batch):
            parse("delay.sp", "arc1 = garbage\n", ["arc1"])

    found = {"INV P": ("p", ("MP",))}
    result = levenberg_study.fit_point(Failing(), found, {"INV P": Interval(420, 1995)},
                                       {"MN": 650, "MP": 1000}, 100e-12, "pdp")
    assert result == {"objective": "pdp", "state": "failed",
                      "reason": "delay.sp: measurement arc1 = 'garbage' is not a number"}


# RECORD

@pytest.mark.parametrize("template", ["s", "t"])
def test_committed_record_reads_back_with_every_cell(template):
    study = levenberg_record.read_record(template)
    assert set(study["cells"]) == set(sizer.SIZED_CELLS)
    for entry in study["cells"].values():
        assert entry["committed"] in (FITTED, LOGICAL_EFFORT)
        assert len(entry["targets"]) >= 3
        assert len(entry["fits"]) == 2 * len(entry["targets"])


@pytest.mark.parametrize("template", ["s", "t"])
def test_committed_sizes_hold_the_committed_widths_of_the_records(template):
    levenberg_record.check_inputs(template, levenberg_record.read_record(template), sizer.read_record(template))


def test_committed_report_is_the_one_the_records_give():
    command = "make sizing (python -m sarto.sizing.levenberg_report --template s t --out doc/levenberg_s_t.rst)"
    assert levenberg_report.render(["s", "t"], command) == (ROOT / "doc" / "levenberg_s_t.rst").read_text()


def copy_record(tmp_path, monkeypatch, change=None):
    """The committed record of S under tmp_path, changed by change(table) first."""
    monkeypatch.setattr(levenberg_study, "ROOT", tmp_path)
    monkeypatch.setattr(levenberg_record, "ROOT", tmp_path)
    table = tomllib.loads((ROOT / "sizes" / "s" / "levenberg.toml").read_text())
    if change:
        change(table)
    folder = tmp_path / "sizes" / "s"
    folder.mkdir(parents=True)
    (folder / "levenberg.toml").write_text(sizer.toml_text(table))
    return folder / "levenberg.toml"


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(levenberg_study, "ROOT", tmp_path)
    monkeypatch.setattr(levenberg_record, "ROOT", tmp_path)
    with pytest.raises(StudyError, match=r"^sizes/s/levenberg.toml: study record not found$"):
        levenberg_record.read_record("s")


def test_garbled_record_fails(tmp_path, monkeypatch):
    path = copy_record(tmp_path, monkeypatch)
    path.write_text(path.read_text()[:-40] + "= =\n")
    with pytest.raises(StudyError, match=r"^sizes/s/levenberg.toml: study record is not valid TOML"):
        levenberg_record.read_record("s")


def unknown_state(table):
    table["xor2_4"]["fits"][0]["state"] = "nearly"


def fit_off_its_targets(table):
    table["inv_4"]["fits"][0]["target"] = "quickest"


def unknown_committed_source(table):
    table["inv_4"]["committed"] = "by hand"


@pytest.mark.parametrize("change, message", [
    (unknown_state, r"\[xor2_4\] fit 0 state = 'nearly' is not one of converged"),
    (fit_off_its_targets, r"\[inv_4\] holds a fit at 'quickest'"),
    (unknown_committed_source, r"\[inv_4\] committed = 'by hand' is not")])
def test_record_with_an_unknown_state_target_or_source_fails(tmp_path, monkeypatch, change, message):
    copy_record(tmp_path, monkeypatch, change)
    with pytest.raises(sizer.SizerError, match=message):
        levenberg_record.read_record("s")


def test_record_without_a_delay_in_a_converged_fit_fails(tmp_path, monkeypatch):
    def change(table):
        converged = next(fit for fit in table["xor2_4"]["fits"] if fit["state"] == "converged")
        del converged["delay"]
    copy_record(tmp_path, monkeypatch, change)
    with pytest.raises(sizer.SizerError, match=r"\[xor2_4\] fit \d+ has no delay"):
        levenberg_record.read_record("s")


def copy_for_check(tmp_path, monkeypatch):
    """The sizer's and the study's inputs, both records and the sizes files, under tmp_path."""
    for module in (sizer, sizes, levenberg_study, levenberg_record):
        monkeypatch.setattr(module, "ROOT", tmp_path)
    for name in levenberg_study.input_files("s") + [levenberg_study.record_path("s").relative_to(tmp_path).as_posix()]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    for cell in sizer.SIZED_CELLS:
        shutil.copy(ROOT / "sizes" / "s" / f"{cell}.toml", tmp_path / "sizes" / "s")


def test_check_of_a_sizes_file_off_the_committed_widths_fails(tmp_path, monkeypatch):
    copy_for_check(tmp_path, monkeypatch)
    study, sweep = levenberg_record.read_record("s"), sizer.read_record("s")
    levenberg_record.check_inputs("s", study, sweep)

    # the first finger 5 nm wider than the committed one
    file = tmp_path / "sizes" / "s" / "xor2_4.toml"
    lines = file.read_text().splitlines()
    first = next(number for number, line in enumerate(lines) if line.startswith("w = "))
    lines[first] = f"w = {float(lines[first][4:]) + 0.005:g}"
    file.write_text("\n".join(lines) + "\n")
    with pytest.raises(StudyError, match=r"^sizes/s/xor2_4.toml does not hold the committed widths \(.*\) of "
                                         r"sizes/s/levenberg.toml; run make sizing$"):
        levenberg_record.check_inputs("s", study, sweep)


def test_check_of_a_record_from_another_sweep_or_fit_names_the_changed_files(tmp_path, monkeypatch):
    copy_for_check(tmp_path, monkeypatch)
    for name in ("sizes/s/sizing.toml", "sarto/sizing/levenberg.py"):
        with (tmp_path / name).open("a") as stream:
            stream.write("\n# one line more\n")
    with pytest.raises(StudyError, match=r"^sizes/s/levenberg.toml was made from other inputs "
                                         r"\(sarto/sizing/levenberg.py, sizes/s/sizing.toml changed\); run make sizing$"):
        levenberg_record.check_inputs("s", levenberg_record.read_record("s"), sizer.read_record("s"))


def test_check_command_of_a_missing_record_fails_naming_it(tmp_path, monkeypatch, capsys):
    copy_for_check(tmp_path, monkeypatch)
    levenberg_study.record_path("s").unlink()
    assert levenberg_record.main(["check", "--template", "s", "--jobs", "1"]) == 1
    assert capsys.readouterr().err == "sarto.sizing.levenberg_record: sizes/s/levenberg.toml: study record not found\n"


def test_report_gain_is_positive_where_the_fit_is_lower_in_either_order():
    assert levenberg_report.gain(10.0, 9.0) == pytest.approx(0.1)
    assert levenberg_report.gain(9.0, 10.0) == pytest.approx(-1 / 9)


# ONE FITTED POINT AGAINST A SECOND SIMULATION

def test_pdp_of_a_fitted_inv_4_matches_a_clocked_simulation_of_its_widths(tmp_path):
    """The recorded PDP of inv_4's first converged fit on T against average power at the paper's
    250 MHz clock times the delay, from a separate deck: a square wave drives the cell and its
    16 unit loads, and the supply's charge over two whole periods gives the power. A factor of 2
    in the energy per cycle or a swapped edge would move it far past 5 %."""
    from concurrent.futures import ThreadPoolExecutor

    from sarto import ngspice
    from sarto.sizing import decks

    study = levenberg_record.read_record("t")
    fit = next(fit for fit in study["cells"]["inv_4"]["fits"] if fit["state"] == "converged")
    recorded = levenberg_study.power_delay(fit)

    with ThreadPoolExecutor(max_workers=2) as pool:
        tap_mag, aids = sizer.start("t", tmp_path / "aids", pool)
    unit_netlist, _ = aids["unit_inverter"]
    devices = sizer.cell_devices("t", "inv_4")
    netlist, subckt, drc = sizer.build_point("t", "inv_4", sizer.point_sizes(devices, fit["widths"]),
                                             tmp_path / "inv_4", tap_mag)
    assert drc == 0

    period, edge, vdd = 1 / levenberg_study.FREQUENCY, decks.TRANSITION, decks.VDD
    lines = ["* inv_4 clocked at 250 MHz", *decks.supplies(ngspice.model_library()), f"vload vload 0 {vdd}",
             f".include {netlist}", f".include {unit_netlist}",
             f"vin a 0 pulse(0 {vdd} 0.5n {edge} {edge} {period / 2 - edge} {period})",
             f"xdut a vgnd vgnd vpwr vpwr y {subckt}"]
    lines += [decks.inverter(f"load{number}", "y", f"open{number}", "unit_inverter", "vload")
              for number in range(1, 17)]
    start = 0.5e-9 + period
    lines += [".control", f"tran 1p {start + 2 * period:.4e} 0 {decks.MAX_STEP:.1e}",
              f"meas tran charge integ i(vdd) from={start:.4e} to={start + 2 * period:.4e}",
              f"meas tran fall trig v(a) val={vdd / 2} rise=2 targ v(y) val={vdd / 2} fall=2",
              f"meas tran rise trig v(a) val={vdd / 2} fall=2 targ v(y) val={vdd / 2} rise=2",
              "quit", ".endc", ".end"]
    deck = tmp_path / "clocked.sp"
    deck.write_text("\n".join(lines) + "\n")
    values = ngspice.run(deck, ["charge", "fall", "rise"])
    power = abs(values["charge"]) * vdd / (2 * period)
    clocked = power * max(values["rise"], values["fall"])
    assert clocked == pytest.approx(recorded, rel=0.05)
