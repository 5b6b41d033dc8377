import re

import pytest

from sarto import BuildError, ROOT, build
from sarto.layout import magic, stick, template as template_table
from sarto.layout.column_order import layout_fingers
from sarto.layout.compactor import compact
from sarto.views import site_lef

CASES = ROOT / "tests" / "cases" / "stick"
T_FILE = ROOT / "tech" / "templates" / "t.toml"


@pytest.fixture
def t(t_template):
    return t_template


@pytest.fixture
def s(s_template):
    return s_template


def row_y(template, slot):
    return template.slot_y("mid", slot, "test")


# ROWS AND RAILS

def test_t_is_fifteen_tracks_on_a_site_of_its_own(t):
    assert t.height == 15 * t.track_pitch == 5100
    assert (t.site, t.site_width) == ("sarto_t", 460)
    assert t.own_site == {"class": "CORE", "symmetry": "Y"}


def test_rail_width_keeps_m1_2_to_a_pad_on_the_first_track(t, rules):
    first = t.track_y(1)
    pad_half = rules.mcon_size // 2 + rules.met1_mcon_enclosure          # ct.1 / 2 + m1.4
    assert first - pad_half - t.rail_met1_width // 2 == 155
    assert first - pad_half - t.rail_met1_width // 2 >= rules.met1_spacing
    # the widest rail that keeps m1.2 (0.51 um) would leave no margin; we keep the kit's 0.48
    widest = 2 * (first - pad_half - rules.met1_spacing)
    assert (widest, t.rail_met1_width) == (510, 480)
    last = t.track_y(13)
    assert t.height - t.rail_met1_width // 2 - (last + pad_half) == 155
    assert t.track_y(14) + pad_half > t.height - t.rail_met1_width // 2
    assert t.rail_li1_width == rules.li_width                             # li.1


# DIFFUSION AND CONTACT ROWS

def test_n_band_top_meets_licon_14_and_npc_4_from_the_first_contact_row(t, s, rules):
    contact_bottom = row_y(t, 0) - rules.licon_size // 2
    by_licon = contact_bottom - rules.polycont_diff_spacing                      # licon.14
    by_npc = contact_bottom - rules.npc_polycont_enclosure - rules.npc_gate_spacing  # licon.15, npc.4
    assert by_licon == by_npc == t.bands["n"][1] == 1595
    assert t.bands["n"][0] == s.bands["n"][0] == 235                      # the kit's edge, as on S
    assert t.max_finger["n"] == 1360


def test_p_band_bottom_meets_licon_9_from_the_last_contact_row(t, s, rules):
    contact_top = row_y(t, 2) + rules.licon_size // 2
    assert contact_top + rules.polycont_pdiff_spacing == t.bands["p"][0] == 2870   # licon.9
    assert t.height - t.bands["p"][1] == s.height - s.bands["p"][1] == 235
    assert t.max_finger["p"] == 1995


def test_three_contact_rows_fit_between_the_diffusions_and_no_fourth(t, rules):
    half = rules.licon_size // 2
    assert t.slots["mid"] == [5, 6, 7]
    below = t.track_y(4) - half - rules.polycont_diff_spacing
    above = t.track_y(8) + half + rules.polycont_pdiff_spacing
    assert below < t.bands["n"][1] and above > t.bands["p"][0]


def test_npc_band_encloses_every_contact_row_by_licon_15(t, rules):
    half = rules.licon_size // 2
    assert t.bands["npc"] == (row_y(t, 0) - half - rules.npc_polycont_enclosure,
                              row_y(t, 2) + half + rules.npc_polycont_enclosure) == (1685, 2735)
    assert t.bands["p"][0] - t.bands["npc"][1] >= rules.npc_gate_spacing             # npc.4
    assert t.bands["npc"][1] - t.bands["npc"][0] >= rules.npc_spacing                # npc.1 = npc.2
    # strip contacts end licon.5c inside the diffusion
    n_contact_top = t.bands["n"][1] - rules.diff_licon_enclosure_end
    assert t.bands["npc"][0] - n_contact_top >= rules.licon_npc_spacing              # licon.13


