"""The cell frame: every coordinate of the row template, derived from the rule
table (rules.yaml) and the measured kit conventions (conventions.json).

All lengths are integer nanometres so that sums stay on the 5 nm grid."""
import json
import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from nalto.layout.rules import rule

CONVENTIONS_FILE = Path(__file__).with_name("conventions.json")

# Kit layer names -> (GDS layer, datatype), as in libs.tech/klayout/tech/sg13g2.map
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Via1": (19, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


def nm(um: float) -> int:
    return int(round(um * 1000))


def r(name: str) -> int:
    """A rule value in nm."""
    return nm(rule(name))


@lru_cache(maxsize=None)
def conventions() -> dict:
    return json.loads(CONVENTIONS_FILE.read_text())


def snap_up(v: int) -> int:
    g = r("grid")
    return int(math.ceil(v / g) * g)


def snap_down(v: int) -> int:
    g = r("grid")
    return int(math.floor(v / g) * g)


def contact_stack(lo: int, hi: int) -> list:
    """Contacts (bottom y of each) that fit in Activ [lo, hi], centred."""
    cnt, space, encl = r("Cnt.a"), r("Cnt.b"), r("Cnt.c")
    room = hi - lo - 2 * encl
    n = max(1, (room + space) // (cnt + space))
    span = n * cnt + (n - 1) * space
    first = snap_down(lo + (hi - lo - span) // 2)
    return [first + i * (cnt + space) for i in range(n)]


@dataclass(frozen=True)
class Frame:
    """Vertical template of a cell for given NMOS/PMOS row widths (nm).

    Two contact styles: with lanes (the default), one contact per diffusion
    column at the channel end of its Activ and a Metal1 lane over each row;
    without, a centred stack of contacts under a vertical pad, as the kit's
    cells do. Which one routes a cell better depends on the cell, so the
    placement search tries both and the placement hint records the choice."""
    wn: int
    wp: int
    with_lanes: bool = True

    # ---- rows and rails (measured kit conventions) ----
    @property
    def height(self):
        return nm(conventions()["row_height"])

    @property
    def site(self):
        return nm(conventions()["site_width"])

    @property
    def rail_half(self):
        return nm(conventions()["rail_width"]) // 2

    # ---- NMOS row: as low as the VSS tie, its pSD and the gate end cap allow ----
    @property
    def yn0(self):
        c = conventions()
        tie_top = nm(c["tie_activ_y"]["vss"][1])
        psd_top = nm(c["psd_tie"]["y_high"])
        low = max(tie_top + r("Gat.d") + r("Gat.c"),   # poly end cap clears the tie
                  psd_top + r("pSD.j"),                 # NFET gate away from pSD
                  psd_top + r("pSD.d"))                 # N+ Activ away from pSD
        if self.with_lanes:
            # the pads (one contact at the top of the Activ) clear the lane
            # over the row, which keeps M1.e from the wide VSS rail
            pad_bottom = self._n_lane_y() + r("M1.a") // 2 + r("M1.b")
            low = max(low, pad_bottom + r("Cnt.a") + r("Cnt.c") - self.wn)
        return snap_up(low)

    def _n_lane_y(self):
        return snap_up(self.rail_half + r("M1.e") + r("M1.a") // 2)

    @property
    def yn1(self):
        return self.yn0 + self.wn

    # ---- PMOS row: as high as the VDD tie and the pSD enclosure allow ----
    @property
    def yp1(self):
        c = conventions()
        tie_bot = nm(c["tie_activ_y"]["vdd"][0])
        psd_top = nm(c["psd_pmos"][0]["y_high"])
        return snap_down(min(psd_top - r("pSD.i"),                 # pSD encloses the PFET gate
                             psd_top - r("pSD.c"),
                             tie_bot - r("Gat.d") - r("Gat.c")))   # poly end cap clears the tie

    @property
    def yp0(self):
        return self.yp1 - self.wp

    # ---- contacts in the diffusion columns ----
    def contacts(self, is_p: bool, w: int) -> list:
        """Contacts (bottom y) of a diffusion column whose Activ is w tall
        (against the row's rail side). With lanes: one, at the channel end,
        leaving the rest of the row to the lane; else a centred stack."""
        if not self.with_lanes:
            if is_p:
                return contact_stack(self.yp1 - w, self.yp1)
            return contact_stack(self.yn0, self.yn0 + w)
        if is_p:
            return [self.yp1 - w + r("Cnt.c")]
        return [self.yn0 + w - r("Cnt.c") - r("Cnt.a")]

    def pad(self, is_p: bool, w: int):
        """Metal1 pad over a column's contacts: (y0, y1). With lanes the
        Metal1 end caps (M1.c1) are to the left and right (pad_half_x) and
        the enclosure above and below is M1.c = 0, so the pad is no taller
        than the contact; a stack has its end caps above and below."""
        if not self.with_lanes:
            cs = self.contacts(is_p, w)
            return cs[0] - r("M1.c1"), cs[-1] + r("Cnt.a") + r("M1.c1")
        c = self.contacts(is_p, w)[0]
        return c, c + r("Cnt.a")

    @property
    def pad_half_x(self):
        if not self.with_lanes:
            return r("M1.a") // 2
        return r("Cnt.a") // 2 + r("M1.c1")

    # ---- Metal1 lanes over the rows, between the pads and the rails ----
    @property
    def lanes(self) -> dict:
        """{"n": y, "p": y} of a horizontal Metal1 lane over each row (the
        side away from the channel), where one fits between the rail and
        the full-width pads; a lane that does not fit is left out."""
        half_w, space = r("M1.a") // 2, r("M1.b")
        out = {}
        if not self.with_lanes:
            return out
        y = self._n_lane_y()             # yn0 leaves the room (see there)
        if y + half_w + space <= self.pad(False, self.wn)[0]:
            out["n"] = y
        y = snap_up(self.pad(True, self.wp)[1] + space + half_w)
        if y + half_w <= self.height - self.rail_half - r("M1.e"):
            out["p"] = y
        return out

    # ---- horizontal Metal1 tracks in the channel between the rows ----
    @property
    def track_pitch(self):
        return r("M1.a") + r("M1.b")

    @property
    def tracks(self) -> list:
        half_w, half_c = r("M1.a") // 2, r("Cnt.a") // 2
        lo = max(self.pad(False, self.wn)[1] + r("M1.b") + half_w,
                 self.yn1 + r("Cnt.e") + half_c,                  # poly contact vs Activ
                 self.yn1 + r("Gat.d") + r("Cnt.d") + half_c)      # poly pad vs Activ
        hi = min(self.pad(True, self.wp)[0] - r("M1.b") - half_w,
                 self.yp0 - r("Cnt.e") - half_c,
                 self.yp0 - r("Gat.d") - r("Cnt.d") - half_c)
        lo, hi = snap_up(lo), snap_down(hi)
        n = (hi - lo) // self.track_pitch + 1 if hi >= lo else 0
        if n < 2:
            return [lo] if n else []
        # as many tracks as fit at the minimum pitch, spread over the whole
        # channel: the spare room goes between the tracks, so that a pin's
        # landing strip or a via pad (0.21 um of Metal1, taller than a 0.16 um
        # wire) still keeps the Metal1 space to a wire on the next track
        pitch = snap_down((hi - lo) // (n - 1))
        return [lo + i * pitch for i in range(n)]

    # ---- horizontal template ----
    @property
    def slot_pitch(self):
        """Half of the contacted gate pitch: gate and diffusion slots alternate."""
        return (r("Gat.a") + 2 * r("Cnt.f") + r("Cnt.a")) // 2

    @property
    def diff_half(self):
        """Activ half-width around a diffusion contact."""
        return r("Cnt.a") // 2 + r("Cnt.c")

    @property
    def seg_overhang(self):
        """Metal1 segment end beyond a terminal centre (contact + end cap)."""
        return r("Cnt.a") // 2 + r("M1.c1")

    @property
    def edge_margin(self):
        """Nothing of ours closer than half a spacing to the cell edge, so the
        cell abuts itself, its mirror and the kit's cells (kit shapes keep at
        least the same)."""
        psd_overhang = -nm(conventions()["psd_pmos"][0]["x_low"])
        return max(max(r("Act.b"), r("M1.b"), r("Gat.b")) // 2,
                   r("pSD.c") - psd_overhang)     # the pSD strip encloses P+ Activ

    @property
    def poly_pad(self):
        return r("Cnt.a") + 2 * r("Cnt.d")

    @property
    def pin_min_len(self):
        """A pin must hold the Metal1 minimum area and room for a block
        router's Via1 (Metal1 pad 0.29 um wide in sg13g2_tech.lef) on any
        Metal2 track: one track pitch plus the pad."""
        area_len = snap_up(int(math.ceil(rule("M1.d") * 1e6 / r("M1.a"))))
        return max(area_len, nm(conventions()["m2_pitch"]) + 290)
