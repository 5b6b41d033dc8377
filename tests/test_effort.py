import math

import pytest

from sarto.sizing import effort
from sarto.sizing.effort import CriticalPath, Devices, EffortError, Stage

TAU = 12.0
P_INV = 0.9


@pytest.fixture
def devices():
    return Devices(
        kind={"MNIN": "nfet", "MPIN": "pfet", "MNMID": "nfet", "MPMID": "pfet",
              "MNOUT": "nfet", "MPOUT": "pfet"},
        fingers={"MNIN": 1, "MPIN": 1, "MNMID": 3, "MPMID": 3, "MNOUT": 4, "MPOUT": 4},
        gate={"MNIN": "A", "MPIN": "A", "MNMID": "n1", "MPMID": "n1",
              "MNOUT": "n2", "MPOUT": "n2"},
        least=420,
        most={"nfet": 650, "pfet": 975},
        unit={"nfet": 650, "pfet": 975},
    )


INPUT = Stage("INV", 1.0, 1.0, "A", ("MNIN", "MPIN"), "input")
MIDDLE = Stage("INV1", 1.0, 1.0, "n1", ("MNMID", "MPMID"), "effort")
DRIVE = Stage("INV4", 1.0, 1.0, "n2", ("MNOUT", "MPOUT"), "drive")
TWO_STAGES = CriticalPath("two", 4, (INPUT, DRIVE))
THREE_STAGES = CriticalPath("three", 4, (INPUT, MIDDLE, DRIVE))
DRIVE_ONLY = CriticalPath("one", 4, (DRIVE,))

ONE_CELL = """\
[inv_4]
drive = 4

[[inv_4.stage]]
gate = "INV"
g = 1.0
p = 1.0
net = "A"
devices = ["MN", "MP"]
size = "drive"
"""


def write(tmp_path, text):
    path = tmp_path / "paths.toml"
    path.write_text(text)
    return path


def points_for(sensitivity, c0=100.0, c1=200.0, d0=100.0):
    # S = (D1 - D0) / (C1 - C0) * C1 / D1, solved for D1
    k = c1 / (c1 - c0)
    return [(c0, d0), (c1, k * d0 / (k - sensitivity))]


# PATH DECLARATIONS

def test_committed_paths_load_with_every_sized_cell():
    paths = effort.load_paths()
    assert set(paths) == {"inv_4", "xor2_4", "xnor2_4"}
    assert [stage.gate for stage in paths["xor2_4"].stages] == ["NAND2", "OAI21", "INV"]
    assert paths["xor2_4"].stages[-1].size == "drive"
    assert paths["xor2_4"].input == "A"


def test_garbled_paths_file_fails(tmp_path):
    path = write(tmp_path, ONE_CELL.replace("g = 1.0", "g = = 1.0"))
    with pytest.raises(EffortError, match="not valid TOML"):
        effort.load_paths(path)


def test_missing_paths_file_fails(tmp_path):
    with pytest.raises(EffortError, match="not found"):
        effort.load_paths(tmp_path / "paths.toml")


def test_stage_with_an_unknown_size_rule_fails(tmp_path):
    path = write(tmp_path, ONE_CELL.replace('size = "drive"', 'size = "fixed"'))
    with pytest.raises(EffortError, match="size = 'fixed'"):
        effort.load_paths(path)


def test_path_whose_last_stage_is_not_the_drive_stage_fails(tmp_path):
    after = ONE_CELL.split("\n\n", 1)[1].replace('size = "drive"', 'size = "input"')
    path = write(tmp_path, ONE_CELL + "\n" + after.replace('net = "A"', 'net = "Y"'))
    with pytest.raises(EffortError, match="last stage"):
        effort.load_paths(path)


def test_stage_with_logical_effort_below_one_fails(tmp_path):
    path = write(tmp_path, ONE_CELL.replace("g = 1.0", "g = 0.5"))
    with pytest.raises(EffortError, match="g = 0.5 is under 1"):
        effort.load_paths(path)


# SIZING

def test_input_stage_p_fingers_are_one_and_a_half_times_n_on_the_5_nm_grid(devices):
    for n_width, p_width in [(420, 630), (505, 760), (590, 885), (650, 975)]:
        widths, asked = effort.size(TWO_STAGES, devices, n_width=n_width)
        # 505 x 1.5 = 757.5, to the nearest 5 nm
        assert (widths["MNIN"], widths["MPIN"]) == (n_width, p_width)
        assert asked == {}


def test_drive_stage_is_held_at_the_drive_unit(devices):
    widths, asked = effort.size(TWO_STAGES, devices, n_width=420)
    assert (widths["MNOUT"], widths["MPOUT"]) == (650, 975)


