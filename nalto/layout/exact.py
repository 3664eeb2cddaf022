"""The Metal1-only cell engine: an exact router on the template grid
(template.py), solved with CP-SAT, and placement screened by routing.

Grid: one column per placement slot (gate and diffusion columns at the
placement's own x, cell.Layout), the template's Metal1 levels and poly
levels. Primitives: Metal1 and poly nodes and the segments between
neighbouring nodes, gate contacts (poly pad, contact, Metal1 pad) on the
gate-contact lines at any column, diffusion contacts on the row's contact
lines, and straps from the lowest/highest track to the rails. Each
primitive is a list of rectangles; which primitives may not be used
together is worked out from those rectangles and the rule table:
  - different nets: no two shapes on one layer nearer than its spacing
    (Euclidean, M1.e to the wide rails);
  - any nets: contacts Cnt.b apart, a diffusion contact Cnt.f from poly;
  - one net: shapes nearer than the spacing that do not touch are joined
    by a primitive that touches both and leaves no notch, or are not used
    together;
  - a primitive that cannot keep a rule against fixed geometry (Activ,
    rails, device gates of other nets, the cell edge) is not offered.
The model: one boolean per (net, primitive); each net connected by a
single-commodity flow from one terminal to all others; each pin holds an
access window (a vertical Metal1 bar between two tracks, where a block
router's Via1 pad fits at the centre), windows of different pins a Metal2
run apart; minimise length and contacts. One worker, a fixed seed, bounded
by deterministic time only: a placement routes or is proven not to (or,
past the bound, is undecided, which the build reports as such)."""
from dataclasses import dataclass, field

from nalto.layout.frame import nm, r
from nalto.layout.route import _gap, _touch
from nalto.paths import NaltoError

RAILS = ("VSS", "VDD")
# columns a net may use beyond its leftmost and rightmost terminal
NET_MARGIN = 3
BIN = 1000          # nm: spatial bins of the pair search

# CP-SAT bounds, in deterministic time units (never seconds): the first
# route (feasibility), then the length/contact optimisation from it
FEASIBILITY_DT = 60.0
COST_DT = 5.0
SEED = 0
# the objective, per primitive: wire length in 10 nm steps (poly counts
# twice: it is the more resistive layer) and a fixed price per contact
POLY_WEIGHT = 2
GATE_CONTACT_COST = 30
DIFF_CONTACT_COST = 20
# lazy rule repairs: a drawn route that breaks a rule the pair model did
# not see gets that combination forbidden and is solved again, this many times
REPAIRS = 8



@dataclass
class Prim:
    idx: int
    kind: str                  # m1 po (nodes); m1h m1v poh pov gc dc strap (edges)
    key: tuple                 # node key (nodes) or edge key
    ends: tuple                # node keys an edge joins
    shapes: tuple              # ((layer, (x0, y0, x1, y1)), ...)
    cost: int = 0
    nets: set = None           # nets allowed (None: every net)
    fixed: str = None          # a fixed shape of this net (not a variable)


def _near(a, b, space):
    """Not touching, and nearer than `space` (Euclidean at corners)."""
    if _touch(a, b):
        return False
    dx, dy = _gap(a, b)
    dx, dy = max(dx, 0), max(dy, 0)
    return dx * dx + dy * dy < space * space


def _inside(inner, outer, margin):
    return (inner[0] - outer[0] >= margin and outer[2] - inner[2] >= margin and
            inner[1] - outer[1] >= margin and outer[3] - inner[3] >= margin)


