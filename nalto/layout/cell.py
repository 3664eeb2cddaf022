"""Cell assembly: device rows, channel routing, rails, ties, wells and pins,
written as GDS with gdstk.

`draw_cell(subckt)` is the whole generator: placement (place.py), track
assignment (route.py) and the shapes below. Geometry comes only from the
Frame (rule table + measured kit conventions)."""
from dataclasses import dataclass, field
from datetime import datetime

import gdstk

from nalto.layout.access import pin_access_problems
from nalto.layout.frame import LAYERS, Frame, conventions, nm, r, snap_down
from nalto.layout.place import GAP, HintError, from_hint, placements
from nalto.layout.route import PDN_M2_HALF, Grid, Net, RouteError, Router, Store, Term
from nalto.paths import GDS_DIR, NaltoError
from nalto.schematic.netlist import Subckt


GDS_TIMESTAMP = datetime(2026, 1, 1)


@dataclass
class Drawn:
    cell: gdstk.Cell
    width: int                 # nm
    sites: int
    metal2: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    placement: object = None
    tracks: dict = None
    lanes: bool = True         # the contact style (Frame.with_lanes)
    engine: str = "channel"    # "channel" (this module's router) or "metal1" (exact.py)
    route: dict = None         # the exact router's answer: status, deterministic time, optimal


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
        want = "VDD" if m.is_p else "VSS"
        if m.b != want:
            raise NaltoError(f"{sub.name}: {m.name} bulk {m.b}, expected {want}")


