import re
import tomllib

import pytest

from sarto import BuildError
from sarto.layout import template as template_table
from sarto.layout.template import TEMPLATE_DIR

S_TEXT = (TEMPLATE_DIR / "s.toml").read_text()
ENTRY = re.compile(r"^(\w+) = ")


def rewritten(tmp_path, changes):
    """The committed S template with the keys in changes (such as bands.n) given new values."""
    lines = S_TEXT.splitlines()
    left = dict(changes)
    section = ""
    for index, line in enumerate(lines):
        header = re.match(r"^\[(\w+)\]", line)
        if header:
            section = header.group(1) + "."
            continue
        entry = ENTRY.match(line)
        if entry and section + entry.group(1) in left:
            lines[index] = f"{entry.group(1)} = {left.pop(section + entry.group(1))}"
    assert not left, f"keys not in s.toml: {sorted(left)}"
    path = tmp_path / "s.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def refusal(tmp_path, changes):
    path = rewritten(tmp_path, changes)
    with pytest.raises(BuildError) as error:
        template_table.load(path)
    return path, str(error.value)


# COMMITTED TEMPLATES

@pytest.mark.parametrize("name", ["s", "t"])
def test_committed_template_loads(name):
    assert template_table.load(name).name == name


def test_rewriting_a_key_changes_only_that_key(tmp_path):
    path = rewritten(tmp_path, {"bands.psdm": "[1.36, 2.91]"})
    table, committed = tomllib.loads(path.read_text()), tomllib.loads(S_TEXT)
    assert table["bands"]["psdm"] == [1.36, 2.91]
    assert table["tap"]["psdm"] == committed["tap"]["psdm"]
    table["bands"]["psdm"] = committed["bands"]["psdm"]
    assert table == committed


# THE ISSUE'S CASES

@pytest.mark.parametrize("changes, keys", [
    ({"bands.n": "[0.235, 8.85]"}, ["bands.n"]),
    ({"height": "27.2"}, ["bands.nwell", "height = 27.2"]),
    ({"bands.nwell": "[13.05, 29.1]"}, ["bands.nwell"]),
])
def test_band_case_that_built_without_a_word_is_refused_with_file_and_key(changes, keys, tmp_path):
    path, message = refusal(tmp_path, changes)
    assert message.startswith(f"{path}: {keys[0]} ")
    assert all(key in message for key in keys)


# BAND RULES