@pytest.mark.parametrize("n_width, clipped", [
    (200, (420, 630)),       # N raised to the least finger, P at 1.5 x 420
    (300, (420, 630)),
    (700, (650, 975)),
])
def test_input_widths_are_clipped_to_the_band(devices, n_width, clipped):
    widths, asked = effort.size(TWO_STAGES, devices, n_width=n_width)
    assert (widths["MNIN"], widths["MPIN"]) == clipped


def test_input_path_without_an_input_width_fails(devices):
    with pytest.raises(EffortError, match="input width"):
        effort.size(TWO_STAGES, devices)


def test_effort_stage_takes_the_width_of_equal_stage_effort(devices):
    widths, asked = effort.size(THREE_STAGES, devices, n_width=650)

    # load: drive stage's gate width on its input net, 4 fingers x (650 + 975)
    load = 4 * (650 + 975)
    # start: input stage's gate width on A, 1 finger x (650 + 975)
    start = 1 * (650 + 975)
    # path effort of the input and effort stages, g = 1 for each inverter
    path_effort = 1.0 * 1.0 * load / start
    # equal stage effort over those two stages
    stage_effort = path_effort ** (1 / 2)
    # effort stage's gate width: its g times the load it drives over the stage effort
    capacitance = 1.0 * load / stage_effort
    # per nm of N: 3 N fingers and 3 P fingers at 1.5 times N
    n_asked = capacitance / (3 * (1 + 1.5))

    assert (load, start, path_effort, stage_effort) == (6500, 1625, 4.0, 2.0)
    assert asked == {"INV1": pytest.approx(n_asked)}
    assert n_asked == pytest.approx(433.333, abs=0.001)
    # N 433.3 to the nearest 5 nm, then P at 1.5 x 435 = 652.5, to the nearest 5 nm
    assert (widths["MNMID"], widths["MPMID"]) == (435, 655)


def test_effort_stage_asked_outside_the_band_is_clipped_but_reported(devices):
    widths, asked = effort.size(THREE_STAGES, devices, n_width=420)
    # sqrt(6500 x 1050) / (3 x 2.5) = 348.33 nm of N, under the least finger
    assert asked["INV1"] == pytest.approx(math.sqrt(6500 * 1050) / 7.5)
    # N is raised to the least finger and P follows it at 1.5 x 420
    assert (widths["MNMID"], widths["MPMID"]) == (420, 630)


def test_drive_only_path_is_swept_in_p_width(devices):
    widths, asked = effort.size(DRIVE_ONLY, devices, p_width=525)
    assert (widths["MNOUT"], widths["MPOUT"]) == (650, 525)
    widths, asked = effort.size(DRIVE_ONLY, devices, p_width=1200)
    assert widths["MPOUT"] == 975
    with pytest.raises(EffortError, match="P width"):
        effort.size(DRIVE_ONLY, devices, n_width=420)


# SWEEP

def test_input_sweep_runs_from_the_least_width_to_the_widest_the_band_holds(devices):
    # 2.5 nm of gate on A per nm of N (one N finger, one P at 1.5 times)
    # 420, then 420 + 420 / 2.5 = 588 to the 5 nm grid, then 756 is past the band
    assert effort.sweep_widths(TWO_STAGES, devices) == [420, 590, 650]


def test_input_sweep_grows_the_input_gate_width_by_the_least_width_per_step(devices):
    points = effort.sweep_widths(TWO_STAGES, devices)
    gate = [devices.gate_width(effort.size(TWO_STAGES, devices, n_width=n)[0], INPUT.devices, "A")
            for n in points]
    assert gate[0] == 420 + 630
    # both fingers are snapped to 5 nm, which moves N by 2.5 nm and P by 2.5 nm at most
    for before, after in zip(gate[:-1], gate[1:-1]):
        assert abs(after - before - 420) <= 2.5 * 2.5 + 2.5
    assert gate[-1] == 650 + 975


def test_drive_only_sweep_grows_the_p_gate_width_by_the_least_width_per_step(devices):
    # four P fingers: 420 / 4 = 105 nm of P per step, up to the band's 975
    points = effort.sweep_widths(DRIVE_ONLY, devices)
    assert points == [420, 525, 630, 735, 840, 945, 975]
    assert {4 * (after - before) for before, after in zip(points[:-2], points[1:-1])} == {420}


# DELAY

def test_path_effort_is_logical_effort_times_the_cell_load_over_its_input(devices):
    widths = {"MNIN": 420, "MPIN": 630, "MNOUT": 650, "MPOUT": 975}
    # G = 1 x 1, H = 4 x drive 4 x (650 + 975) over 420 + 630
    assert effort.path_effort(TWO_STAGES, devices, widths) == pytest.approx(26000 / 1050)