# WELLS AND IMPLANTS

def test_nwell_encloses_p_by_difftap_8_and_clears_n_by_difftap_9(t, rules):
    low, high = t.bands["nwell"]
    assert low == t.bands["p"][0] - rules.nwell_pdiff_enclosure == 2690           # difftap.8
    assert low - t.bands["n"][1] >= rules.nwell_ndiff_spacing                     # difftap.9
    assert (high, t.nwell_side) == (t.height + 190, 190)


def test_hvtp_encloses_the_pfet_gate_by_hvtp_3(t, rules):
    assert t.bands["hvtp"] == (t.bands["p"][0] - rules.hvtp_pfet_enclosure, t.height) == (2690, 5100)


def test_implants_enclose_their_diffusion_by_nsd_5a(t, rules):
    enclosure = rules.implant_diff_enclosure
    assert t.bands["nsdm"] == (-190, t.bands["n"][1] + enclosure) == (-190, 1720)
    assert t.bands["psdm"] == (t.bands["p"][0] - enclosure, t.height + 190) == (2745, 5290)
    assert t.bands["pwell"] == (105, t.bands["nsdm"][1])


# TAP

def test_tap_implants_keep_nsd_2_to_the_logic_bands_beside_and_across_the_rails(t, rules):
    spacing = rules.implant_spacing
    tap, logic = t.tap_bands, t.bands
    # beside: same implant of a logic cell in the same row
    assert tap["psdm"][1] == logic["psdm"][0] - spacing == 2365
    assert tap["nsdm"][0] - logic["nsdm"][1] >= spacing
    # across the rails: a flipped row's nsdm below VGND and psdm above VPWR
    assert tap["psdm"][0] == -logic["nsdm"][0] == 190
    assert tap["nsdm"][1] == 2 * t.height - logic["psdm"][1] == 4910
    assert tap["nsdm"][0] - tap["psdm"][1] >= spacing


def test_tap_diffusions_sit_in_their_implant_and_well(t, rules):
    enclosure = rules.implant_diff_enclosure
    tap = t.tap_bands
    assert tap["ptap"] == (tap["psdm"][0] + enclosure, tap["psdm"][1] - enclosure) == (315, 2240)
    assert t.bands["nwell"][0] - tap["ptap"][1] >= rules.nwell_ptap_spacing        # difftap.11
    assert tap["ntap"][0] == t.bands["nwell"][0] + rules.nwell_ntap_enclosure == 2870   # difftap.10
    assert tap["ntap"] == (tap["nsdm"][0] + enclosure, tap["nsdm"][1] - enclosure) == (2870, 4785)


# SLOTS

def test_n_and_p_slots_keep_li_3_to_the_contact_rows(t, rules):
    pad_half = rules.licon_size // 2
    wire_half = rules.li_width // 2
    assert t.slots["n"] == [1, 2, 3, 4] and t.slots["p"] == [8, 9, 10, 11, 12, 13]
    assert row_y(t, 0) - pad_half - (t.track_y(4) + wire_half) == rules.li_spacing     # li.3
    assert t.track_y(8) - wire_half - (row_y(t, 2) + pad_half) == rules.li_spacing


def test_s_folds_every_extra_slot_of_t(s, t):
    for band in ("n", "mid", "p"):
        assert len(s.slots[band]) == len(t.slots[band])
    assert s.slots["n"][2:] == [s.slots["n"][1]] * 2
    assert s.slots["p"][3:] == [s.slots["p"][2]] * 3


def test_stick_on_the_extra_slots_of_t_builds_on_both_templates(s, t, rules):
    sizes = {"MN": (420, 2), "MP": (420, 2)}
    for template in (s, t):
        parsed = stick.parse(CASES / "extra_slots.stick")
        compactor, x, width = compact(parsed, template, rules, sizes)
        pads = {shape.net: shape.y0 + rules.licon_size // 2
                for shape in compactor.shapes if shape.layer == "polycont"}
        assert pads == {"A": template.slot_y("mid", 2, "test"), "B": template.slot_y("mid", 1, "test")}
    assert s.slot_y("mid", 2, "test") == s.slot_y("mid", 1, "test")
    assert t.slot_y("mid", 2, "test") != t.slot_y("mid", 1, "test")