# Each rule has a case just past its limit, refused with the key named first, and the case
# exactly at the limit, which loads. Other keys move only where a case would otherwise break
# another rule first.
RULES = {
    "n above the VGND rail": (
        {"bands.n": "[-0.005, 0.885]"}, "bands.n", "below the VGND rail",
        {"bands.n": "[0, 0.885]", "bands.pwell": "[0, 1.015]"}),
    "n below npc": (
        {"bands.n": "[0.235, 0.98]"}, "bands.n", "above the start of bands.npc",
        {"bands.n": "[0.235, 0.975]"}),
    "npc below p": (
        {"bands.npc": "[0.975, 1.515]"}, "bands.npc", "above the start of bands.p",
        {"bands.npc": "[0.975, 1.51]"}),
    "p below the VPWR rail": (
        {"bands.p": "[1.51, 2.725]"}, "bands.p", "above the VPWR rail",
        {"bands.p": "[1.51, 2.72]"}),
    "nsdm covers n": (
        {"bands.nsdm": "[-0.19, 0.88]"}, "bands.nsdm", "does not cover bands.n",
        {"bands.nsdm": "[-0.19, 0.885]"}),
    "pwell covers n": (
        {"bands.pwell": "[0.24, 1.015]"}, "bands.pwell", "does not cover bands.n",
        {"bands.pwell": "[0.235, 1.015]"}),
    "psdm covers p": (
        {"bands.psdm": "[1.515, 2.91]"}, "bands.psdm", "does not cover bands.p",
        {"bands.psdm": "[1.51, 2.91]"}),
    "nwell covers p": (
        {"bands.nwell": "[1.515, 2.91]"}, "bands.nwell", "does not cover bands.p",
        {"bands.nwell": "[1.51, 2.91]"}),
    "hvtp covers p": (
        {"bands.hvtp": "[1.515, 2.72]"}, "bands.hvtp", "does not cover bands.p",
        {"bands.hvtp": "[1.51, 2.72]"}),
    "nwell starts above n": (
        {"bands.nwell": "[0.885, 2.91]"}, "bands.nwell", "not above the end of bands.n",
        {"bands.nwell": "[0.89, 2.91]"}),
    "psdm starts above n": (
        {"bands.psdm": "[0.885, 2.91]"}, "bands.psdm", "not above the end of bands.n",
        {"bands.psdm": "[0.89, 2.91]", "bands.nsdm": "[-0.19, 0.885]"}),
    "hvtp starts above n": (
        {"bands.hvtp": "[0.885, 2.72]"}, "bands.hvtp", "not above the end of bands.n",
        {"bands.hvtp": "[0.89, 2.72]"}),
    "nsdm ends below p": (
        {"bands.nsdm": "[-0.19, 1.51]"}, "bands.nsdm", "not below the start of bands.p",
        {"bands.nsdm": "[-0.19, 1.505]", "bands.psdm": "[1.505, 2.91]"}),
    "pwell ends below p": (
        {"bands.pwell": "[0.105, 1.51]"}, "bands.pwell", "not below the start of bands.p",
        {"bands.pwell": "[0.105, 1.505]"}),
    "nsdm ends at or below psdm": (
        {"bands.nsdm": "[-0.19, 1.36]"}, "bands.nsdm", "above the start of bands.psdm",
        {"bands.nsdm": "[-0.19, 1.355]"}),
    "nwell stays off the VGND side": (
        {"bands.nwell": "[-0.005, 2.91]"}, "bands.nwell", "not above the end of bands.n",
        {"bands.nwell": "[0.89, 2.91]"}),
    "pwell stays off the VPWR side": (
        {"bands.pwell": "[0.105, 2.725]"}, "bands.pwell", "not below the start of bands.p",
        {"bands.pwell": "[0.105, 1.505]"}),
    "nwell reaches the VPWR rail": (
        {"bands.nwell": "[1.305, 2.715]"}, "bands.nwell", "short of the VPWR rail",
        {"bands.nwell": "[1.305, 2.72]"}),
    "psdm reaches the VPWR rail": (
        {"bands.psdm": "[1.355, 2.715]"}, "bands.psdm", "short of the VPWR rail",
        {"bands.psdm": "[1.355, 2.72]"}),
    "hvtp reaches the VPWR rail": (
        {"bands.hvtp": "[1.25, 2.715]"}, "bands.hvtp", "short of the VPWR rail",
        {"bands.hvtp": "[1.25, 2.72]"}),
    "nsdm reaches the VGND rail": (
        {"bands.nsdm": "[0.005, 1.015]"}, "bands.nsdm", "short of the VGND rail",
        {"bands.nsdm": "[0, 1.015]", "tap.psdm": "[0, 0.975]"}),
    "nwell passes the VPWR rail by at most 0.19": (
        {"bands.nwell": "[1.305, 2.915]"}, "bands.nwell", "more than 0.19 past the VPWR rail",
        {"bands.nwell": "[1.305, 2.91]"}),
    "psdm passes the VPWR rail by at most 0.19": (
        {"bands.psdm": "[1.355, 2.915]"}, "bands.psdm", "more than 0.19 past the VPWR rail",
        {"bands.psdm": "[1.355, 2.91]"}),
    "hvtp passes the VPWR rail by at most 0.19": (
        {"bands.hvtp": "[1.25, 2.915]"}, "bands.hvtp", "more than 0.19 past the VPWR rail",
        {"bands.hvtp": "[1.25, 2.91]"}),
    "nsdm passes the VGND rail by at most 0.19": (
        {"bands.nsdm": "[-0.195, 1.015]"}, "bands.nsdm", "more than 0.19 past the VGND rail",
        {"bands.nsdm": "[-0.19, 1.015]"}),
    "pwell passes the VGND rail by at most 0.19": (
        {"bands.pwell": "[-0.195, 1.015]"}, "bands.pwell", "more than 0.19 past the VGND rail",
        {"bands.pwell": "[-0.19, 1.015]"}),
}

# TAP RULES

