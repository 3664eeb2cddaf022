"""A small geometric maze router in poly, Metal1 and Metal2.

The routing grid has one column per placement slot (gate and diffusion
columns, at the placement's own x positions) and one level per diffusion row
(at its contact pads) and per Metal1 channel track between the rows. Edges:
  - Metal1 along a level (diffusion columns only at the row levels), Metal1
    vertical at diffusion columns (and at gate columns inside the channel);
  - poly vertical at gate columns inside the channel, a poly contact at a
    track (on the gate, or beside it towards the next diffusion column);
  - Via1 at any Metal1 node, Metal2 along levels and columns.
Every edge becomes rectangles that are checked, with the rule table's
spacings, against every other net's rectangles (and same-net near misses are
filled or refused), so what the search accepts is what gets drawn. Nets are
routed one by one (Dijkstra from the growing tree, Metal2 heavily
penalised); a net that fails is moved to the front and the whole cell is
routed again (rip-up), a bounded number of times."""
import heapq
import itertools
import math
from dataclasses import dataclass, field

from nalto.layout.frame import r
from nalto.layout.rules import rule


class RouteError(RuntimeError):
    pass


SPACING = {"Metal1": "M1.b", "GatPoly": "Gat.b", "Metal2": "M2.b", "Cont": "Cnt.b",
           "Via1": "V1.b"}
CUTS = ("Cont", "Via1")
AREA = {"Metal1": "M1.d", "Metal2": "M2.d"}


def _gap(a, b):
    return max(b[0] - a[2], a[0] - b[2]), max(b[1] - a[3], a[1] - b[3])


def _too_close(a, b, space):
    dx, dy = _gap(a, b)
    if dx < 0 and dy < 0:
        return True
    if dx >= space or dy >= space:
        return False
    return max(dx, 0) ** 2 + max(dy, 0) ** 2 < space * space


def _touch(a, b):
    """Overlap or share an edge segment of positive length (one polygon)."""
    dx, dy = _gap(a, b)
    return (dx < 0 and dy <= 0) or (dx <= 0 and dy < 0)


class Store:
    """Rectangles per layer and net."""

    def __init__(self):
        self.boxes = {}   # layer -> list of (box, net)

    def add(self, layer, box, net):
        self.boxes.setdefault(layer, []).append((box, net))

    def conflict(self, layer, box, net):
        """A different net too close, or the same net too close but apart."""
        if layer not in SPACING:
            return False
        space = r(SPACING[layer])
        for b, n in self.boxes.get(layer, ()):
            if _too_close(box, b, space):
                if n != net or (layer in CUTS and b != box):
                    return True
        return False

    def copy(self):
        s = Store()
        s.boxes = {k: list(v) for k, v in self.boxes.items()}
        return s

    def of_net(self, net):
        out = {}
        for layer, items in self.boxes.items():
            for b, n in items:
                if n == net:
                    out.setdefault(layer, []).append(b)
        return out

    def remove_net(self, net):
        for layer in self.boxes:
            self.boxes[layer] = [(b, n) for b, n in self.boxes[layer] if n != net]


@dataclass
class Term:
    kind: str            # "nd"/"pd" diffusion contact; "ng"/"pg" gate in one row; "g" both rows
    col: int
    x: int
    pad: tuple = None    # (y0, y1) Metal1 over the contacts
    conts: tuple = ()
    ytop: object = 0     # gate: its poly end towards the channel ("g": (N end, P end))


@dataclass
class Net:
    name: str
    terms: list = field(default_factory=list)
    pin: bool = False
    fixed: bool = False


