from pathlib import Path

from .. import ROOT, BuildError, read_toml
from ..units import nm

RULES_FILE = ROOT / "tech" / "sky130_rules.toml"

# Every rule that the compactor or the templates' derivation reads; a table without
# one of them is refused.
REQUIRED = (
    "diff_width", "gate_width", "diff_spacing", "nwell_pdiff_enclosure",
    "nwell_ndiff_spacing", "nwell_ntap_enclosure", "nwell_ptap_spacing",
    "gate_length", "poly_spacing", "poly_diff_spacing", "diff_gate_extension",
    "poly_endcap", "licon_size", "licon_spacing", "diff_licon_enclosure",
    "diff_licon_enclosure_end", "tap_licon_enclosure_end", "poly_licon_enclosure",
    "poly_licon_enclosure_end", "polycont_pdiff_spacing", "licon_gate_spacing",
    "polycont_diff_spacing", "npc_polycont_enclosure", "li_width", "li_spacing",
    "li_licon_enclosure_end", "li_area", "mcon_size", "mcon_spacing", "met1_width",
    "met1_spacing", "met1_mcon_enclosure", "met1_mcon_enclosure_end", "met1_area",
    "npc_spacing", "npc_gate_spacing", "licon_npc_spacing", "hvtp_pfet_enclosure",
    "implant_spacing", "implant_diff_enclosure",
)
AREA_RULES = {"li_area", "met1_area"}


class Rules:
    """Rule values in nm (areas in nm2), with the rule name of each."""

    def __init__(self, values, names):
        self.values = values
        self.names = names

    def __getitem__(self, key):
        return self.values[key]

    def __getattr__(self, key):
        try:
            return self.values[key]
        except KeyError:
            raise AttributeError(key) from None


def load(path=RULES_FILE):
    path = Path(path)
    table = read_toml(path, "rule table", BuildError)

    missing = [key for key in REQUIRED if key not in table]
    if missing:
        raise BuildError(f"{path}: rule table lacks {', '.join(missing)}")

    values, names = {}, {}
    for key in REQUIRED:
        entry = table[key]
        if not isinstance(entry, dict) or "rule" not in entry or "value" not in entry:
            raise BuildError(f"{path}: [{key}] needs a rule name and a value")
        applies = entry.get("applies", "value")
        if applies not in ("value", "sc") or applies not in entry:
            raise BuildError(f"{path}: [{key}] applies = {applies!r} has no such value")
        value = entry[applies]
        if key in AREA_RULES:
            if not isinstance(value, (int, float)) or value <= 0:
                raise BuildError(f"{path}: [{key}] area {value!r} is not a positive number")
            values[key] = round(value * 1e6)
        else:
            values[key] = nm(value, f"{path}: [{key}]")
        names[key] = entry["rule"]
    return Rules(values, names)
