"""The Metal1-only row template: every coordinate the exact router
(exact.py) routes on, derived from the rule table (rules.yaml, by rule
name) and the measured kit conventions (conventions.json).

Unlike the channel template of frame.py, Metal1 tracks run over the whole
cell height at the Metal1 pitch, over the diffusion rows too; the
diffusion rows sit against the gap between them (N Activ top-aligned, P
Activ bottom-aligned), so that a narrow keeper device still reaches a
contact line; gate contacts go wherever their poly pad clears Activ: in the
gap and above the P row. All lengths are integer nanometres."""
from dataclasses import dataclass
from functools import cached_property

from nalto.layout.frame import Frame, conventions, nm, r, snap_down, snap_up
from nalto.paths import NaltoError


@dataclass(frozen=True)
class Template(Frame):
    """Rows, Metal1 levels, contact lines and poly levels for NMOS/PMOS
    row widths wn/wp (nm). Frame gives the rails, the site, the slot pitch
    and the edge margin."""
    with_lanes: bool = False

    # ---- Metal1 levels at the cell's bottom and top: M1.e from the rails ----
    @property
    def pitch(self):
        return r("M1.a") + r("M1.b")                       # 0.34: one wire, one space

    @property
    def m1_low(self):
        return snap_up(self.rail_half + r("M1.e") + r("M1.a") // 2)

    @property
    def m1_high(self):
        return snap_down(self.height - self.rail_half - r("M1.e") - r("M1.a") // 2)

    @property
    def _cont_clear(self):
        """Centre of a gate contact to Activ: the contact keeps Cnt.e and its
        poly pad (Cnt.d around the contact) keeps Gat.d."""
        return r("Cnt.a") // 2 + max(r("Cnt.e"), r("Cnt.d") + r("Gat.d"))

    @property
    def _diff_in(self):
        """Centre of a diffusion contact to its Activ edge (Cnt.c)."""
        return r("Cnt.a") // 2 + r("Cnt.c")

    # ---- N row: its contact line one pitch above the lowest track ----
    @property
    def n_contact_lines(self):
        return [self.m1_low + self.pitch]

    @property
    def yn1(self):
        return self.n_contact_lines[0] + self._diff_in

    @property
    def yn0(self):
        low = self.yn1 - self.wn
        c = conventions()
        floor = max(nm(c["tie_activ_y"]["vss"][1]) + r("Gat.d") + r("Gat.c"),   # gate end cap clears the tie
                    nm(c["psd_tie"]["y_high"]) + r("pSD.j"),                   # NFET gate away from pSD
                    nm(c["psd_tie"]["y_high"]) + r("pSD.d"))
        if low < floor:
            raise NaltoError(f"NMOS width {self.wn} nm does not fit the Metal1 template")
        return low

    # ---- P row: under a gate-contact line on the top track ----
    @property
    def yp1(self):
        return snap_down(self.m1_high - self._cont_clear)

    @property
    def yp0(self):
        return self.yp1 - self.wp

    @property
    def p_contact_lines(self):
        lo = self.yp0 + self._diff_in
        lines = [lo]
        if lo + self.pitch <= self.yp1 - self._diff_in:
            lines.append(lo + self.pitch)
        return lines

    @property
    def gap_gate_lines(self):
        """Gate-contact lines between the rows, one pitch apart from the
        lowest that clears the N Activ, while the line clears the P Activ and
        leaves a pitch below the lower P contact line."""
        y, out = snap_up(self.yn1 + self._cont_clear), []
        while y <= self.yp0 - self._cont_clear and y <= self.p_contact_lines[0] - self.pitch:
            out.append(y)
            y += self.pitch
        if not out:
            raise NaltoError("no gate-contact line fits between the rows")
        return out

    @property
    def gate_lines(self):
        return self.gap_gate_lines + [self.m1_high]

    @cached_property
    def m1_levels(self):
        """Every horizontal Metal1 track, bottom to top."""
        levels = sorted({self.m1_low, *self.n_contact_lines, *self.gap_gate_lines,
                         *self.p_contact_lines, self.m1_high})
        for a, b in zip(levels, levels[1:]):
            if b - a < self.pitch:
                raise NaltoError(f"Metal1 levels {a} and {b} closer than the pitch")
        return levels

    @cached_property
    def poly_levels(self):
        """Where poly may run along the row outside Activ (Gat.d from it):
        under the N row, on the gate-contact lines in the gap, on the top
        line."""
        h = r("Gat.a") // 2
        under = snap_down(self.yn0 - r("Gat.d") - h)
        tie_top = nm(conventions()["tie_activ_y"]["vss"][1])
        levels = [under] if under - h - tie_top >= r("Gat.d") else []
        return levels + self.gate_lines

    # ---- a device's Activ and gate poly, rows aligned to the gap ----
    def activ_y(self, is_p, w):
        return (self.yp0, self.yp0 + w) if is_p else (self.yn1 - w, self.yn1)

    def gate_y(self, is_p, w):
        y0, y1 = self.activ_y(is_p, w)
        return y0 - r("Gat.c"), y1 + r("Gat.c")

    def describe(self) -> str:
        um = lambda v: f"{v / 1000:.3f}"
        return (f"N Activ {um(self.yn0)}-{um(self.yn1)}, P Activ {um(self.yp0)}-{um(self.yp1)}; "
                f"Metal1 levels {' '.join(um(y) for y in self.m1_levels)}; "
                f"N contacts {' '.join(um(y) for y in self.n_contact_lines)}, "
                f"P contacts {' '.join(um(y) for y in self.p_contact_lines)}, "
                f"gate contacts {' '.join(um(y) for y in self.gate_lines)}; "
                f"poly levels {' '.join(um(y) for y in self.poly_levels)}")