class Grid:
    """Columns (x of each slot), levels (y) and the edge geometry."""

    def __init__(self, frame, xs, kinds, width, lp):
        self.f, self.xs, self.kinds, self.width = frame, xs, kinds, width
        self.T = len(frame.tracks)
        self.ys = [lp["yn"]] + list(frame.tracks) + [lp["yp"]]
        self.lp = lp
        self.L = self.T + 1       # index of the P row level
        hm = r("M1.a") // 2
        self.hm = hm
        self.margin = frame.edge_margin

    def pad(self, c, l):
        return self.pads.get((c, l)) or (self.ys[l] - self.hm, self.ys[l] + self.hm)

    def is_track(self, l):
        return 1 <= l <= self.T

    def inside(self, boxes):
        m = self.margin
        return all(b[0] >= m and b[2] <= self.width - m for _, b in boxes)

    # ---- geometry of edges: list of (layer, box) ----
    def m1_h(self, c0, c1, l):
        y, hm = self.ys[l], self.hm
        return [("Metal1", (self.xs[c0] - hm, y - hm, self.xs[c1] + hm, y + hm))]

    def m1_v(self, c, l0, l1):
        x, hm = self.xs[c], self.hm
        y0 = self.ys[l0] if self.is_track(l0) else self.pad(c, l0)[0]
        y1 = self.ys[l1] if self.is_track(l1) else self.pad(c, l1)[1]
        if self.is_track(l0):
            y0 -= hm
        if self.is_track(l1):
            y1 += hm
        return [("Metal1", (x - hm, y0, x + hm, y1))]

    def poly_v(self, c, l0, l1):
        x, h = self.xs[c], r("Gat.a") // 2
        return [("GatPoly", (x - h, self.ys[l0], x + h, self.ys[l1]))]

    def contact(self, c, l, side):
        """Poly contact at gate column c, track l; side 0 on the gate, -1/+1
        beside it, with a Metal1 link to diffusion column c+side."""
        x, y = self.xs[c], self.ys[l]
        hp, hc, e, h = self.f.poly_pad // 2, r("Cnt.a") // 2, r("M1.c1"), r("Gat.a") // 2
        out = []
        if side == 0:
            out.append(("GatPoly", (x - hp, y - hp, x + hp, y + hp)))
            out.append(("Cont", (x - hc, y - hc, x + hc, y + hc)))
            out.append(("Metal1", (x - hc - e, y - self.hm, x + hc + e, y + self.hm)))
            return out
        nxt = c + 2 * side
        if 0 <= nxt < len(self.xs):
            room = abs(self.xs[nxt] - x) - self.lmax[nxt] // 2 - r("Gat.b") - hp
        else:
            room = abs(self.xs[c + side] - x) + hp
        off = min(room, abs(self.xs[c + side] - x))
        if off < hp - h:          # the pad would not leave the gate
            return None
        xp = x + side * off
        out.append(("GatPoly", (min(x - h, xp - hp), y - hp, max(x + h, xp + hp), y + hp)))
        out.append(("Cont", (xp - hc, y - hc, xp + hc, y + hc)))
        out.append(("Metal1", (xp - hc, y - hc - e, xp + hc, y + hc + e)))
        xd = self.xs[c + side]
        out.append(("Metal1", (min(xp - hc, xd - self.hm), y - self.hm,
                               max(xp + hc, xd + self.hm), y + self.hm)))
        return out

    def via(self, c, l):
        x, y = self.xs[c], self.ys[l]
        vh = r("V1.a") // 2
        ex, ec = r("V1.c"), r("V1.c1")
        area = rule("M1.d") * 1e6
        g = r("grid")
        out = [("Via1", (x - vh, y - vh, x + vh, y + vh))]
        m2 = vh + r("M2.c1")
        out.append(("Metal2", (x - m2, y - m2, x + m2, y + m2)))
        if self.is_track(l):
            wy = vh + ex
            wx = max(vh + ec, math.ceil(area / (4 * wy) / g) * g)
            out.append(("Metal1", (x - wx, y - wy, x + wx, y + wy)))
        else:
            wx = vh + ex
            h = max(2 * (vh + ec), math.ceil(area / (2 * wx) / g) * g)
            p0, p1 = self.pad(c, l)
            if l == 0:      # grow towards the rail
                out.append(("Metal1", (x - wx, min(p0, y + vh + ec - h), x + wx, y + vh + ec)))
            else:
                out.append(("Metal1", (x - wx, y - vh - ec, x + wx, max(p1, y - vh - ec + h))))
        return out

    def m2_h(self, c0, c1, l):
        y, h = self.ys[l], r("M2.a") // 2
        return [("Metal2", (self.xs[c0] - h, y - h, self.xs[c1] + h, y + h))]

    def m2_v(self, c, l0, l1):
        x, h = self.xs[c], r("M2.a") // 2
        return [("Metal2", (x - h, self.ys[l0] - h, x + h, self.ys[l1] + h))]


COST = {"m1h": 2, "m1v": 2, "poly": 3, "cont": 4, "via": 60, "m2": 4}


