import os
import tomllib
from pathlib import Path

from . import ROOT, BuildError
from .units import nm

TEMPLATE_DIR = ROOT / "tech" / "templates"
BANDS = ("n", "p", "nwell", "nsdm", "psdm", "hvtp", "npc", "pwell")
TAP_BANDS = ("psdm", "nsdm", "ptap", "ntap")
SLOT_BANDS = ("n", "mid", "p")


class Template:
    """A row template in nm. Every y coordinate of a cell comes from here."""

    def __init__(self, path, table):
        self.path = path
        where = str(path)
        try:
            self.name = table["name"]
            self.site = table["site"]
            self.site_width = nm(table["site_width"], f"{where}: site_width")
            self.height = nm(table["height"], f"{where}: height")
            self.track_offset = nm(table["track_offset"], f"{where}: track_offset")
            self.track_pitch = nm(table["track_pitch"], f"{where}: track_pitch")
            self.grid_x_offset = nm(table["grid_x_offset"], f"{where}: grid_x_offset")
            self.lef_site_file = table["lef_site_file"]
            self.own_site = self._own_site(table.get("own_site"), where)
            kit_site = isinstance(self.lef_site_file, str) and self.lef_site_file.startswith("$PDK_ROOT/")
            if kit_site and self.own_site is not None:
                raise BuildError(f"{where}: own_site is for a site of our own, and lef_site_file "
                                 f"names the kit's")
            if not kit_site and self.own_site is None:
                raise BuildError(f"{where}: lef_site_file is not the kit's, so own_site must state "
                                 f"the site's class and symmetry")
            if not kit_site and self.lef_site_file != f"lib/sarto_{self.name}/tlef/{self.site}.tlef":
                raise BuildError(f"{where}: lef_site_file of our own site must be "
                                 f"lib/sarto_{self.name}/tlef/{self.site}.tlef, where make views puts it")
            rails = table["rails"]
            self.rail_met1_width = nm(rails["met1_width"], f"{where}: rails.met1_width")
            self.rail_li1_width = nm(rails["li1_width"], f"{where}: rails.li1_width")
            bands = table["bands"]
            self.bands = {key: self._band(bands[key], f"{where}: bands.{key}") for key in BANDS}
            self.nwell_side = nm(bands["nwell_side"], f"{where}: bands.nwell_side")
            tap = table["tap"]
            self.tap_bands = {key: self._band(tap[key], f"{where}: tap.{key}") for key in TAP_BANDS}
            slots = table["slots"]
            self.slots = {}
            for band in SLOT_BANDS:
                tracks = slots[band]
                if not isinstance(tracks, list) or not tracks or not all(
                        isinstance(k, int) and not isinstance(k, bool) and k >= 0 for k in tracks):
                    raise BuildError(f"{where}: slots.{band} must be a list of track numbers")
                self.slots[band] = tracks
        except KeyError as error:
            raise BuildError(f"{where}: template lacks {error.args[0]}") from None
        except TypeError as error:
            raise BuildError(f"{where}: garbled template ({error})") from None

        if self.height % self.track_pitch:
            raise BuildError(f"{where}: height is not a whole number of tracks")
        self._check_slots(where)
        for band in ("n", "p"):
            low, high = self.bands[band]
            if high - low < 420:
                raise BuildError(f"{where}: bands.{band} is narrower than the least finger")

    def _check_slots(self, where):
        """Slots rise through n, mid and p, lie between the rails, and mid rows lie in npc."""
        last = self.height // self.track_pitch - 2
        previous = 0
        for band in SLOT_BANDS:
            tracks = self.slots[band]
            if tracks != sorted(tracks) or tracks[0] <= previous and band != "n":
                raise BuildError(f"{where}: slots.{band} must rise, above the slots of the band below")
            if tracks[0] < 1 or tracks[-1] > last:
                raise BuildError(f"{where}: slots.{band} must lie on tracks 1 to {last}, between the rails")
            previous = tracks[-1]
        low, high = self.bands["npc"]
        for track in self.slots["mid"]:
            if not low < self.track_y(track) < high:
                raise BuildError(f"{where}: slots.mid track {track} lies outside the npc band")

    @staticmethod
    def _own_site(value, where):
        """The SITE that the build writes for a template off the kit's sites, or None."""
        if value is None:
            return None
        if not isinstance(value, dict) or set(value) != {"class", "symmetry"} or \
                not all(isinstance(entry, str) for entry in value.values()):
            raise BuildError(f"{where}: own_site must hold exactly class and symmetry, as strings")
        symmetry = value["symmetry"].split()
        if not symmetry or len(set(symmetry)) != len(symmetry) or not set(symmetry) <= {"X", "Y", "R90"}:
            raise BuildError(f"{where}: own_site.symmetry {value['symmetry']!r} must be X, Y or R90, "
                             f"or several of them")
        if value["class"] != "CORE":
            raise BuildError(f"{where}: own_site.class {value['class']!r} must be CORE")
        return dict(value)

    @staticmethod
    def _band(value, where):
        if not isinstance(value, list) or len(value) != 2:
            raise BuildError(f"{where}: expected [low, high]")
        low, high = (nm(v, where) for v in value)
        if low >= high:
            raise BuildError(f"{where}: low end is not below the high end")
        return (low, high)

    def track_y(self, track):
        return self.track_offset + self.track_pitch * track

    def slot_track(self, band, index, where):
        """Track number of a band slot such as mid:1; a slot the template lacks is an error."""
        if band not in self.slots:
            raise BuildError(f"{where}: unknown band {band!r} (bands are n, mid and p)")
        tracks = self.slots[band]
        if not 0 <= index < len(tracks):
            raise BuildError(f"{where}: template {self.name} has no slot {band}:{index}")
        return tracks[index]

    def slot_y(self, band, index, where):
        return self.track_y(self.slot_track(band, index, where))

    @property
    def max_finger(self):
        return {band: self.bands[band][1] - self.bands[band][0] for band in ("n", "p")}

    def site_file(self):
        return os.path.expandvars(self.lef_site_file)


def load(name_or_path):
    path = Path(name_or_path)
    if path.suffix != ".toml":
        path = TEMPLATE_DIR / f"{name_or_path}.toml"
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BuildError(f"{path}: template not found") from None
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"{path}: {error}") from None
    return Template(path, table)