TAP_RULES = {
    "tap psdm inside the row": (
        {"tap.psdm": "[-0.005, 0.975]"}, "tap.psdm", "leaves the row",
        {"tap.psdm": "[0, 0.975]", "bands.nsdm": "[0, 1.015]"}),
    "tap nsdm inside the row": (
        {"tap.nsdm": "[1.395, 2.725]"}, "tap.nsdm", "leaves the row",
        {"tap.nsdm": "[1.395, 2.72]", "bands.psdm": "[1.355, 2.72]"}),
    "ptap inside the row": (
        {"tap.ptap": "[-0.005, 0.85]"}, "tap.ptap", "leaves the row",
        {"tap.ptap": "[0, 0.85]", "tap.psdm": "[0, 0.975]", "bands.nsdm": "[0, 1.015]"}),
    "ntap inside the row": (
        {"tap.ntap": "[1.52, 2.725]"}, "tap.ntap", "leaves the row",
        {"tap.ntap": "[1.52, 2.72]", "tap.nsdm": "[1.395, 2.72]", "bands.psdm": "[1.355, 2.72]"}),
    "ptap below ntap": (
        {"tap.ptap": "[0.315, 1.52]", "tap.psdm": "[0.19, 1.52]", "tap.nsdm": "[1.52, 2.53]"},
        "tap.ptap", "not below the start of tap.ntap",
        {"tap.ptap": "[0.315, 1.515]", "tap.psdm": "[0.19, 1.515]", "tap.nsdm": "[1.515, 2.53]"}),
    "tap psdm at or below tap nsdm": (
        {"tap.psdm": "[0.19, 1.4]"}, "tap.psdm", "above the start of tap.nsdm",
        {"tap.psdm": "[0.19, 1.395]"}),
    "ptap starts inside tap psdm": (
        {"tap.ptap": "[0.185, 0.85]"}, "tap.ptap", "outside tap.psdm",
        {"tap.ptap": "[0.19, 0.85]"}),
    "ptap ends inside tap psdm": (
        {"tap.ptap": "[0.315, 0.98]"}, "tap.ptap", "outside tap.psdm",
        {"tap.ptap": "[0.315, 0.975]"}),
    "ntap starts inside tap nsdm": (
        {"tap.ntap": "[1.39, 2.405]"}, "tap.ntap", "outside tap.nsdm",
        {"tap.ntap": "[1.395, 2.405]"}),
    "ntap ends inside tap nsdm": (
        {"tap.ntap": "[1.52, 2.535]"}, "tap.ntap", "outside tap.nsdm",
        {"tap.ntap": "[1.52, 2.53]"}),
    "tap psdm clear of the nsdm from the row below": (
        {"tap.psdm": "[0.085, 0.975]", "bands.nsdm": "[-0.09, 1.015]"},
        "tap.psdm", "the row below passes across the VGND rail",
        {"tap.psdm": "[0.09, 0.975]", "bands.nsdm": "[-0.09, 1.015]"}),
    "tap nsdm clear of the psdm from the row above": (
        {"tap.nsdm": "[1.395, 2.635]", "bands.psdm": "[1.355, 2.81]"},
        "tap.nsdm", "the row above passes across the VPWR rail",
        {"tap.nsdm": "[1.395, 2.63]", "bands.psdm": "[1.355, 2.81]"}),
}


@pytest.mark.parametrize("rule", list(RULES) + list(TAP_RULES))
def test_case_just_past_a_band_limit_is_refused_with_file_and_key(rule, tmp_path):
    changes, key, phrase, _ = RULES.get(rule) or TAP_RULES[rule]
    path, message = refusal(tmp_path, changes)
    assert message.startswith(f"{path}: {key} ")
    assert phrase in message


@pytest.mark.parametrize("rule", list(RULES) + list(TAP_RULES))
def test_case_exactly_at_a_band_limit_loads(rule, tmp_path):
    *_, changes = RULES.get(rule) or TAP_RULES[rule]
    assert template_table.load(rewritten(tmp_path, changes)).name == "s"


def test_band_that_is_not_a_pair_fails_with_its_key(tmp_path):
    path, message = refusal(tmp_path, {"bands.hvtp": "[1.25]"})
    assert message.startswith(f"{path}: bands.hvtp: expected [low, high]")