class Router:
    def __init__(self, grid, nets, fixed_store):
        self.g, self.nets, self.base = grid, nets, fixed_store

    # nodes: (layer, c, l) with layer in "p", "1", "2"
    def neighbours(self, node, net):
        g = self.g
        lay, c, l = node
        n_cols = len(g.xs)
        out = []
        if lay == "1":
            diff = g.kinds[c] == "d"
            if g.is_track(l):
                for dc in (-1, 1):
                    c2 = c + dc
                    if 0 <= c2 < n_cols:
                        out.append((("1", c2, l), COST["m1h"], lambda a=min(c, c2), b=max(c, c2): g.m1_h(a, b, l)))
            elif diff:
                for dc in (-2, 2):
                    c2 = c + dc
                    if 0 <= c2 < n_cols:
                        out.append((("1", c2, l), COST["m1h"] * 2, lambda a=min(c, c2), b=max(c, c2): g.m1_h(a, b, l)))
            for dl in (-1, 1):
                l2 = l + dl
                if not 0 <= l2 <= g.L:
                    continue
                if not g.is_track(l2) and not diff:
                    continue
                if not g.is_track(l) and not diff:
                    continue
                if not diff and not (g.is_track(l) and g.is_track(l2)):
                    continue
                out.append((("1", c, l2), COST["m1v"], lambda a=min(l, l2), b=max(l, l2): g.m1_v(c, a, b)))
            if g.is_track(l) or diff:
                out.append((("2", c, l), COST["via"], lambda: g.via(c, l)))
            if g.is_track(l) and g.kinds[c] == "g":
                out.append((("p", c, l), COST["cont"], lambda: g.contact(c, l, 0)))
            if g.is_track(l) and diff:
                for side in (-1, 1):
                    cg = c - side
                    if 0 <= cg < n_cols and g.kinds[cg] == "g":
                        out.append((("p", cg, l), COST["cont"] + 1, lambda cg=cg, side=side: g.contact(cg, l, side)))
        elif lay == "p":
            for dl in (-1, 1):
                l2 = l + dl
                if g.is_track(l2):
                    out.append((("p", c, l2), COST["poly"], lambda a=min(l, l2), b=max(l, l2): g.poly_v(c, a, b)))
            out.append((("1", c, l), COST["cont"], lambda: g.contact(c, l, 0)))
            for side in (-1, 1):
                cd = c + side
                if 0 <= cd < n_cols:
                    out.append((("1", cd, l), COST["cont"] + 1, lambda side=side: g.contact(c, l, side)))
        else:  # Metal2
            for dc in (-1, 1):
                c2 = c + dc
                if 0 <= c2 < n_cols:
                    out.append((("2", c2, l), COST["m2"], lambda a=min(c, c2), b=max(c, c2): g.m2_h(a, b, l)))
            for dl in (-1, 1):
                l2 = l + dl
                if 0 <= l2 <= g.L:
                    out.append((("2", c, l2), COST["m2"], lambda a=min(l, l2), b=max(l, l2): g.m2_v(c, a, b)))
            if g.is_track(l) or g.kinds[c] == "d":
                out.append((("1", c, l), COST["via"], lambda: g.via(c, l)))
        return out

    def term_nodes(self, t):
        g = self.g
        if t.kind == "nd":
            return [("1", t.col, 0)]
        if t.kind == "pd":
            return [("1", t.col, g.L)]
        if t.kind == "ng":
            return [("p", t.col, 1)]
        if t.kind == "pg":
            return [("p", t.col, g.T)]
        return [("p", t.col, l) for l in range(1, g.T + 1)]

    def term_geometry(self, t):
        """Geometry drawn for a terminal whatever the route."""
        g = self.g
        h = r("Gat.a") // 2
        if t.kind in ("nd", "pd"):
            y0, y1 = t.pad
            return [("Metal1", (t.x - g.hm, y0, t.x + g.hm, y1))]
        if t.kind == "ng":
            return [("GatPoly", (t.x - h, t.ytop, t.x + h, g.ys[1]))]
        if t.kind == "pg":
            return [("GatPoly", (t.x - h, g.ys[g.T], t.x + h, t.ytop))]
        return [("GatPoly", (t.x - h, t.ytop[0], t.x + h, t.ytop[1]))]

    def route_net(self, net, store, used_nodes):
        """Connect the terminals of one net; returns its list of (layer, box)."""
        terms = net.terms
        geo = []
        tree = set()
        for n in self.term_nodes(terms[0]):
            tree.add(n)
        pending = [set(self.term_nodes(t)) for t in terms[1:]]
        pending = [p for p in pending if not (p & tree)]
        while pending:
            targets = set().union(*pending)
            path = self._dijkstra(tree, targets, net.name, store, used_nodes)
            if path is None:
                return None
            end, edges = path
            for nodes, boxes in edges:
                for lay, b in boxes:
                    store.add(lay, b, net.name)
                    geo.append((lay, b))
                tree.update(nodes)
            tree.add(end)
            for node in sorted(tree):
                used_nodes[node] = net.name
            pending = [p for p in pending if not (p & tree)]
        if net.pin and not any(n[0] == "1" and self.g.is_track(n[2]) for n in tree):
            # a pin needs Metal1 on a channel track
            targets = {("1", c, l) for c in range(len(self.g.xs)) for l in range(1, self.g.T + 1)}
            path = self._dijkstra(tree, targets, net.name, store, used_nodes)
            if path is None:
                return None
            for nodes, boxes in path[1]:
                for lay, b in boxes:
                    store.add(lay, b, net.name)
                    geo.append((lay, b))
                tree.update(nodes)
            for node in sorted(tree):
                used_nodes[node] = net.name
        return geo

    def _ok(self, boxes, net, store):
        if boxes is None or not self.g.inside(boxes):
            return False
        return not any(store.conflict(lay, b, net) for lay, b in boxes)

    def _dijkstra(self, sources, targets, net, store, used_nodes):
        dist, prev = {}, {}
        heap = []
        cnt = itertools.count()
        for s in sorted(sources):      # sorted: sets of str tuples iterate in a per-process order
            dist[s] = 0
            heapq.heappush(heap, (0, next(cnt), s))
        while heap:
            d, _, node = heapq.heappop(heap)
            if d > dist.get(node, 1e18):
                continue
            if node in targets:
                edges = []
                n = node
                while n in prev:
                    p, boxes = prev[n]
                    edges.append(((p, n), boxes))
                    n = p
                return node, edges[::-1]
            for nb, cost, mk in self.neighbours(node, net):
                owner = used_nodes.get(nb)
                if owner is not None and owner != net:
                    continue
                nd = d + cost
                if nd >= dist.get(nb, 1e18):
                    continue
                boxes = mk()
                if not self._ok(boxes, net, store):
                    continue
                dist[nb] = nd
                prev[nb] = (node, boxes)
                heapq.heappush(heap, (nd, next(cnt), nb))
        return None

    def fix_net(self, name, store):
        """Fill same-net gaps and notches narrower than the spacing (a
        morphological closing of the net's shapes) and grow small Metal
        polygons; False if that cannot be done without touching another net."""
        import gdstk
        mine = store.of_net(name)
        for layer in CUTS:       # cuts never merge: same-net cuts keep the spacing
            cuts = sorted(set(mine.get(layer, [])))
            for a, b in itertools.combinations(cuts, 2):
                if _too_close(a, b, r(SPACING[layer])):
                    return False
        for layer in ("Metal1", "GatPoly", "Metal2"):
            half = r(SPACING[layer]) / 2
            for _ in range(6):
                boxes = store.of_net(name).get(layer, [])
                if not boxes:
                    break
                merged = gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in boxes], [], "or")
                closed = gdstk.offset(gdstk.offset(merged, half, join="miter", use_union=True),
                                      -half, join="miter", use_union=True)
                gaps = [g for g in gdstk.boolean(closed, merged, "not") if g.area() > 1]
                if not gaps:
                    break
                for g in gaps:
                    (x0, y0), (x1, y1) = g.bounding_box()
                    box = tuple(int(round(v)) for v in (x0, y0, x1, y1))
                    if store.conflict(layer, box, name) or not self.g.inside([(layer, box)]):
                        return False
                    store.add(layer, box, name)
            else:
                return False
        return self._fix_area(name, store)

    def _fix_area(self, name, store):
        import gdstk
        for layer, rule_name in AREA.items():
            need = rule(rule_name) * 1e6
            boxes = store.of_net(name).get(layer, [])
            if not boxes:
                continue
            polys = gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in boxes], [], "or")
            for p in polys:
                if p.area() >= need:
                    continue
                (x0, y0), (x1, y1) = p.bounding_box()
                inside = [b for b in boxes if b[0] >= x0 and b[2] <= x1 and b[1] >= y0 and b[3] <= y1]
                ok = False
                for b in sorted(inside, key=lambda b: -(b[2] - b[0]) * (b[3] - b[1])):
                    horiz = (b[2] - b[0]) >= (b[3] - b[1])
                    w = (b[3] - b[1]) if horiz else (b[2] - b[0])
                    extra = math.ceil((need - p.area()) / w / (2 * r("grid"))) * r("grid") + r("grid")
                    for lo, hi in ((extra, extra), (2 * extra, 0), (0, 2 * extra)):
                        nb = (b[0] - lo, b[1], b[2] + hi, b[3]) if horiz else (b[0], b[1] - lo, b[2], b[3] + hi)
                        if not store.conflict(layer, nb, name) and self.g.inside([(layer, nb)]):
                            store.add(layer, nb, name)
                            ok = True
                            break
                    if ok:
                        break
                if not ok:
                    return False
        return True

    def solve(self, max_rounds=12, order=None):
        """Route every signal net; returns {net: [(layer, box)]} or None."""
        names = order or sorted((k for k, n in self.nets.items() if not n.fixed),
                                key=lambda k: -len(self.nets[k].terms))
        for _ in range(max_rounds):
            store = self.base.copy()
            used = dict(self.base_nodes)
            failed = None
            for k in names:
                geo = self.route_net(self.nets[k], store, used)
                if geo is None or not self.fix_net(k, store):
                    failed = k
                    break
            if failed is None:
                self.store = store
                return store
            names = [failed] + [k for k in names if k != failed]
        return None


def _crosses_track(lo, hi, pitch, m2w):
    """[lo, hi] holds a whole Metal2 track (width m2w) of the site grid."""
    k = -(-(lo + m2w // 2) // pitch)
    return k * pitch + m2w // 2 <= hi
