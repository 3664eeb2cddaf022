"""Cell assembly: device rows, channel routing, rails, ties, wells and pins,
written as GDS with gdstk.

`draw_cell(subckt)` is the whole generator: placement (place.py), track
assignment (route.py) and the shapes below. Geometry comes only from the
Frame (rule table + measured kit conventions)."""
from dataclasses import dataclass, field

import gdstk

from nalto.layout.frame import LAYERS, Frame, conventions, nm, r, snap_down
from nalto.layout.place import GAP, placements
from nalto.layout.route import RouteError, Router, collect_nets
from nalto.paths import GDS_DIR, NaltoError
from nalto.schematic.netlist import Subckt


@dataclass
class Drawn:
    cell: gdstk.Cell
    width: int                 # nm
    sites: int
    metal2: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    placement: object = None
    tracks: dict = None


class Shapes:
    """Rectangles per kit layer, in nm."""

    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        lay, dt = LAYERS[layer]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=lay, datatype=dt))

    def square(self, layer, cx, cy, size):
        self.rect(layer, cx - size // 2, cy - size // 2, cx + size // 2, cy + size // 2)

    def label(self, text, x, y, layer="Metal1.text"):
        lay, dt = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=lay, texttype=dt))


def _check_devices(sub: Subckt):
    for m in sub.devices:
        if m.ng != 1:
            raise NaltoError(f"{sub.name}: {m.name} has ng={m.ng}; fingers are not drawn yet")
        if nm(m.l) != r("Gat.a"):
            raise NaltoError(f"{sub.name}: {m.name} L={m.l}u; this row template draws L={r('Gat.a')/1000}u only")
        want = "VDD" if m.is_p else "VSS"
        if m.b != want:
            raise NaltoError(f"{sub.name}: {m.name} bulk {m.b}, expected {want}")


