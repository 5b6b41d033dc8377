import os
from pathlib import Path

from .. import ROOT, BuildError, read_toml
from ..units import nm

TEMPLATE_DIR = ROOT / "tech" / "templates"
BANDS = ("n", "p", "nwell", "nsdm", "psdm", "hvtp", "npc", "pwell")
TAP_BANDS = ("psdm", "nsdm", "ptap", "ntap")
SLOT_BANDS = ("n", "mid", "p")
TOP_BANDS = ("nwell", "psdm", "hvtp")        # pass the row edge on the VPWR side
BOTTOM_BANDS = ("nsdm", "pwell")             # pass the row edge on the VGND side

# A well or implant may pass its rail's edge by at most 0.19 um, which is how far the kit's hd
# cells reach. The row beyond is mirrored, and its tap starts the implant of the other type
# 0.19 um from the shared rail on both templates, so a longer reach would lay nsdm over psdm.
EDGE_REACH = 190


def um(value):
    return f"{value / 1000:g}"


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
        self._check_bands(where)
        self._check_taps(where)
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

    def _check_bands(self, where):
        """N band, npc and P band rise inside the row; wells and implants cover their own band,
        keep clear of the other, and pass the row edge only on their rail's side."""
        bands, height = self.bands, self.height
        n, npc, p = bands["n"], bands["npc"], bands["p"]

        def refuse(key, text):
            raise BuildError(f"{where}: bands.{key} {text}")

        # diffusions and the gate-contact rows
        if n[0] < 0:
            refuse("n", f"starts at {um(n[0])}, below the VGND rail")
        if n[1] > npc[0]:
            refuse("n", f"ends at {um(n[1])}, above the start of bands.npc at {um(npc[0])}")
        if npc[1] > p[0]:
            refuse("npc", f"ends at {um(npc[1])}, above the start of bands.p at {um(p[0])}")
        if p[1] > height:
            refuse("p", f"ends at {um(p[1])}, above the VPWR rail at height = {um(height)}")

        # wells and implants over their own band
        for key, band in (("nsdm", "n"), ("pwell", "n"), ("psdm", "p"), ("nwell", "p"), ("hvtp", "p")):
            low, high = bands[key]
            if low > bands[band][0] or high < bands[band][1]:
                refuse(key, f"[{um(low)}, {um(high)}] does not cover bands.{band} "
                            f"[{um(bands[band][0])}, {um(bands[band][1])}]")

        # and clear of the other
        for key in TOP_BANDS:
            if bands[key][0] <= n[1]:
                refuse(key, f"starts at {um(bands[key][0])}, not above the end of bands.n at {um(n[1])}")
        for key in BOTTOM_BANDS:
            if bands[key][1] >= p[0]:
                refuse(key, f"ends at {um(bands[key][1])}, not below the start of bands.p at {um(p[0])}")
        if bands["nsdm"][1] > bands["psdm"][0]:
            refuse("nsdm", f"ends at {um(bands['nsdm'][1])}, above the start of bands.psdm "
                           f"at {um(bands['psdm'][0])}")

        # row edges
        for key in TOP_BANDS:
            high = bands[key][1]
            if high < height:
                refuse(key, f"ends at {um(high)}, short of the VPWR rail at height = {um(height)}, "
                            f"so it breaks between abutted rows")
            if high > height + EDGE_REACH:
                refuse(key, f"ends at {um(high)}, more than {um(EDGE_REACH)} past the VPWR rail "
                            f"at height = {um(height)}")
        for key in BOTTOM_BANDS:
            low = bands[key][0]
            if low < -EDGE_REACH:
                refuse(key, f"starts at {um(low)}, more than {um(EDGE_REACH)} past the VGND rail")

        # pwell is drawn only to carry the VNB label, so it need not reach the rail
        if bands["nsdm"][0] > 0:
            refuse("nsdm", f"starts at {um(bands['nsdm'][0])}, short of the VGND rail, "
                           f"so it breaks between abutted rows")

    def _check_taps(self, where):
        """Tap diffusions lie inside their own implants, the substrate tap below the well tap, all
        inside the row and clear of the logic implants that the mirrored rows pass across the rails."""
        psdm, nsdm, ptap, ntap = (self.tap_bands[key] for key in TAP_BANDS)
        height = self.height

        def refuse(key, text):
            raise BuildError(f"{where}: tap.{key} {text}")

        for key in TAP_BANDS:
            low, high = self.tap_bands[key]
            if low < 0 or high > height:
                refuse(key, f"[{um(low)}, {um(high)}] leaves the row, 0 to height = {um(height)}")
        if ptap[1] >= ntap[0]:
            refuse("ptap", f"ends at {um(ptap[1])}, not below the start of tap.ntap at {um(ntap[0])}")
        if psdm[1] > nsdm[0]:
            refuse("psdm", f"ends at {um(psdm[1])}, above the start of tap.nsdm at {um(nsdm[0])}")
        for key, implant in (("ptap", "psdm"), ("ntap", "nsdm")):
            low, high = self.tap_bands[key]
            outer = self.tap_bands[implant]
            if low < outer[0] or high > outer[1]:
                refuse(key, f"[{um(low)}, {um(high)}] lies outside tap.{implant} "
                            f"[{um(outer[0])}, {um(outer[1])}]")

        # the mirrored row's nsdm and psdm reach this far across the rails
        below = -self.bands["nsdm"][0]
        above = 2 * height - self.bands["psdm"][1]
        if psdm[0] < below:
            refuse("psdm", f"starts at {um(psdm[0])}, under the nsdm that the row below passes "
                           f"across the VGND rail, up to {um(below)}")
        if nsdm[1] > above:
            refuse("nsdm", f"ends at {um(nsdm[1])}, over the psdm that the row above passes "
                           f"across the VPWR rail, down to {um(above)}")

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
    return Template(path, read_toml(path, "template", BuildError))