@pytest.mark.parametrize("name", ["s", "t"])
def test_slot_that_neither_template_folds_fails_with_its_line(name, rules):
    parsed = stick.parse(CASES / "missing_slot.stick")
    template = template_table.load(name)
    with pytest.raises(BuildError, match=rf"missing_slot\.stick:11: template {name} has no slot p:6"):
        compact(parsed, template, rules, {"MN": (420, 1), "MP": (420, 1)})


# TEMPLATE FILE

def test_garbled_t_file_fails_with_its_name_and_line(tmp_path):
    broken = tmp_path / "t.toml"
    broken.write_text(T_FILE.read_text().replace("n = [1, 2, 3, 4]", "n = [1, 2, 3, 4"))
    with pytest.raises(BuildError, match=r"t\.toml: .*line \d+"):
        template_table.load(broken)


def test_missing_t_file_fails_with_its_name(tmp_path):
    with pytest.raises(BuildError, match=r"t\.toml: template not found"):
        template_table.load(tmp_path / "t.toml")


def test_t_file_without_its_site_class_fails(tmp_path):
    broken = tmp_path / "t.toml"
    broken.write_text(T_FILE.read_text().replace('class = "CORE"\n', ""))
    with pytest.raises(BuildError, match=r"t\.toml: own_site must hold exactly class and symmetry"):
        template_table.load(broken)


def test_site_lef_states_the_site_of_t(t):
    text = site_lef.render(t)
    assert "SITE sarto_t\n  SYMMETRY Y ;\n  CLASS CORE ;\n  SIZE 0.460 BY 5.100 ;\nEND sarto_t" in text
    assert text.startswith("# Generated by sarto.views.site_lef from tech/templates/t.toml.")


def test_vertical_wire_contacts_a_gate_only_at_its_mid_end(t, rules, tmp_path):
    path = tmp_path / "passing.stick"
    path.write_text((CASES / "extra_slots.stick").read_text().replace("wire B li1 g1 mid:1 p:5",
                                                                      "wire B li1 g1 mid:0 p:5"))
    compactor, x, width = compact(stick.parse(path), t, rules, {"MN": (420, 2), "MP": (420, 2)})
    rows = sorted(shape.y0 + rules.licon_size // 2 for shape in compactor.shapes
                  if shape.layer == "polycont" and shape.net == "B")
    # B passes mid:1 and mid:2 on its way up to p:5 and is contacted on mid:0 alone
    assert rows == [t.slot_y("mid", 0, "test")]


def test_gate_takes_a_contact_on_each_mid_row_its_wires_name_under_one_pad(t, s, rules, tmp_path):
    path = tmp_path / "two_rows.stick"
    path.write_text((CASES / "extra_slots.stick").read_text() + "wire A li1 mid:0 g0 g0\n")
    for template in (s, t):
        compactor, x, width = compact(stick.parse(path), template, rules, {"MN": (420, 2), "MP": (420, 2)})
        rows = sorted({shape.y0 + rules.licon_size // 2 for shape in compactor.shapes
                       if shape.layer == "polycont" and shape.net == "A"})
        pads = [shape for shape in compactor.shapes if shape.layer == "poly" and shape.kind == "pad"
                and shape.left == 1]
        assert rows == sorted({template.slot_y("mid", 0, "test"), template.slot_y("mid", 2, "test")})
        # one poly pad from below the lowest contact to above the highest, licon.8a past each
        reach = rules.licon_size // 2 + rules.poly_licon_enclosure_end
        assert [(pad.y0, pad.y1) for pad in pads] == [(rows[0] - reach, rows[-1] + reach)]