def place_and_route(sub: Subckt, pins, patience=150, time_limit=120.0):
    """Narrowest cell first; among equally narrow ones, fewest Metal2 nets.
    Candidates come in order of width and estimated routability; after the
    first routed one, `patience` more of the same width are tried."""
    import time
    ndev = [m for m in sub.devices if not m.is_p]
    pdev = [m for m in sub.devices if m.is_p]
    frame = Frame(max(nm(m.w) for m in ndev), max(nm(m.w) for m in pdev))
    if not frame.tracks:
        raise NaltoError(f"{sub.name}: devices too wide, no channel track left")
    sp = frame.slot_pitch
    best, since_best, t0 = None, 0, time.monotonic()
    for pl in placements(ndev, pdev, pins):
        need = (pl.n_slots - 1) * sp + 2 * max(frame.diff_half, frame.seg_overhang) + 2 * frame.edge_margin
        sites = -(-need // frame.site)
        if best is not None and (sites > best[4] or since_best >= patience):
            break
        if time.monotonic() - t0 > time_limit:
            break
        since_best += best is not None
        width = sites * frame.site
        x0 = snap_down((width - (pl.n_slots - 1) * sp) // 2)
        try:
            nets = collect_nets(pl, frame, lambda i, x0=x0: x0 + i * sp, pins)
            router = Router(frame, nets, width, frame.height)
            sol = router.solve(budget=5000, max_m2=None if best is None else best[-1] - 1)
        except RouteError:
            continue
        if sol is None:
            continue
        n_m2 = sum(c[0].startswith("m2") for c, _ in sol.values())
        if best is None or n_m2 < best[-1]:
            best = (pl, nets, sol, width, sites, x0, n_m2)
            since_best = 0
        if n_m2 == 0:
            break
    if best is None:
        raise NaltoError(f"{sub.name}: no placement routes on {len(frame.tracks)} tracks "
                         f"within {time_limit:.0f} s")
    return (frame,) + best[:-1]


def draw_cell(sub: Subckt) -> Drawn:
    _check_devices(sub)
    pins = [p for p in sub.pins if p not in ("VDD", "VSS")]
    frame, pl, nets, sol, width, sites, x0 = place_and_route(sub, pins)
    sp = frame.slot_pitch

    def x_of(i):
        return x0 + i * sp

    cell = gdstk.Cell(sub.name)
    S = Shapes(cell)
    H = frame.height
    dh = frame.diff_half
    half_c = r("Cnt.a") // 2

    # ---- device rows: Activ per transistor, poly over the rows ----
    for row, is_p in ((pl.n, False), (pl.p, True)):
        for i, s in enumerate(row):
            if i % 2 == 0 or s is None or s is GAP:
                continue
            w = nm(s.w)
            y0, y1 = (frame.yp1 - w, frame.yp1) if is_p else (frame.yn0, frame.yn0 + w)
            S.rect("Activ", x_of(i - 1) - dh, y0, x_of(i + 1) + dh, y1)
            lo, hi = (frame.yp0, frame.yp1 + r("Gat.c")) if is_p else (frame.yn0 - r("Gat.c"), frame.yn1)
            S.rect("GatPoly", x_of(i) - r("Gat.a") // 2, lo, x_of(i) + r("Gat.a") // 2, hi)

    # ---- diffusion contacts (per terminal) and all routed geometry ----
    metal2 = []
    for name, (choice, geo) in sol.items():
        n = nets[name]
        for t in n.terms:
            if t.kind in ("nd", "pd"):
                for cy in t.conts:
                    S.rect("Cont", t.x - half_c, cy, t.x + half_c, cy + r("Cnt.a"))
        for layer, boxes in geo.boxes.items():
            for b in boxes:
                S.rect(layer, *b)
        if choice[0].startswith("m2"):
            metal2.append(name)
        pin = getattr(geo, "pin", None)
        if pin:
            S.rect("Metal1.pin", *pin)
            S.label(name, (pin[0] + pin[2]) // 2, (pin[1] + pin[3]) // 2)

    # ---- rails, ties, wells (measured kit conventions) ----
    c = conventions()
    rh = frame.rail_half
    for name, yc in (("VSS", 0), ("VDD", H)):
        S.rect("Metal1", 0, yc - rh, width, yc + rh)
        S.rect("Metal1.pin", 0, yc - rh, width, yc + rh)
        S.label(name, width // 2, yc)
    for key in ("vss", "vdd"):
        y0, y1 = (nm(v) for v in c["tie_activ_y"][key])
        S.rect("Activ", 0, y0, width, y1)
        for cy0, cy1 in c["tie_cont_y"][key]:
            x = frame.site // 2
            while x + half_c <= width:
                S.rect("Cont", x - half_c, nm(cy0), x + half_c, nm(cy1))
                x += frame.site
    pt = c["psd_tie"]
    S.rect("pSD", nm(pt["x_low"]), nm(pt["y_low"]), width + nm(pt["x_high_minus_width"]), nm(pt["y_high"]))
    pp = c["psd_pmos"][0]
    S.rect("pSD", nm(pp["x_low"]), nm(pp["y_low"]), width + nm(pp["x_high_minus_width"]), nm(pp["y_high"]))
    ov = nm(c["nwell_overhang_side"])
    S.rect("NWell", -ov, nm(c["nwell_y_low"]), width + ov, H + nm(c["nwell_overhang_top"]))
    S.rect("prBoundary", 0, 0, width, H)

    tracks = {k: v[0] for k, v in sol.items()}
    notes = [f"{len(frame.tracks)} channel tracks, {len(nets) - 2} signal nets, "
             f"{pl.merged} shared poly columns, Metal2: {', '.join(metal2) or 'none'}"]
    return Drawn(cell, width, sites, metal2, notes, pl, tracks)


def write_gds(sub: Subckt, out=None) -> tuple:
    drawn = draw_cell(sub)
    out = out or GDS_DIR / f"{sub.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(drawn.cell)
    tmp = out.with_name(out.name + ".tmp")
    lib.write_gds(str(tmp))
    tmp.replace(out)
    return out, drawn