def test_two_stage_delay_matches_a_hand_sum(devices):
    widths = {"MNIN": 420, "MPIN": 630, "MNOUT": 650, "MPOUT": 975}
    total = (
        1.0 * (4 * (650 + 975)) / (420 + 630)   # stage effort g h of stage 1, into the drive's 4 fingers
        + 1.0 * P_INV                           # parasitic of stage 1
        + 1.0 * (4 * 4 * (650 + 975)) / (4 * (650 + 975))   # stage effort g h of stage 2, cell load
        + 1.0 * P_INV                           # parasitic of stage 2
    )
    # the cell load of drive 4 is 4 x 4 unit inverters of 650 + 975
    assert effort.predicted_delay(TWO_STAGES, devices, widths, TAU, P_INV) == pytest.approx(TAU * total)
    assert TAU * total == pytest.approx(12 * (6500 / 1050 + 0.9 + 4 + 0.9))


# SENSITIVITY BOUND

def test_sensitivity_just_under_the_bound_is_not_crossed():
    points = points_for(-0.0201)
    assert effort.sensitivities(points) == [pytest.approx(-0.0201)]
    assert effort.upper_bound(points) is None


def test_sensitivity_just_over_the_bound_is_crossed():
    points = points_for(-0.0199)
    assert effort.sensitivities(points) == [pytest.approx(-0.0199)]
    assert effort.upper_bound(points) == 1


def test_sensitivity_at_the_bound_is_crossed():
    # (100 - 101) / (200 - 100) x 200 / 100 = -0.02 exactly
    assert effort.upper_bound([(100, 101), (200, 100)]) == 1


def test_crossing_at_the_third_point_is_found_there():
    first = points_for(-0.05)
    second = points_for(-0.01, c0=200.0, c1=300.0, d0=first[1][1])
    points = first + second[1:]
    assert effort.sensitivities(points) == [pytest.approx(-0.05), pytest.approx(-0.01)]
    assert effort.upper_bound(points) == 2


def test_positive_sensitivity_counts_as_crossed():
    assert effort.upper_bound([(100, 100), (200, 110)]) == 1


def test_sweep_of_one_point_has_no_bound():
    assert effort.upper_bound([(100, 100)]) is None


@pytest.mark.parametrize("points", [[(100, 100), (100, 99)], [(200, 100), (100, 99)]])
def test_capacitance_that_does_not_grow_fails(points):
    with pytest.raises(EffortError, match="must grow"):
        effort.upper_bound(points)


@pytest.mark.parametrize("points", [[(100, 100), (200, 0)], [(100, -5), (200, 90)],
                                    [(100, 100), (200, 90), (300, -1)]])
def test_delay_that_is_not_positive_fails(points):
    with pytest.raises(EffortError, match="positive"):
        effort.upper_bound(points)


# CALIBRATION

FANOUTS = list(range(1, 9))


def test_straight_line_gives_back_its_tau_and_parasitic():
    tau, p_inv = effort.fit_line(FANOUTS, [12 * (h + 0.9) for h in FANOUTS])
    assert abs(tau - 12) < 1e-9
    assert abs(p_inv - 0.9) < 1e-9


def test_line_with_alternating_noise_gives_close_values():
    # 0.5 above the line at odd fanouts and 0.5 below at even ones
    noise = [0.5 if h % 2 else -0.5 for h in FANOUTS]
    tau, p_inv = effort.fit_line(FANOUTS, [12 * (h + 0.9) + e for h, e in zip(FANOUTS, noise)])
    assert tau == pytest.approx(12, rel=0.01)
    assert p_inv == pytest.approx(0.9, abs=0.03)


@pytest.mark.parametrize("efforts, delays, match", [
    ([2, 2, 2], [30, 31, 32], "two distinct"),
    ([1, 2], [22.8], "two distinct"),
    ([1, 2, 3], [22.8, math.nan, 46.8], "not a number"),
    ([1, "2", 3], [22.8, 34.8, 46.8], "not a number"),
    ([1, 2, 3], [46.8, 34.8, 22.8], "does not grow"),
])
def test_fit_on_bad_points_fails(efforts, delays, match):
    with pytest.raises(EffortError, match=match):
        effort.fit_line(efforts, delays)


def test_fanout_of_four_delay_is_tau_times_four_plus_the_parasitic():
    assert effort.fo4(12, 0.9) == pytest.approx(58.8)


@pytest.mark.parametrize("fitted, agreed", [
    (109.9, True),       # just inside, fitted above
    (110.1, False),      # just past, fitted above
    (90.1, True),        # just inside, fitted below
    (89.9, False),       # just past, fitted below
    (200.0, False),      # doubled
    (50.0, False),       # halved
])
def test_fit_agrees_within_ten_percent_of_the_simulation(fitted, agreed):
    assert effort.agrees(fitted, 100.0, 0.10) is agreed


def test_agreement_of_a_delay_that_is_not_positive_fails():
    with pytest.raises(EffortError, match="positive"):
        effort.agrees(0.0, 100.0, 0.10)