@pytest.mark.parametrize("name", ["s", "t"])
def test_vertical_met1_at_a_strip_drops_an_mcon_on_each_bar(name, rules, tmp_path):
    template = template_table.load(name)
    parsed = stick.parse(CASES / "inv_4_met1_riser.stick")
    compactor, x, width = compact(parsed, template, rules, {"MN": (650, 4), "MP": (975, 4)})
    riser = parsed.column_index("s4", 0)
    vias = sorted(shape.y0 + rules.mcon_size // 2 for shape in compactor.shapes
                  if shape.layer == "mcon" and shape.left == riser)
    assert vias == [template.slot_y("n", 1, "test"), template.slot_y("p", 0, "test")]


def test_met1_riser_keeps_the_drains_on_y_once_extracted(tmp_path):
    (tmp_path / "mag").mkdir()
    build.layout("t", "inv_4", sizes={"MN": (650, 4), "MP": (975, 4)}, mag_dir=tmp_path / "mag",
                 stick_file=CASES / "inv_4_met1_riser.stick")
    magic.run(tmp_path / "mag" / "sarto_t__inv_4.mag", tmp_path / "run")
    fingers = layout_fingers(tmp_path / "run" / "sarto_t__inv_4.ext")
    nets = {net for row in fingers.values() for finger in row for net in finger.diffusion}
    assert nets == {"Y", "VGND", "VPWR"}


@pytest.mark.parametrize("name", ["s", "t"])
def test_met1_wire_that_meets_nothing_of_its_net_fails_with_its_line(name, rules):
    template = template_table.load(name)
    with pytest.raises(BuildError, match=r"floating_met1\.stick:13: met1 wire of Y meets no li1 of its net"):
        compact(stick.parse(CASES / "floating_met1.stick"), template, rules, {"MN": (420, 1), "MP": (420, 1)})


@pytest.mark.parametrize("old, new, message", [
    ('symmetry = "Y"', 'symmetry = "Q"', "own_site.symmetry 'Q' must be X, Y or R90"),
    ('class = "CORE"', 'class = "PAD"', "own_site.class 'PAD' must be CORE"),
    ("mid = [5, 6, 7]", "mid = [5, 6, 20]", "slots.mid must lie on tracks 1 to 13"),
    ("p = [8, 9, 10, 11, 12, 13]", "p = [8, 9, 10, 11, 12, 14]", "slots.p must lie on tracks 1 to 13"),
    ("n = [1, 2, 3, 4]", "n = [0, 1, 2, 3]", "slots.n must lie on tracks 1 to 13"),
    ("mid = [5, 6, 7]", "mid = [6, 5, 7]", "slots.mid must rise"),
    ("mid = [5, 6, 7]", "mid = [4, 5, 6]", "slots.mid must rise, above the slots of the band below"),
    ("npc = [1.685, 2.735]", "npc = [1.685, 2.40]", "slots.mid track 7 lies outside the npc band"),
    ('lef_site_file = "lib/sarto_t/tlef/sarto_t.tlef"', 'lef_site_file = "lib/sarto_t/sarto_t.tlef"',
     "must be lib/sarto_t/tlef/sarto_t.tlef"),
])
def test_t_file_with_a_wrong_site_or_slot_fails_naming_it(old, new, message, tmp_path):
    text = T_FILE.read_text()
    assert old in text
    broken = tmp_path / "t.toml"
    broken.write_text(text.replace(old, new))
    with pytest.raises(BuildError, match=re.escape(message)):
        template_table.load(broken)


def test_t_file_without_its_own_site_fails(tmp_path):
    text = T_FILE.read_text()
    start = text.index("[own_site]")
    broken = tmp_path / "t.toml"
    broken.write_text(text[:start] + text[text.index("[rails]"):])
    with pytest.raises(BuildError, match="lef_site_file is not the kit's, so own_site must state"):
        template_table.load(broken)


def test_kit_site_with_an_own_site_fails(tmp_path):
    broken = tmp_path / "s.toml"
    broken.write_text((ROOT / "tech" / "templates" / "s.toml").read_text()
                      + '\n[own_site]\nclass = "CORE"\nsymmetry = "Y"\n')
    with pytest.raises(BuildError, match="own_site is for a site of our own"):
        template_table.load(broken)