class Layout:
    """Column x positions and the per-column facts of one placement."""

    def __init__(self, pl, frame):
        self.pl, self.f = pl, frame
        n = pl.n_slots
        dh = frame.diff_half
        self.kinds = ["d" if i % 2 == 0 else "g" for i in range(n)]
        self.lmax = [0] * n
        for i in range(1, n, 2):
            ls = [nm(s.l) for s in (pl.n[i], pl.p[i]) if s is not None and s is not GAP]
            self.lmax[i] = max(ls or [r("Gat.a")])
        # Activ height at each diffusion column, per row
        self.act = {}
        for row, tag in ((pl.n, "n"), (pl.p, "p")):
            for j in range(0, n, 2):
                ws = [nm(row[k].w) for k in (j - 1, j + 1)
                      if 0 <= k < n and row[k] is not None and row[k] is not GAP]
                self.act[(tag, j)] = max(ws + [2 * dh]) if ws else 0
        # distance from a gate column to its diffusion neighbour
        near = r("Cnt.f") + r("Cnt.a") // 2
        narrow = r("Gat.d") + dh
        xs = [0]
        for i in range(1, n):
            g = i if i % 2 else i - 1        # the gate column of this step
            j = i - 1 if i % 2 else i        # the diffusion column of this step
            d = near
            for row, tag in ((pl.n, "n"), (pl.p, "p")):
                m = row[g]
                if m is not None and m is not GAP and nm(m.w) < self.act[(tag, j)]:
                    d = max(d, narrow)
            xs.append(xs[-1] + self.lmax[g] // 2 + d)
        self.rel = xs
        self.span = xs[-1]

    def need(self):
        f = self.f
        ends = max(f.diff_half, f.seg_overhang, self.lmax[1] // 2 if self.pl.n_slots > 1 else 0)
        return self.span + 2 * ends + 2 * f.edge_margin


def _device_geometry(lay, xs, frame):
    """Activ, row poly and diffusion contacts/pads: [(layer, box, net)]."""
    pl = lay.pl
    dh, half_c = frame.diff_half, r("Cnt.a") // 2
    out, pads = [], {}
    for row, is_p, tag in ((pl.n, False, "n"), (pl.p, True, "p")):
        for i, s in enumerate(row):
            if i % 2 == 0 or s is None or s is GAP:
                continue
            w, L = nm(s.w), nm(s.l)
            if is_p:
                y0, y1 = frame.yp1 - w, frame.yp1
                out.append(("GatPoly", (xs[i] - L // 2, y0 - r("Gat.c"), xs[i] + L // 2, y1 + r("Gat.c")), s.g))
            else:
                y0, y1 = frame.yn0, frame.yn0 + w
                out.append(("GatPoly", (xs[i] - L // 2, y0 - r("Gat.c"), xs[i] + L // 2, y1 + r("Gat.c")), s.g))
            out.append(("Activ", (xs[i - 1] - dh, y0, xs[i + 1] + dh, y1), None))
        for j in range(0, pl.n_slots, 2):
            h = lay.act[(tag, j)]
            if not h:
                continue
            y0, y1 = (frame.yp1 - h, frame.yp1) if is_p else (frame.yn0, frame.yn0 + h)
            out.append(("Activ", (xs[j] - dh, y0, xs[j] + dh, y1), None))
    return out


# placement search budgets: placements tried per padding of 0, 2, 4 ...
# empty slots, per contact style; a count, never seconds, so that the result
# does not depend on the machine. A stale hint in a build falls back to the
# first; `python -m nalto.flow.build --search` takes the second, which only
# costs more on cells that find no route.
SEARCH = (40, 20, 20)
WIDE_SEARCH = (40, 20, 20, 20, 20)


def place_and_route(sub: Subckt, pins, hint=None, patience=4, max_tries=SEARCH, log=None):
    """With a placement hint (place.from_hint, plus its contact style), route
    that placement; if the hint is stale or does not route, search (and say
    so through `log`). The search runs once per contact style (Frame) and
    keeps the better cell: narrowest first; among equally narrow ones,
    fewest Metal2 nets."""
    ndev = [m for m in sub.devices if not m.is_p]
    pdev = [m for m in sub.devices if m.is_p]
    wn, wp = max(nm(m.w) for m in ndev), max(nm(m.w) for m in pdev)
    if not Frame(wn, wp).tracks:
        raise NaltoError(f"{sub.name}: devices too wide, no channel track left")
    if hint is not None:
        frame = Frame(wn, wp, hint.get("lanes", True))
        try:
            pl = from_hint(hint, ndev, pdev)
            lay = Layout(pl, frame)
            res = _try(sub, pl, lay, frame, -(-lay.need() // frame.site), pins)
            why = None if res is not None else "it does not route"
        except HintError as exc:
            res, why = None, f"stale hint: {exc}"
        if res is not None:
            res["frame"] = frame
            return res
        if log:
            log(f"{sub.name}: placement hint not used ({why}); searching")
    cands = placements(ndev, pdev, pins)
    best, tried, seconds = None, 0, 0.0
    for lanes in (True, False):
        res, n, s = _search(sub, pins, Frame(wn, wp, lanes), cands, patience, max_tries)
        tried, seconds = tried + n, seconds + s
        if res is not None and (best is None or _key(res) < _key(best)):
            best = res
    if best is None:
        raise NaltoError(f"{sub.name}: no placement routes on {len(Frame(wn, wp).tracks)} tracks "
                         f"({tried} tried, {seconds:.0f} s)")
    return best


def _key(res):
    """One Metal2 net costs as much as one site."""
    return (res["sites"] + len(res["metal2"]), len(res["metal2"]), res["sites"])


def _search(sub, pins, frame, cands, patience, max_tries):
    """Candidates come in order of channel density, width and estimated
    wire length; after the first routed one, `patience` more are tried.
    The budget is a count of placements (`max_tries`, one entry per padding
    of 0, 2, 4 ... empty slots), so the result does not depend on machine
    load. Returns (best result or None, placements tried, seconds)."""
    import time
    t0 = time.monotonic()
    best, since_best, tried = None, 0, 0
    for pad, budget in zip(range(0, 2 * len(max_tries), 2), max_tries):
        tried_here = 0
        for pl in cands:
            if pad:
                pl = pl.padded(pad)
            lay = Layout(pl, frame)
            sites = -(-lay.need() // frame.site)
            if best is not None:
                if sites >= _key(best)[0] or since_best >= patience:
                    break
            if tried_here >= budget:
                break
            tried += 1
            tried_here += 1
            since_best += best is not None
            res = _try(sub, pl, lay, frame, sites, pins)
            if res is None:
                continue
            if best is None or _key(res) < _key(best):
                best, since_best = res, 0
        if best is not None:
            break
    if best is not None:
        best["frame"] = frame
    return best, tried, time.monotonic() - t0


def _try(sub, pl, lay, frame, sites, pins):
    width = sites * frame.site
    x0 = snap_down((width - lay.span) // 2)
    xs = [x0 + v for v in lay.rel]
    geo = _device_geometry(lay, xs, frame)
    nets = collect_nets(pl, lay, xs, frame, pins)
    lp = {"yn": sum(frame.pad(False, frame.wn)) // 2, "yp": sum(frame.pad(True, frame.wp)) // 2,
          "gn_top": frame.yn1, "gp_bot": frame.yp0}
    grid = Grid(frame, xs, lay.kinds, width, lp)
    grid.lmax = lay.lmax
    grid.pads = {}
    base = Store()
    base_nodes = {}
    router = Router(grid, nets, base)
    for layer, box, net in geo:
        if layer != "Activ":
            base.add(layer, box, net)
    H = frame.height
    rh = frame.rail_half
    base.add("Metal1", (0, -rh, width, rh), "VSS")
    base.add("Metal1", (0, H - rh, width, H + rh), "VDD")
    # the rails are wide: other Metal1 keeps M1.e from them, not M1.b; a
    # keep-out band along each rail (never drawn) adds the difference
    wide = r("M1.e") - r("M1.b")
    base.add("Metal1.keep", (0, rh, width, rh + wide), None)
    base.add("Metal1.keep", (0, H - rh - wide, width, H - rh), None)
    # a block's power grid drops via stacks on the rails (Via1 cuts and a
    # 0.29 um tall Metal2 pad centred on the rail, OpenROAD pdngen under each
    # TopMetal1 stripe); the cell's Metal2 and Via1 keep their spacing to them
    for yc in (0, H):
        base.add("Metal2.keep", (0, yc - PDN_M2_HALF, width, yc + PDN_M2_HALF), None)
        base.add("Via1.keep", (0, yc - r("V1.a") // 2, width, yc + r("V1.a") // 2), None)
    half_c = r("Cnt.a") // 2
    for name, n in nets.items():
        for t in n.terms:
            if t.kind in ("nd", "pd"):
                lev = 0 if t.kind == "nd" else grid.L
                grid.pads[(t.col, lev)] = t.pad
                for cy in t.conts:
                    base.add("Cont", (t.x - half_c, cy, t.x + half_c, cy + r("Cnt.a")), name)
            for lay_, b in router.term_geometry(t):
                base.add(lay_, b, name)
            if n.fixed:
                if t.kind == "nd" and name == "VSS":
                    base.add("Metal1", (t.x - grid.hm, 0, t.x + grid.hm, t.pad[1]), name)
                elif t.kind == "pd" and name == "VDD":
                    base.add("Metal1", (t.x - grid.hm, t.pad[0], t.x + grid.hm, H), name)
                else:
                    return None
            for node in router.term_nodes(t):
                base_nodes[node] = name
    router.base_nodes = base_nodes
    store = router.solve()
    if store is None:
        return None
    # each pin's box is its landing strip (route.Grid.access)
    pin_boxes = {p: next(b for lay, b in grid.access(*router.access[p][1:], router.access[p][0])
                         if lay == "Metal1") for p in pins}
    # a pin a block router cannot reach makes the placement useless (DRT-0073)
    if pin_access_problems(store, pin_boxes, lambda n, b: _metal1_island(store, n, b),
                           width, frame.height):
        return None
    metal2 = sorted({n for b, n in store.boxes.get("Metal2", ())})
    return {"pl": pl, "xs": xs, "width": width, "sites": sites, "store": store,
            "geo": geo, "pins": pin_boxes, "metal2": metal2, "nets": nets}


def collect_nets(pl, lay, xs, frame, pins, rails=("VDD", "VSS")):
    """Terminals of every net (rails included, as fixed nets)."""
    nets = {}

    def net(name):
        return nets.setdefault(name, Net(name, pin=name in pins, fixed=name in rails))

    def slot(row, i):
        s = row[i] if 0 <= i < len(row) else None
        return None if s is GAP else s

    uses = {}
    for row in (pl.n, pl.p):
        for i in range(0, pl.n_slots, 2):
            s = slot(row, i)
            if s is not None:
                uses[s] = uses.get(s, 0) + 1
    for row, tag, is_p in ((pl.n, "n", False), (pl.p, "p", True)):
        for i in range(0, pl.n_slots, 2):
            s = slot(row, i)
            if s is None:
                continue
            if s in rails or uses[s] > 1 or s in pins or any(
                    slot(r_, k) is not None and slot(r_, k).g == s
                    for r_ in (pl.n, pl.p) for k in range(1, pl.n_slots, 2)):
                w = lay.act[(tag, i)]
                net(s).terms.append(Term(tag + "d", i, xs[i], frame.pad(is_p, w),
                                         tuple(frame.contacts(is_p, w))))
    for i in range(1, pl.n_slots, 2):
        gn, gp = slot(pl.n, i), slot(pl.p, i)
        if gn is not None and gp is not None and gn.g == gp.g:
            # poly from the end cap of the N device to that of the P device
            net(gn.g).terms.append(Term("g", i, xs[i], ytop=(
                min(frame.yn1, frame.yn0 + nm(gn.w) + r("Gat.c")),
                max(frame.yp0, frame.yp1 - nm(gp.w) - r("Gat.c")))))
            continue
        if gn is not None:
            net(gn.g).terms.append(Term("ng", i, xs[i], ytop=frame.yn0 + nm(gn.w) + r("Gat.c")))
        if gp is not None:
            net(gp.g).terms.append(Term("pg", i, xs[i], ytop=frame.yp1 - nm(gp.w) - r("Gat.c")))
    for name, n in nets.items():
        if not n.fixed and any(t.kind in ("g", "ng", "pg") for t in n.terms) and name in rails:
            raise RouteError(f"gate tied to {name}")
    return nets


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _metal1_island(store, net, seed):
    """The net's Metal1 boxes connected (on Metal1 alone) to the box `seed`:
    the pin is that island, not pieces joined only through poly or Metal2."""
    boxes = [mb for mb, n in store.boxes.get("Metal1", ()) if n == net]
    island, todo = [], [seed]
    while todo:
        cur = todo.pop()
        for mb in boxes:
            if mb not in island and _touch(cur, mb):
                island.append(mb)
                todo.append(mb)
    return island or [seed]


def draw_cell(sub: Subckt, hint=None, log=None, budget=SEARCH) -> Drawn:
    _check_devices(sub)
    pins = [p for p in sub.pins if p not in ("VDD", "VSS")]
    res = place_and_route(sub, pins, hint=hint, log=log, max_tries=budget)
    frame, pl, width, sites = res["frame"], res["pl"], res["width"], res["sites"]
    cell = gdstk.Cell(sub.name)
    S = Shapes(cell)
    H = frame.height
    half_c = r("Cnt.a") // 2
    for layer, box, _ in res["geo"]:
        if layer == "Activ":
            S.rect(layer, *box)
    for layer, items in res["store"].boxes.items():
        if layer.endswith((".keep", ".corr")):
            continue          # keep-outs are promises to the block router, not shapes
        for b, n in items:
            S.rect(layer, *b)
    # the pin shape is all of the pin net's Metal1 (as in the kit's cells), so a
    # router may land a via anywhere on it and none of it hides in the OBS
    for name, b in res["pins"].items():
        for mb in _metal1_island(res["store"], name, b):
            S.rect("Metal1.pin", *mb)
        S.label(name, (b[0] + b[2]) // 2, (b[1] + b[3]) // 2)
        # the pin net's Metal2 is pin too (LEF PORT on Metal2): a block router
        # lands on it, and does not take it for an obstruction beside the pin
        for mb, n in res["store"].boxes.get("Metal2", ()):
            if n == name:
                S.rect("Metal2.pin", *mb)
    # internal nets are named too (text only, no pin shape): KLayout LVS then
    # matches them by name instead of guessing between symmetric nets (the
    # p1/p2 pair of new-static TH22 was matched crosswise); a label on the
    # wrong net makes LVS fail, so the names only add constraints
    named = set(res["pins"]) | {"VDD", "VSS"}
    for b, n in sorted(res["store"].boxes.get("Metal1", ()), key=lambda t: (t[1], t[0])):
        if n not in named:
            named.add(n)
            S.label(n, (b[0] + b[2]) // 2, (b[1] + b[3]) // 2)

    _draw_frame(S, frame, width)

    metal2 = res["metal2"]
    notes = [f"{len(frame.tracks)} channel tracks, {len(res['nets']) - 2} signal nets, "
             f"{pl.merged} shared poly columns, Metal2: {', '.join(metal2) or 'none'}, "
             f"{'one contact per column and lanes over the rows' if frame.with_lanes else 'contact stacks'}"]
    return Drawn(cell, width, sites, metal2, notes, pl, None, frame.with_lanes)


def _draw_frame(S, frame, width):
    """Rails, ties, wells and the boundary (measured kit conventions)."""
    c = conventions()
    H, rh, half_c = frame.height, frame.rail_half, r("Cnt.a") // 2
    for name, yc in (("VSS", 0), ("VDD", H)):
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


def metal2_shapes(gds, cell: str) -> dict:
    """{"Metal2": n, "Via1": n} of a cell's GDS, shapes on drawing and pin
    datatypes alike; only layers that have shapes are listed."""
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == cell)
    counts = {}
    for name in ("Metal2", "Metal2.pin", "Via1"):
        lay, dt = LAYERS[name]
        n = len(top.get_polygons(layer=lay, datatype=dt))
        if n:
            key = name.split(".")[0]
            counts[key] = counts.get(key, 0) + n
    return counts


def draw_cell_metal1(sub: Subckt, hint=None, log=None) -> Drawn:
    """The Metal1-only engine (template.py, exact.py): route the hint's
    placement; if it is stale or does not route, search (and say so)."""
    from nalto.layout import exact
    from nalto.layout.template import Template
    _check_devices(sub)
    pins = [p for p in sub.pins if p not in ("VDD", "VSS")]
    ndev = [m for m in sub.devices if not m.is_p]
    pdev = [m for m in sub.devices if m.is_p]
    tmpl = Template(max(nm(m.w) for m in ndev), max(nm(m.w) for m in pdev))
    res = None
    if hint is not None:
        try:
            res = exact.route_placement(sub, from_hint(hint, ndev, pdev), tmpl, pins)
            why = f"it does not route ({res.status} {res.why})".strip()
        except HintError as exc:
            why = f"stale hint: {exc}"
        if res is not None and res.status != "routed":
            res = None
        if res is None and log:
            log(f"{sub.name}: placement hint not used ({why}); searching")
    if res is None:
        res = exact.search(sub, tmpl, pins, log=log)
    cell = exact.draw(sub, res)
    nets = sorted({n for _, _, n in res.shapes} - {"VDD", "VSS"})
    notes = [f"Metal1 and poly only: {len(tmpl.m1_levels)} Metal1 tracks, {len(nets)} signal nets, "
             f"route {'optimal' if res.optimal else 'not proven optimal'} after {res.dt:.1f} "
             f"deterministic time units"]
    route = {"status": res.status, "dt": round(res.dt, 2), "optimal": res.optimal}
    return Drawn(cell, res.grid.width, res.sites, [], notes, res.pl, None, None,
                 "metal1", route)


def write_gds(sub: Subckt, out=None, hint=None, log=None, budget=SEARCH, engine="channel") -> tuple:
    if engine == "metal1":
        drawn = draw_cell_metal1(sub, hint=hint, log=log)
    else:
        drawn = draw_cell(sub, hint=hint, log=log, budget=budget)
    out = out or GDS_DIR / f"{sub.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(drawn.cell)
    tmp = out.with_name(out.name + ".tmp")
    # a fixed timestamp: the same cell gives the same GDS bytes on every build
    lib.write_gds(str(tmp), timestamp=GDS_TIMESTAMP)
    tmp.replace(out)
    return out, drawn