class Grid:
    """The primitives of one placement on the template, and the fixed
    shapes (device gates, Activ, rails)."""

    def __init__(self, sub, pl, lay, tmpl, width, xs, pins):
        self.sub, self.pl, self.lay, self.t = sub, pl, lay, tmpl
        self.width, self.xs, self.pins = width, xs, list(pins)
        self.prims = []
        self.node = {}                 # node key -> prim index (geometric nodes)
        self.terms = {}                # net -> [terminal node keys]
        self.activ = []                # Activ boxes (fixed, no net)
        self.fixed_shapes()
        self.offer()

    # ---- fixed geometry ----
    def fixed_shapes(self):
        t, pl, lay, xs = self.t, self.pl, self.lay, self.xs
        dh = t.diff_half
        self.devices = []              # (layer, box, net) for drawing
        self.gate_y = {}               # (tag, col) -> (y0, y1) of the gate poly
        for row, is_p, tag in ((pl.n, False, "n"), (pl.p, True, "p")):
            for i, s in enumerate(row):
                if i % 2 == 0 or s is None:
                    continue
                w, L = nm(s.w), nm(s.l)
                y0, y1 = t.activ_y(is_p, w)
                g0, g1 = t.gate_y(is_p, w)
                gbox = (xs[i] - L // 2, g0, xs[i] + L // 2, g1)
                self._fixed("GatPoly", gbox, s.g)
                self.devices.append(("GatPoly", gbox, s.g))
                self.gate_y[(tag, i)] = (g0, g1)
                self.terms.setdefault(s.g, []).append(("G", tag, i))
                self.activ.append((xs[i - 1] - dh, y0, xs[i + 1] + dh, y1))
            for j in range(0, pl.n_slots, 2):
                h = lay.act[(tag, j)]
                if h:
                    y0, y1 = t.activ_y(is_p, h)
                    self.activ.append((xs[j] - dh, y0, xs[j] + dh, y1))
        self.device_activ = list(self.activ)
        c = t.height
        rh = t.rail_half
        self.rail_box = {"VSS": (0, -rh, self.width, rh), "VDD": (0, c - rh, self.width, c + rh)}
        from nalto.layout.frame import conventions
        for key in ("vss", "vdd"):
            y0, y1 = (nm(v) for v in conventions()["tie_activ_y"][key])
            self.activ.append((0, y0, self.width, y1))
        for name, box in self.rail_box.items():
            self._fixed("Metal1", box, name)
        # diffusion terminals: a diffusion column needs a contact when its
        # net leaves the column (rail, pin, gate, or another diffusion)
        uses = {}
        for row in (pl.n, pl.p):
            for i in range(0, pl.n_slots, 2):
                if row[i] is not None:
                    uses[row[i]] = uses.get(row[i], 0) + 1
        gates = {s.g for row in (pl.n, pl.p) for i, s in enumerate(row) if i % 2 and s is not None}
        self.diff = {}                 # (tag, col) -> net, for contacted columns
        for row, tag in ((pl.n, "n"), (pl.p, "p")):
            for i in range(0, pl.n_slots, 2):
                s = row[i]
                if s is None:
                    continue
                if s in RAILS or uses[s] > 1 or s in self.pins or s in gates:
                    self.diff[(tag, i)] = s
                    self.terms.setdefault(s, []).append(("D", tag, i))
        for name in RAILS:
            if name in self.terms:
                self.terms[name].append(("R", name))
        for g in gates:
            if g in RAILS:
                raise NaltoError(f"{self.sub.name}: a gate tied to {g} is not drawn")
        self.nets = sorted(self.terms)

    def _fixed(self, layer, box, net):
        p = Prim(len(self.prims), "fixed", ("fixed", layer, box), (), ((layer, box),), fixed=net)
        self.prims.append(p)

    # ---- offered primitives ----
    def _add(self, kind, key, ends, shapes, cost=0, nets=None):
        if not self._valid(kind, shapes):
            return None
        p = Prim(len(self.prims), kind, key, ends, tuple(shapes), cost, nets)
        self.prims.append(p)
        if not ends:
            self.node[key] = p.idx
        return p.idx

    def _valid(self, kind, shapes):
        """Inside the cell (half a spacing from its edge, so it abuts
        anything); poly Gat.d and a gate contact Cnt.e from every Activ."""
        m = self.t.edge_margin
        for layer, b in shapes:
            if layer in ("Metal1", "GatPoly") and kind != "strap" and (
                    b[0] < m or b[2] > self.width - m):
                return False
            if layer == "GatPoly" and any(_dist2(b, a) < r("Gat.d") ** 2 for a in self.activ):
                return False
            if layer == "Cont" and kind == "gc" and any(_dist2(b, a) < r("Cnt.e") ** 2 for a in self.activ):
                return False
        return True

    def offer(self):
        t, xs = self.t, self.xs
        hm, hp, hc, e = r("M1.a") // 2, r("Gat.a") // 2, r("Cnt.a") // 2, r("M1.c1")
        pad = t.poly_pad // 2
        ncol = len(xs)
        lv = t.m1_levels
        # Metal1 nodes and segments
        for c in range(ncol):
            for li, y in enumerate(lv):
                self._add("m1", ("m1", c, li), (), [("Metal1", (xs[c] - hm, y - hm, xs[c] + hm, y + hm))])
        for c in range(ncol):
            for li, y in enumerate(lv):
                if c + 1 < ncol:
                    self._edge("m1h", ("m1", c, li), ("m1", c + 1, li),
                               [("Metal1", (xs[c] - hm, y - hm, xs[c + 1] + hm, y + hm))],
                               (xs[c + 1] - xs[c]) // 10)
                if li + 1 < len(lv):
                    self._edge("m1v", ("m1", c, li), ("m1", c, li + 1),
                               [("Metal1", (xs[c] - hm, y - hm, xs[c] + hm, lv[li + 1] + hm))],
                               (lv[li + 1] - y) // 10)
        # rail straps from the outer tracks
        for c in range(ncol):
            x = xs[c]
            self._edge("strap", ("R", "VSS"), ("m1", c, 0),
                       [("Metal1", (x - hm, 0, x + hm, lv[0] + hm))], lv[0] // 10, nets={"VSS"})
            self._edge("strap", ("m1", c, len(lv) - 1), ("R", "VDD"),
                       [("Metal1", (x - hm, lv[-1] - hm, x + hm, t.height))],
                       (t.height - lv[-1]) // 10, nets={"VDD"})
        # poly nodes, segments along a level, segments up a column (through a
        # device gate where the column has one)
        pv = t.poly_levels
        for c in range(ncol):
            for k, y in enumerate(pv):
                self._add("po", ("po", c, k), (), [("GatPoly", (xs[c] - hp, y - hp, xs[c] + hp, y + hp))])
        for c in range(ncol):
            for k, y in enumerate(pv):
                if c + 1 < ncol:
                    self._edge("poh", ("po", c, k), ("po", c + 1, k),
                               [("GatPoly", (xs[c] - hp, y - hp, xs[c + 1] + hp, y + hp))],
                               POLY_WEIGHT * (xs[c + 1] - xs[c]) // 10)
            # the column's stops, bottom to top: poly levels and device gates
            # (centre, key, bottom, top) of each stop; a segment between two
            # stops covers a poly node whole and overlaps a device gate by hp
            stops = [(y, ("po", c, k), y - hp, y + hp) for k, y in enumerate(pv)]
            for tag in ("n", "p"):
                if (tag, c) in self.gate_y:
                    g0, g1 = self.gate_y[(tag, c)]
                    stops.append(((g0 + g1) // 2, ("G", tag, c), g0 + hp, g1 - hp))
            stops.sort()
            for (ya, ka, _, a1), (yb, kb, b0, _) in zip(stops, stops[1:]):
                if ka[0] == "G" and kb[0] == "G":
                    continue              # N gate to P gate always passes a gap level
                lo = a1 - 2 * hp if ka[0] == "po" else a1
                hi = b0 + 2 * hp if kb[0] == "po" else b0
                self._edge("pov", ka, kb, [("GatPoly", (xs[c] - hp, lo, xs[c] + hp, hi))],
                           POLY_WEIGHT * (yb - ya) // 10)
        # gate contacts: any column, on the gate-contact lines
        for c in range(ncol):
            x = xs[c]
            for y in t.gate_lines:
                k, li = pv.index(y), lv.index(y)
                self._edge("gc", ("po", c, k), ("m1", c, li),
                           [("GatPoly", (x - pad, y - pad, x + pad, y + pad)),
                            ("Cont", (x - hc, y - hc, x + hc, y + hc)),
                            ("Metal1", (x - hc - e, y - hm, x + hc + e, y + hm))], GATE_CONTACT_COST)
        # diffusion contacts on the row's contact lines, inside its Activ
        for (tag, c), net in sorted(self.diff.items()):
            x = xs[c]
            h = self.lay.act[(tag, c)]
            a0, a1 = t.activ_y(tag == "p", h)
            lines = t.p_contact_lines if tag == "p" else t.n_contact_lines
            for y in lines:
                cont = (x - hc, y - hc, x + hc, y + hc)
                if not _inside(cont, (x - t.diff_half, a0, x + t.diff_half, a1), r("Cnt.c")):
                    continue
                self._edge("dc", ("D", tag, c), ("m1", c, lv.index(y)),
                           [("Cont", cont), ("Metal1", (x - hc - e, y - hm, x + hc + e, y + hm))],
                           DIFF_CONTACT_COST, nets={net})

    def _edge(self, kind, a, b, shapes, cost, nets=None):
        for k in (a, b):
            if k[0] in ("m1", "po") and k not in self.node:
                return None
        return self._add(kind, (kind, a, b), (a, b), shapes, cost, nets)


def _dist2(a, b):
    dx, dy = _gap(a, b)
    if dx < 0 and dy < 0:
        return -1
    dx, dy = max(dx, 0), max(dy, 0)
    return dx * dx + dy * dy


SPACE = {"Metal1": "M1.b", "GatPoly": "Gat.b"}


class Pairs:
    """Which primitives interact: per pair, the layers where they touch,
    the layers where they are nearer than the spacing without touching, and
    whether a rule forbids them together whatever their nets."""

    def __init__(self, grid):
        self.g = grid
        self.touch, self.near, self.hard = {}, {}, set()
        space = {k: r(v) for k, v in SPACE.items()}
        reach = max(space.values()) + r("M1.e")
        bins = {}
        for p in grid.prims:
            for layer, b in p.shapes:
                for key in _bins(b, 0):
                    bins.setdefault((layer, key), []).append((p.idx, b))
        rails = {grid.prims[i].idx for i in range(len(grid.prims))
                 if grid.prims[i].fixed in RAILS and grid.prims[i].shapes[0][0] == "Metal1"}
        checks = (("Metal1", "Metal1"), ("GatPoly", "GatPoly"), ("Cont", "Cont"), ("Cont", "GatPoly"))
        for p in grid.prims:
            for layer, b in p.shapes:
                for la, lb in checks:
                    if layer != la:
                        continue
                    seen = set()
                    for key in _bins(b, reach):
                        for q, bq in bins.get((lb, key), ()):
                            if q == p.idx or (q, bq) in seen:
                                continue
                            seen.add((q, bq))
                            self._pair(p, grid.prims[q], la, lb, b, bq, space, rails)

    def _pair(self, p, q, la, lb, a, b, space, rails):
        if p.fixed is not None and q.fixed is not None:
            return
        key = (min(p.idx, q.idx), max(p.idx, q.idx))
        if la == "Cont" and lb == "Cont":
            if a != b and _dist2(a, b) < r("Cnt.b") ** 2:
                self.hard.add(key)
            return
        if la == "Cont" and lb == "GatPoly":
            # a diffusion contact keeps Cnt.f from all poly, its own net's too
            if p.kind == "dc" and _dist2(a, b) < r("Cnt.f") ** 2:
                self.hard.add(key)
            return
        s = space[la]
        if la == "Metal1" and (p.idx in rails or q.idx in rails):
            s = r("M1.e")         # the rails are wide (> 0.3 um, > 1 um long)
        if _touch(a, b):
            self.touch.setdefault(key, set()).add(la)
        elif _near(a, b, s):
            self.near.setdefault(key, set()).add(la)


def _bins(b, pad):
    return [(i, j) for i in range((b[0] - pad) // BIN, (b[2] + pad) // BIN + 1)
            for j in range((b[1] - pad) // BIN, (b[3] + pad) // BIN + 1)]


def _clean_union(boxes, layer):
    """One merged polygon of these boxes keeps the layer's spacing and
    width (no notch, no neck)."""
    import klayout.db as db
    reg = db.Region()
    for b in boxes:
        reg.insert(db.Box(*b))
    reg.merge()
    if reg.count() != 1:
        return False
    space = r(SPACE[layer])
    width = r("M1.a") if layer == "Metal1" else r("Gat.a")
    return reg.space_check(space).is_empty() and reg.width_check(width).is_empty()


class RouteModel:
    """The CP-SAT model of one placement (see the module doc)."""

    def __init__(self, grid: Grid):
        self.g = grid
        self.pairs = Pairs(grid)
        self.owner = {}                          # terminal node -> net
        for net, ts in grid.terms.items():
            for k in ts:
                self.owner[k] = net
        self._allowed()
        self._bridges()

    # ---- which nets may use which primitive ----
    def _allowed(self):
        g, prims = self.g, self.g.prims
        signal = [n for n in g.nets if n not in RAILS]
        t = g.t
        # a net keeps to its terminals' columns and NET_MARGIN more on each
        # side; the rails keep to their own row's tracks (as in the kit)
        span = {}
        for n, ts in g.terms.items():
            cs = [k[2] for k in ts if k[0] in ("G", "D")]
            if cs:
                span[n] = (min(cs) - NET_MARGIN, max(cs) + NET_MARGIN)
        rail_levels = {"VSS": {li for li, y in enumerate(t.m1_levels) if y <= max(t.n_contact_lines)},
                       "VDD": {li for li, y in enumerate(t.m1_levels) if y >= min(t.p_contact_lines)}}
        allow = {}
        for p in prims:
            if p.fixed is not None:
                continue
            nets = set(p.nets) if p.nets is not None else set(
                signal if p.kind in ("po", "poh", "pov", "gc") else g.nets)
            nodes = [k for k in (p.ends or (p.key,)) if k[0] in ("m1", "po")]
            cols = [k[1] for k in nodes]
            nets = {n for n in nets if n not in span or all(span[n][0] <= c <= span[n][1] for c in cols)}
            for rail, levels in rail_levels.items():
                if rail in nets and any(k[0] == "m1" and k[2] not in levels for k in nodes):
                    nets.discard(rail)
            for k in p.ends:
                if k in self.owner:
                    nets &= {self.owner[k]}
                elif k[0] == "R" or k[0] in ("G", "D"):
                    nets = set()             # a terminal no net needs
            allow[p.idx] = nets
        for (a, b) in sorted(self.pairs.hard):
            for p, q in ((a, b), (b, a)):
                if prims[q].fixed is not None and p in allow:
                    allow[p] = set()
        for (a, b), layers in sorted(self.pairs.touch.items()) + sorted(self.pairs.near.items()):
            for p, q in ((a, b), (b, a)):
                if prims[q].fixed is not None and p in allow:
                    allow[p] &= {prims[q].fixed}
        # an edge only for nets its geometric nodes allow, and back: a node
        # only for nets one of its edges allows (or a contact there)
        for _ in range(3):
            for p in prims:
                if p.fixed is None and p.ends:
                    for k in p.ends:
                        if k in g.node:
                            allow[p.idx] &= allow[g.node[k]]
            used_by_edges = {}
            for p in prims:
                if p.fixed is None and p.ends:
                    for k in p.ends:
                        if k in g.node:
                            used_by_edges.setdefault(g.node[k], set()).update(allow[p.idx])
            for i in list(allow):
                if not prims[i].ends:
                    allow[i] &= used_by_edges.get(i, set())
        self.allow = allow

    def _bridges(self):
        """For each same-net near pair: the primitives that join them
        cleanly on that layer (none: the pair is never used by one net)."""
        g, prims = self.g, self.g.prims
        by_layer_touch = {}
        for (a, b), layers in self.pairs.touch.items():
            for la in layers:
                by_layer_touch.setdefault((a, la), set()).add(b)
                by_layer_touch.setdefault((b, la), set()).add(a)
        self.bridges = {}
        cache = {}
        for (a, b), layers in sorted(self.pairs.near.items()):
            for la in sorted(layers):
                if la in self.pairs.touch.get((a, b), ()):
                    continue
                cands = sorted(by_layer_touch.get((a, la), set()) & by_layer_touch.get((b, la), set()))
                ok = []
                for f in cands:
                    if prims[f].fixed is not None or not self.allow.get(f):
                        continue
                    boxes = tuple(sorted(bx for q in (a, b, f) for ly, bx in prims[q].shapes if ly == la))
                    if boxes not in cache:
                        cache[boxes] = _clean_union(boxes, la)
                    if cache[boxes]:
                        ok.append(f)
                self.bridges.setdefault((a, b), []).append(ok)

    # ---- the model ----
    def build(self, nogoods=(), objective=True):
        from ortools.sat.python import cp_model
        g, prims, allow = self.g, self.g.prims, self.allow
        m = cp_model.CpModel()
        use = {}
        for i in sorted(allow):
            for n in sorted(allow[i]):
                use[(i, n)] = m.NewBoolVar(f"u{i}_{n}")
        self.use = use

        def U(i):
            return sum(use[(i, n)] for n in sorted(allow.get(i, ())))

        def lit(i, n):
            """True for a fixed shape of net n, else the variable, or None."""
            if prims[i].fixed is not None:
                return True if prims[i].fixed == n else None
            return use.get((i, n))

        for i in sorted(allow):
            if len(allow[i]) > 1:
                m.AddAtMostOne(use[(i, n)] for n in sorted(allow[i]))
        # an edge uses its geometric nodes
        for p in prims:
            if p.fixed is None and p.ends:
                for k in p.ends:
                    if k in g.node:
                        for n in sorted(allow[p.idx]):
                            m.AddImplication(use[(p.idx, n)], use[(g.node[k], n)])
        # different nets never touch nor come nearer than the spacing (a
        # pair that shares a node is one net already: both imply the node)
        for (a, b) in sorted(set(self.pairs.touch) | set(self.pairs.near)):
            if prims[a].fixed is not None or prims[b].fixed is not None:
                continue
            if not allow[a] or not allow[b]:
                continue
            na = set(prims[a].ends) | {prims[a].key}
            nb = set(prims[b].ends) | {prims[b].key}
            if any(k in g.node for k in na & nb):
                continue
            for p, q in ((a, b),) if len(allow[a]) <= len(allow[b]) else ((b, a),):
                for n in sorted(allow[p]):
                    m.Add(use[(p, n)] + U(q) - (use[(q, n)] if (q, n) in use else 0) <= 1)
        for (a, b) in sorted(self.pairs.hard):
            if a in allow and b in allow and allow[a] and allow[b]:
                m.Add(U(a) + U(b) <= 1)
        # one net's near misses are bridged, or not made
        for (a, b), groups in sorted(self.bridges.items()):
            for ok in groups:
                for n in g.nets:
                    la, lb = lit(a, n), lit(b, n)
                    if la is None or lb is None:
                        continue
                    clause = [x.Not() for x in (la, lb) if x is not True]
                    clause += [use[(f, n)] for f in ok if (f, n) in use]
                    if not clause:
                        raise NaltoError("fixed shapes of one net too close")
                    m.AddBoolOr(clause)
        for ng in nogoods:
            m.AddBoolOr([use[k].Not() for k in ng if k in use])
        self._flow(m)
        self._windows(m)
        self._degrees(m)
        if objective:
            m.Minimize(sum(prims[i].cost * v for (i, n), v in use.items()))
        self.model = m
        return m

    def _flow(self, m):
        """Each net connected: a flow from its first terminal to every other
        terminal (and to its access window, for a pin)."""
        g, prims, use = self.g, self.g.prims, self.use
        self.window_arcs = {}
        for n in g.nets:
            terms = sorted(g.terms[n])
            pin = n in g.pins
            K = len(terms) - 1 + pin
            if K == 0:
                continue
            bal = {}
            for p in prims:
                if (p.idx, n) not in use or not p.ends:
                    continue
                a, b = p.ends
                f1 = m.NewIntVar(0, K, "")
                f2 = m.NewIntVar(0, K, "")
                m.Add(f1 + f2 <= K * use[(p.idx, n)])
                bal.setdefault(a, []).append((f1, -1))
                bal.setdefault(b, []).append((f1, 1))
                bal.setdefault(b, []).append((f2, -1))
                bal.setdefault(a, []).append((f2, 1))
            if pin:
                wins = []
                for p in prims:
                    if p.kind == "m1v" and (p.idx, n) in use:
                        w = m.NewBoolVar("")
                        m.AddImplication(w, use[(p.idx, n)])
                        bal.setdefault(p.ends[0], []).append((w, -1))
                        wins.append(w)
                        self.window_arcs[(p.idx, n)] = w
                if not wins:
                    m.AddBoolOr([])           # no window can be had: infeasible
                    continue
                m.Add(sum(wins) == 1)
            root = terms[0]
            for k in sorted(bal, key=str):
                demand = -K if k == root else (1 if k in terms else 0)
                m.Add(sum(c * v for v, c in bal[k]) == demand)
            for k in terms:
                if k not in bal:
                    m.AddBoolOr([])           # a terminal with no way out
        return m

    def _degrees(self, m):
        """A used Metal1 or poly node carries two used edges of its net (a
        wire passes through it, or it joins a contact), except at the far
        end of an access window: no dead ends, no one-node islands. Implied
        by a minimal route; stated, it prunes the search."""
        g, prims, use = self.g, self.g.prims, self.use
        inc = {}
        for p in prims:
            if p.fixed is None and p.ends:
                for k in p.ends:
                    if k in g.node:
                        inc.setdefault(k, []).append(p)
        for k, edges in sorted(inc.items(), key=lambda t: str(t[0])):
            v = g.node[k]
            for n in sorted(self.allow.get(v, ())):
                terms = [use[(e.idx, n)] for e in edges if (e.idx, n) in use]
                terms += [self.window_arcs[(e.idx, n)] for e in edges
                          if e.kind == "m1v" and (e.idx, n) in self.window_arcs]
                m.Add(sum(terms) >= 2 * use[(v, n)])

    def _windows(self, m):
        """Two pins' windows keep a block router's Metal2 run apart: a
        window whose bar comes nearer another pin's than the run's half
        width (layout.access) plus M2.b plus half a bar sideways, and nearer
        than the run's reach (route.ESCAPE) plus M2.b up or down, is not
        taken with it. Stricter than the access model needs (it would
        leave the run the other way): a window it refuses is never one
        that model would pass."""
        from nalto.layout.access import VIA2_HALF_W
        from nalto.layout.route import ESCAPE
        reach_x = VIA2_HALF_W + r("M2.b") + r("M1.a") // 2
        reach_y = ESCAPE + r("M2.b")
        prims = self.g.prims
        items = sorted(self.window_arcs.items())
        for i, ((pa, na), wa) in enumerate(items):
            ba = prims[pa].shapes[0][1]
            for (pb, nb), wb in items[i + 1:]:
                if na == nb:
                    continue
                bb = prims[pb].shapes[0][1]
                dx = abs((ba[0] + ba[2]) - (bb[0] + bb[2])) // 2
                dy = max(bb[1] - ba[3], ba[1] - bb[3], 0)
                if dx < reach_x and dy < reach_y:
                    m.AddBoolOr([wa.Not(), wb.Not()])

    # ---- solving ----
    def solve(self, nogoods=(), feas_dt=FEASIBILITY_DT, cost_dt=COST_DT):
        """('routed', {(prim, net)}, windows) or ('infeasible'|'unknown', None, None)."""
        from ortools.sat.python import cp_model
        self.build(nogoods, objective=False)
        s = cp_model.CpSolver()
        _params(s, feas_dt, linearization=0)
        st = s.Solve(self.model)
        self.dt = s.deterministic_time
        if st == cp_model.INFEASIBLE:
            return "infeasible", None, None
        if st not in (cp_model.FEASIBLE, cp_model.OPTIMAL):
            return "unknown", None, None
        first = {k for k, v in self.use.items() if s.Value(v)}
        first_w = {k for k, v in self.window_arcs.items() if s.Value(v)}
        self.build(nogoods, objective=True)
        for k, v in sorted(self.use.items()):
            self.model.AddHint(v, k in first)
        for k, v in sorted(self.window_arcs.items()):
            self.model.AddHint(v, k in first_w)
        s2 = cp_model.CpSolver()
        _params(s2, cost_dt, linearization=2)
        st2 = s2.Solve(self.model)
        self.dt += s2.deterministic_time
        if st2 in (cp_model.FEASIBLE, cp_model.OPTIMAL):
            self.optimal = st2 == cp_model.OPTIMAL
            return ("routed", {k for k, v in self.use.items() if s2.Value(v)},
                    {k for k, v in self.window_arcs.items() if s2.Value(v)})
        self.optimal = False
        return "routed", first, first_w


def _params(s, dt, linearization):
    s.parameters.num_workers = 1
    s.parameters.random_seed = SEED
    s.parameters.max_deterministic_time = dt
    s.parameters.linearization_level = linearization
    s.parameters.log_search_progress = False


# ---- one placement: route, check the drawn shapes, repair ----

@dataclass
class Routed:
    status: str                 # routed / infeasible / unknown / rejected
    sites: int
    pl: object = None
    grid: Grid = None
    shapes: list = field(default_factory=list)   # (layer, box, net)
    windows: dict = field(default_factory=dict)  # pin -> Metal1 box of its access window
    dt: float = 0.0
    optimal: bool = False
    why: str = ""
    used: set = field(default_factory=set)        # (primitive index, net)


def route_placement(sub, pl, tmpl, pins, feas_dt=FEASIBILITY_DT, cost_dt=COST_DT) -> Routed:
    from nalto.layout.cell import Layout
    from nalto.layout.frame import snap_down
    lay = Layout(pl, tmpl)
    sites = -(-lay.need() // tmpl.site)
    width = sites * tmpl.site
    x0 = snap_down((width - lay.span) // 2)
    xs = [x0 + v for v in lay.rel]
    grid = Grid(sub, pl, lay, tmpl, width, xs, pins)
    model = RouteModel(grid)
    nogoods, dt = [], 0.0
    for _ in range(REPAIRS + 1):
        status, used, wins = model.solve(nogoods, feas_dt, cost_dt)
        dt += model.dt
        if status != "routed":
            return Routed(status, sites, pl, grid, dt=dt)
        used = _connected(grid, used)
        shapes = [(ly, b, n) for (i, n) in sorted(used) for ly, b in grid.prims[i].shapes]
        bad = _rule_breaks(grid, shapes, used)
        if not bad:
            windows = {n: grid.prims[i].shapes[0][1] for (i, n) in sorted(wins)}
            res = Routed("routed", sites, pl, grid, shapes, windows, dt, model.optimal, used=used)
            why = _access(res)
            if why:
                res.status, res.why = "rejected", why
            return res
        nogoods.append(bad)
    return Routed("rejected", sites, pl, grid, dt=dt, why=f"rule breaks left after {REPAIRS} repairs")


def _connected(grid, used):
    """Drop what a non-optimal solution left unconnected to its net."""
    by_net = {}
    for i, n in used:
        by_net.setdefault(n, []).append(i)
    keep = set()
    for n, idxs in by_net.items():
        terms = sorted(grid.terms[n])
        edges = [grid.prims[i] for i in idxs if grid.prims[i].ends]
        reached, todo = {terms[0]}, [terms[0]]
        adj = {}
        for e in edges:
            a, b = e.ends
            adj.setdefault(a, []).append((b, e.idx))
            adj.setdefault(b, []).append((a, e.idx))
        while todo:
            k = todo.pop()
            for k2, _ in adj.get(k, ()):
                if k2 not in reached:
                    reached.add(k2)
                    todo.append(k2)
        for i in idxs:
            p = grid.prims[i]
            if (p.ends and all(k in reached for k in p.ends)) or (not p.ends and p.key in reached):
                keep.add((i, n))
    return keep


def _rule_breaks(grid, shapes, used):
    """The used primitives behind the first rule the drawn Metal1, poly and
    contacts break (space, width, area), or [] when clean."""
    import klayout.db as db
    fixed = [(ly, p.shapes[0][1], p.fixed) for p in grid.prims if p.fixed is not None
             for ly, _ in p.shapes]
    checks = (("Metal1", "M1.b", "M1.a", "M1.d"), ("GatPoly", "Gat.b", "Gat.a", "Gat.e"),
              ("Cont", "Cnt.b", None, None))
    for layer, space, width, area in checks:
        reg = db.Region()
        for ly, b, _ in shapes + fixed:
            if ly == layer:
                reg.insert(db.Box(*b))
        reg.merge()
        marks = [ep.bbox() for ep in reg.space_check(r(space)).each()]
        if width:
            marks += [ep.bbox() for ep in reg.width_check(r(width)).each()]
        if area:
            lim = rule_area(area)
            marks += [p.bbox() for p in reg.each() if p.area() < lim]
        for mark in marks:
            box = (mark.left - 1, mark.bottom - 1, mark.right + 1, mark.top + 1)
            culprits = sorted((i, n) for (i, n) in used for ly, b in grid.prims[i].shapes
                              if ly == layer and _dist2(b, box) < 0)
            if culprits:
                return culprits
            raise NaltoError(f"{grid.sub.name}: fixed shapes break {space}/{width} at {box}")
    return []


def rule_area(name):
    from nalto.layout.rules import rule
    return int(round(rule(name) * 1e6))


def _access(res) -> str:
    """'' when a block router reaches every pin (layout.access), else why not."""
    from nalto.layout.access import pin_access_problems
    from nalto.layout.cell import _metal1_island
    store = res_store(res)
    probs = pin_access_problems(store, res.windows, lambda n, b: _metal1_island(store, n, b),
                                res.grid.width, res.grid.t.height)
    return "; ".join(f"{p}: {w}" for p, w in sorted(probs.items()))


def res_store(res):
    from nalto.layout.route import Store
    store = Store()
    for ly, b, n in res.shapes:
        store.add(ly, b, n)
    for name, b in res.grid.rail_box.items():
        store.add("Metal1", b, name)
    return store


# ---- placement screened by routing ----

# placements tried per search, a count (never seconds): at most this many
# per cell width, narrowest width first, and this many in all
TRIES_PER_WIDTH = 6
SEARCH_TRIES = 36


def search(sub, tmpl, pins, tries=SEARCH_TRIES, log=None) -> Routed:
    """Route candidate placements (place.placements: Euler chains and
    annealed orders, in its order), a few per cell width, narrowest width
    first; the first that routes wins. Raises when none routes."""
    from nalto.layout.cell import Layout
    from nalto.layout.place import placements
    ndev = [m for m in sub.devices if not m.is_p]
    pdev = [m for m in sub.devices if m.is_p]
    by_width = {}
    for k, pl in enumerate(placements(ndev, pdev, pins)):
        by_width.setdefault(-(-Layout(pl, tmpl).need() // tmpl.site), []).append((k, pl))
    queue = [(sites, k, pl) for sites in sorted(by_width)
             for k, pl in by_width[sites][:TRIES_PER_WIDTH]][:tries]
    answers = {}
    for sites, k, pl in queue:
        res = route_placement(sub, pl, tmpl, pins)
        answers[res.status] = answers.get(res.status, 0) + 1
        if log:
            log(f"{sub.name}: candidate {k} ({sites} sites): {res.status} {res.why} ({res.dt:.1f} dt)")
        if res.status == "routed":
            return res
    raise NaltoError(f"{sub.name}: no placement routes in Metal1 and poly "
                     f"({', '.join(f'{n} {s}' for s, n in sorted(answers.items()))} "
                     f"of {len(queue)} candidates, up to {TRIES_PER_WIDTH} per width)")


def draw(sub, res: Routed):
    """The cell as gdstk shapes: devices, the route, pins and labels, and
    the frame (rails, ties, wells)."""
    import gdstk
    from nalto.layout.cell import Shapes, _draw_frame
    g = res.grid
    cell = gdstk.Cell(sub.name)
    S = Shapes(cell)
    for b in g.device_activ:
        S.rect("Activ", *b)
    for ly, b, _ in g.devices:
        S.rect(ly, *b)
    for b in g.rail_box.values():
        S.rect("Metal1", *b)
    # each net's Metal1 and poly merged and cut into horizontal slabs: the
    # GDS and the LEF get a few rectangles per net, not one per primitive
    merged = {}
    for ly, b, n in res.shapes:
        if ly == "Cont":
            S.rect(ly, *b)
        else:
            merged.setdefault((ly, n), []).append(b)
    slabs = {key: _slabs(boxes) for key, boxes in sorted(merged.items())}
    for (ly, _), rects in slabs.items():
        for b in rects:
            S.rect(ly, *b)
    # the pin shape is the window's Metal1 island, its label at the window
    for name, w in sorted(res.windows.items()):
        island = _island([b for b in slabs[("Metal1", name)]], w)
        for b in island:
            S.rect("Metal1.pin", *b)
        S.label(name, (w[0] + w[2]) // 2, (w[1] + w[3]) // 2)
    # internal nets are named too (text only): KLayout LVS then matches
    # symmetric nets by name; a label on a wrong net fails LVS
    for (ly, n), rects in slabs.items():
        if ly == "Metal1" and n not in res.windows and n not in RAILS:
            b = rects[0]
            S.label(n, (b[0] + b[2]) // 2, (b[1] + b[3]) // 2)
    _draw_frame(S, g.t, g.width)
    return cell


def _slabs(boxes):
    """The union of boxes as horizontal slabs (klayout's trapezoid cut)."""
    import klayout.db as db
    reg = db.Region()
    for b in boxes:
        reg.insert(db.Box(*b))
    out = []
    for poly in reg.merged().each():
        for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            bb = t.bbox()
            out.append((bb.left, bb.bottom, bb.right, bb.top))
    return sorted(out, key=lambda b: (b[1], b[0], b[3], b[2]))


def _island(rects, seed):
    """The rectangles joined (touching along an edge) to `seed`."""
    island, todo = [], [seed]
    while todo:
        cur = todo.pop()
        for b in rects:
            if b not in island and _touch(cur, b):
                island.append(b)
                todo.append(b)
    return sorted(island, key=lambda b: (b[1], b[0]))
