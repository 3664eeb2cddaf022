"""A small geometric maze router in poly, Metal1 and Metal2.

The routing grid has one column per placement slot (gate and diffusion
columns, at the placement's own x positions) and one level per diffusion row
(at its contact pads) and per Metal1 channel track between the rows. Edges:
  - Metal1 along a level (diffusion columns only at the row levels), Metal1
    vertical at diffusion columns (and at gate columns inside the channel);
  - poly vertical at gate columns inside the channel, poly along a track
    from one gate column to the next, a poly contact at a track (on the
    gate, or beside it towards the next diffusion column);
  - Via1 on a diffusion pad or a track; Metal2 along the levels (and one
    more level over each row) and along columns;
  - a pin ends in a landing spot for a block router's Via1 on a track.
Every edge becomes rectangles that are checked, with the rule table's
spacings, against every other net's rectangles (and same-net near misses are
filled or refused), so what the search accepts is what gets drawn. Nets are
routed by negotiated congestion (Dijkstra from each net's growing tree;
wires of other nets may be crossed at a price that grows every round, as in
PathFinder), Metal2 and vias priced high."""
import heapq
import itertools
import math
from dataclasses import dataclass, field

from nalto.layout.frame import conventions, nm, r, snap_down
from nalto.layout.rules import rule


import os
DEBUG = os.environ.get("NALTO_ROUTE_DEBUG")


class RouteError(RuntimeError):
    pass


SPACING = {"Metal1": "M1.b", "GatPoly": "Gat.b", "Metal2": "M2.b", "Cont": "Cnt.b",
           "Via1": "V1.b"}
CUTS = ("Cont", "Via1")
AREA = {"Metal1": "M1.d", "Metal2": "M2.d"}


_SPACE = {}


def _space(layer):
    """Spacing rule of a layer in nm (None: not checked), cached."""
    if layer not in _SPACE:
        _SPACE[layer] = r(SPACING[layer]) if layer in SPACING else None
    return _SPACE[layer]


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


# nm: half the Metal2 pad of the platform's rail via stack: the rail via cells
# (VIA_Via1_*, VIA_via1_2_*) are 290 nm high in the merged GDS that `make pnr`
# wrote on 2026-12-17 from the sources of commit 332ecf2
PDN_M2_HALF = 145
ACCESS_RUN = 215  # nm, see Grid.access_run
# nm: a Via1 on a pin reaches a Via2 on the next Metal3 track (pitch 0.48 um,
# make_tracks.tcl) in a straight Metal2 run, plus that Via2's Metal2 pad
# half-height (0.105 um, Via2_XX in sg13g2_tech.lef); see Grid.access
ESCAPE = 480 + 105
# nm: the same run centred on the via, Via2 above or below by the track phase
ESCAPE_MID = (480 + 2 * 105) // 2
BIN = 800        # nm: Store indexes its boxes in square bins this wide


class Store:
    """Rectangles per layer and net (`boxes`, in the order added), with a
    grid index so that a spacing query looks only at nearby shapes."""

    def __init__(self):
        self.boxes = {}   # layer -> list of (box, net)
        self.bins = {}    # layer -> {(x bin, y bin): list of (box, net)}

    def add(self, layer, box, net):
        self.boxes.setdefault(layer, []).append((box, net))
        bins = self.bins.setdefault(layer, {})
        for i in range(box[0] // BIN, box[2] // BIN + 1):
            for j in range(box[1] // BIN, box[3] // BIN + 1):
                bins.setdefault((i, j), []).append((box, net))

    def conflict(self, layer, box, net):
        """A different net too close, or the same net too close but apart."""
        return bool(self.conflicts(layer, box, net))

    def conflicts(self, layer, box, net):
        """The nets (this one too, for a cut too close to its own) whose
        shapes on `layer` are too close to `box`. A keep-out (layer
        "Metal2.keep", "Via1.keep": where a block router's via will land on a
        pin) counts as that layer against every shape, the pin's own too
        (cut spacing holds within a net; for Metal2 this is stricter than
        needed since the pin's Metal2 is in its LEF pin, and the recorded
        placements were found with it). An escape corridor ("Metal2.corr",
        see Grid.access) counts against the Metal2 and the landing strips of
        every other net only: the pin's own Metal2 is part of its LEF pin."""
        out = set()
        real = layer.split(".")[0]
        space = _space(real)
        if space is None:
            return out
        corr = layer.endswith(".corr")
        if layer == real:
            kinds = (real, real + ".keep", real + ".corr")
        else:       # a corridor and another pin's landing strip exclude each other
            kinds = (real, real + (".keep" if corr else ".corr"))
        x0, y0, x1, y1 = box
        cells = [(i, j) for i in range((x0 - space) // BIN, (x1 + space) // BIN + 1)
                 for j in range((y0 - space) // BIN, (y1 + space) // BIN + 1)]
        cut = real in CUTS
        for k in kinds:
            bins = self.bins.get(k)
            if not bins:
                continue
            for ij in cells:
                for b, n in bins.get(ij, ()):
                    # the test of _too_close, inlined: this is the router's inner loop
                    dx = max(b[0] - x1, x0 - b[2])
                    if dx >= space:
                        continue
                    dy = max(b[1] - y1, y0 - b[3])
                    if dy >= space or (dx > 0 and dy > 0 and dx * dx + dy * dy >= space * space):
                        continue
                    if n != net:
                        out.add(n)
                    elif corr or k.endswith(".corr"):
                        continue        # a pin's own Metal2 is pin (LEF PORT), not obstacle
                    elif k != real or layer != real or (cut and b != box):
                        out.add(n)
        return out

    def copy(self):
        s = Store()
        s.boxes = {k: list(v) for k, v in self.boxes.items()}
        s.bins = {k: {i: list(v) for i, v in bins.items()} for k, bins in self.bins.items()}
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
            self.bins[layer] = {i: [(b, n) for b, n in v if n != net]
                                for i, v in self.bins[layer].items()}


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
        self.L = self.T + 1       # index of the P row level
        # levels: 0 the N row (its pads), 1..T the channel tracks, L the P
        # row; -1 and L + 1 the Metal1 lanes over the rows, where they fit
        self.ys = {0: lp["yn"], self.L: lp["yp"]}
        self.ys.update({l: y for l, y in enumerate(frame.tracks, 1)})
        lanes = frame.lanes
        if "n" in lanes:
            self.ys[-1] = lanes["n"]
        if "p" in lanes:
            self.ys[self.L + 1] = lanes["p"]
        self.lp = lp
        self.pad_hx = frame.pad_half_x
        hm = r("M1.a") // 2
        self.hm = hm
        self.margin = frame.edge_margin
        # half the Metal2 track pitch of the platform (make_tracks.tcl: 0.42 um):
        # a block router tries on-track and half-track via positions, so a
        # landing strip this long holds one wherever the cell is placed
        self.access_run = ACCESS_RUN
        # Metal2 levels: the row levels, the channel tracks and one more level
        # over each row towards its rail (pins are kept reachable by
        # keep-outs, see access())
        # The outer levels stay M2.b from the Metal2 pad of a block's rail
        # via stack (PDN_M2_HALF); where that brings them nearer a via on
        # the row level, the spacing check of the router decides per column.
        off = r("V1.a") // 2 + r("M2.c1") + r("M2.b") + r("M2.a") // 2
        edge = PDN_M2_HALF + r("M2.b") + r("M2.a") // 2
        self.m2_levels = {-1: max(self.ys[0] - off, edge),
                          self.L + 1: min(self.ys[self.L] + off, frame.height - edge)}
        for l in range(0, self.L + 1):
            self.m2_levels[l] = self.ys[l]
        # Metal2 in the channel: the Metal1 tracks are closer than the Metal2
        # pitch, so Metal2 levels on them would clash pairwise; the channel
        # levels sit at the Metal2 pitch, centred on the tracks (a via on
        # track l reaches level l by a short Metal2 stub), if they fit
        # between the row levels
        pitch = r("M2.a") + r("M2.b")
        mid = (self.ys[1] + self.ys[self.T]) // 2
        levels = [snap_down(mid + (2 * l - self.T - 1) * pitch // 2) for l in range(1, self.T + 1)]
        if levels[0] - self.ys[0] >= pitch and self.ys[self.L] - levels[-1] >= pitch:
            for l, y in enumerate(levels, 1):
                self.m2_levels[l] = y

    def pad(self, c, l):
        return self.pads.get((c, l)) or (self.ys[l] - self.hm, self.ys[l] + self.hm)

    def is_track(self, l):
        return 1 <= l <= self.T

    def is_lane(self, l):
        """A level where Metal1 runs from column to column: a channel track
        or a lane over a row."""
        return 1 <= l <= self.T or (l in (-1, self.L + 1) and l in self.ys)

    def inside(self, boxes):
        m = self.margin
        return all(b[0] >= m and b[2] <= self.width - m for _, b in boxes)

    # ---- geometry of edges: list of (layer, box) ----
    def m1_h(self, c0, c1, l):
        y, hm = self.ys[l], self.hm
        return [("Metal1", (self.xs[c0] - hm, y - hm, self.xs[c1] + hm, y + hm))]

    def m1_v(self, c, l0, l1):
        x, hm = self.xs[c], self.hm
        y0 = self.ys[l0] - hm if self.is_lane(l0) else self.pad(c, l0)[0]
        y1 = self.ys[l1] + hm if self.is_lane(l1) else self.pad(c, l1)[1]
        return [("Metal1", (x - hm, y0, x + hm, y1))]

    def poly_v(self, c, l0, l1):
        x, h = self.xs[c], r("Gat.a") // 2
        return [("GatPoly", (x - h, self.ys[l0], x + h, self.ys[l1]))]

    def poly_h(self, c0, c1, l):
        y, h = self.ys[l], r("Gat.a") // 2
        return [("GatPoly", (self.xs[c0] - h, y - h, self.xs[c1] + h, y + h))]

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
        # the endcap enclosure along the track (as for side == 0): Metal1 no
        # taller than a track wire, so the tracks above and below stay free
        xd = self.xs[c + side]
        out.append(("Metal1", (min(xp - hc - e, xd - self.hm), y - self.hm,
                               max(xp + hc + e, xd + self.hm), y + self.hm)))
        return out

    def via(self, c, l):
        x, y = self.xs[c], self.ys[l]
        vh = r("V1.a") // 2
        ex, ec = r("V1.c"), r("V1.c1")
        out = [("Via1", (x - vh, y - vh, x + vh, y + vh))]
        m2 = vh + r("M2.c1")
        out.append(("Metal2", (x - m2, y - m2, x + m2, y + m2)))
        ym = self.m2_levels[l]
        if ym != y:          # stub to this track's Metal2 level
            h = r("M2.a") // 2
            out.append(("Metal2", (x - h, min(y, ym) - h, x + h, max(y, ym) + h)))
        # the smallest pad (as the kit's Via1 in sg13g2_tech.lef), end caps
        # along the row: a via always joins a wire or a diffusion pad, and
        # fix_net grows a polygon below the Metal1 area afterwards
        wy, wx = vh + ex, vh + ec
        out.append(("Metal1", (x - wx, y - wy, x + wx, y + wy)))
        return out

    def access(self, c, l, escape="a"):
        """A pin's landing strip from column c along track l: Metal1 as tall
        as the kit's Via1 Metal1 pad (0.21 um) and one Metal2 pitch plus a
        pad long, with keep-outs for that via's cut and Metal2 pad, so a
        block router finds a via on it whatever its track offset; and an
        escape corridor in Metal2, the platform's vertical layer, to a Via2
        on the next Metal3 track wherever the row puts the tracks: up ("a"),
        down ("b") or both ways ("c"). A pin boxed in between horizontal Metal2 of the cell left
        OpenROAD's detailed router with shorts it never resolved (the
        all-cells block, 2026-12-16)."""
        x0, y = self.xs[c], self.ys[l]
        run = self.access_run
        if x0 - 145 < self.margin or x0 + run + 145 > self.width - self.margin:
            return None
        y0, y1 = {"a": (y, y + ESCAPE), "b": (y - ESCAPE, y),
                  "c": (y - ESCAPE_MID, y + ESCAPE_MID)}[escape]
        return [("Metal1", (x0 - 145, y - 105, x0 + run + 145, y + 105)),
                ("Via1.keep", (x0 - 95, y - 95, x0 + run + 95, y + 95)),
                ("Metal2.keep", (x0 - 145, y - 100, x0 + run + 145, y + 100)),
                ("Metal2.corr", (x0 - 145, y0, x0 + run + 145, y1))]

    def m2_h(self, c0, c1, l):
        y, h = self.m2_levels[l], r("M2.a") // 2
        return [("Metal2", (self.xs[c0] - h, y - h, self.xs[c1] + h, y + h))]

    def m2_v(self, c, l0, l1):
        x, h = self.xs[c], r("M2.a") // 2
        return [("Metal2", (x - h, self.m2_levels[l0] - h, x + h, self.m2_levels[l1] + h))]


# Negotiation schedules, tried in turn: (history added to a contested node
# per round, growth of the price of touching another net per round). A slow
# schedule settles crowded cells, a fast one cells with one hard crossing;
# neither alone routes every cell that the pair routes.
SCHEDULES = ((30, 1.2), (8, 1.4))
ESCAPES = ("a", "b", "c")      # a pin's landing-strip node: escape up, down, both ways
COST = {"m1h": 2, "m1v": 2, "poly": 3, "cont": 4, "via": 60, "m2": 4}


class Router:
    def __init__(self, grid, nets, fixed_store):
        self.g, self.nets, self.base = grid, nets, fixed_store
        self.metal2 = True

    # nodes: (layer, c, l) with layer in "p", "1", "2"
    def neighbours(self, node, net):
        g = self.g
        lay, c, l = node
        n_cols = len(g.xs)
        out = []
        if lay == "1":
            diff = g.kinds[c] == "d"
            if g.is_lane(l):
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
                if l2 not in g.ys:
                    continue
                if not g.is_track(l2) and not diff:
                    continue
                if not g.is_track(l) and not diff:
                    continue
                if not diff and not (g.is_track(l) and g.is_track(l2)):
                    continue
                out.append((("1", c, l2), COST["m1v"], lambda a=min(l, l2), b=max(l, l2): g.m1_v(c, a, b)))
            if self.metal2 and (g.is_track(l) or (diff and l in (0, g.L))):
                out.append((("2", c, l), COST["via"], lambda: g.via(c, l)))
            if g.is_track(l) and self.nets[net].pin:
                for k in ESCAPES:
                    out.append(((k, c, l), COST["cont"], lambda k=k: g.access(c, l, k)))
            if g.is_track(l) and g.kinds[c] == "g":
                out.append((("p", c, l), COST["cont"], lambda: g.contact(c, l, 0)))
            if g.is_track(l) and diff:
                for side in (-1, 1):
                    cg = c - side
                    if 0 <= cg < n_cols and g.kinds[cg] == "g":
                        out.append((("p", cg, l), COST["cont"] + 1, lambda cg=cg, side=side: g.contact(cg, l, side)))
        elif lay in ESCAPES:
            pass             # a pin's landing strip ends the path
        elif lay == "p":
            for dc in (-2, 2):       # a poly jumper to the next gate column, under the Metal1
                c2 = c + dc
                if g.is_track(l) and 0 <= c2 < n_cols:
                    out.append((("p", c2, l), COST["poly"] * 2, lambda a=min(c, c2), b=max(c, c2): g.poly_h(a, b, l)))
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
            for l2 in (l - 1, l + 1):
                if l2 in g.m2_levels:
                    out.append((("2", c, l2), COST["m2"], lambda a=min(l, l2), b=max(l, l2): g.m2_v(c, a, b)))
            if l in (0, g.L) and g.kinds[c] == "d" or g.is_track(l):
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
            return [("Metal1", (t.x - g.pad_hx, y0, t.x + g.pad_hx, y1))]
        if t.kind == "ng":
            return [("GatPoly", (t.x - h, t.ytop, t.x + h, g.ys[1]))]
        if t.kind == "pg":
            return [("GatPoly", (t.x - h, g.ys[g.T], t.x + h, t.ytop))]
        return [("GatPoly", (t.x - h, t.ytop[0], t.x + h, t.ytop[1]))]

    def route_net(self, net, soft, used_nodes, penalty):
        """Connect the terminals of one net; its boxes go into `soft`.
        Returns its edges [(nodes, [(layer, box)])], or None if no path exists even
        through other nets' (soft) wires."""
        terms = net.terms
        geo = []
        tree = set()
        for n in self.term_nodes(terms[0]):
            tree.add(n)
        pending = [set(self.term_nodes(t)) for t in terms[1:]]
        pending = [p for p in pending if not (p & tree)]

        def grow(path):
            for nodes, boxes in path[1]:
                for lay, b in boxes:
                    soft.add(lay, b, net.name)
                geo.append((nodes, boxes))
                tree.update(nodes)
            tree.add(path[0])

        while pending:
            path = self._dijkstra(tree, set().union(*pending), net.name, soft, used_nodes, penalty)
            if path is None:
                return None
            grow(path)
            pending = [p for p in pending if not (p & tree)]
        if net.pin:
            # a pin ends in a landing strip on a channel track
            targets = {(k, c, l) for k in ESCAPES for c in range(len(self.g.xs))
                       for l in range(1, self.g.T + 1)}
            path = self._dijkstra(tree, targets, net.name, soft, used_nodes, penalty)
            if path is None:
                return None
            grow(path)
            self.access[net.name] = path[0]
        self.nodes[net.name] = tree
        return geo

    def _price(self, boxes, net, soft):
        """None if the edge breaks a rule against fixed geometry (or a cut of
        its own net); else the set of other nets whose wires it would touch."""
        if boxes is None or not self.g.inside(boxes):
            return None
        hit = set()
        for lay, b in boxes:
            if self.base.conflict(lay, b, net):
                return None
            for n in soft.conflicts(lay, b, net):
                if n == net:
                    return None
                hit.add(n)
        return hit

    @staticmethod
    def _cut_near_path(boxes, node, prev):
        """A cut of this edge too close to a cut earlier on the same path, or
        a keep-out of this edge (a pin's landing strip) too close to any
        shape of its layer earlier on the path (the path is not in the store
        yet; a via just before the strip would put the net's own Metal2
        where the block router's via must land)."""
        cuts = [(lay, b) for lay, b in boxes if lay in CUTS]
        keeps = [(lay.split(".")[0], b) for lay, b in boxes if lay.endswith(".keep")]
        if not cuts and not keeps:
            return False
        n = node
        while n in prev:
            n, earlier = prev[n]
            for lay, b in earlier:
                for lay2, b2 in cuts:
                    if lay == lay2 and b != b2 and _too_close(b, b2, r(SPACING[lay])):
                        return True
                for lay2, b2 in keeps:
                    if lay == lay2 and _too_close(b, b2, r(SPACING[lay])):
                        return True
        return False

    def _dijkstra(self, sources, targets, net, soft, used_nodes, penalty):
        """Cheapest path; crossing another net's wire costs `penalty` and
        each node carries its congestion history."""
        dist, prev = {}, {}
        heap = []
        cnt = itertools.count()
        hist = self.hist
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
                nd = d + cost + hist.get(nb, 0)
                if nd >= dist.get(nb, 1e18):
                    continue
                boxes = mk()
                hit = self._price(boxes, net, soft)
                if hit is None or self._cut_near_path(boxes, node, prev):
                    continue
                nd += penalty * len(hit)
                if nd >= dist.get(nb, 1e18):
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
                    if DEBUG:
                        print("cuts", name, a, b)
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
                        if DEBUG:
                            print("fill", name, layer, box, store.conflicts(layer, box, name), self.g.inside([(layer, box)]))
                        return False
                    store.add(layer, box, name)
            else:
                return False
        return (self._fix_area(name, store) and self._bridge_corners(name, store)
                and self._wide_enough(name, store))

    def _bridge_corners(self, name, store):
        """Same-net shapes that come closer than the spacing only corner to
        corner are not bridged by the closing above (its bridge is narrower
        than the spacing and opens again). KLayout's space check on the
        merged net finds them; each is filled with a box of at least the
        minimum width, or the net is not tidy."""
        import klayout.db as kdb
        for layer, width in (("Metal1", "M1.a"), ("Metal2", "M2.a"), ("GatPoly", "Gat.a")):
            space, w = _space(layer), r(width)
            for _ in range(6):
                reg = kdb.Region()
                for b in store.of_net(name).get(layer, []):
                    reg.insert(kdb.Box(*b))
                pairs = list(reg.merged().space_check(space, False, kdb.Metrics.Euclidian).each())
                if not pairs:
                    break
                for ep in pairs:
                    # a box over the gap that overlaps both sides by a full
                    # width, so that it leaves no diagonal neck
                    bb = ep.bbox()
                    g = r("grid")
                    box = ((bb.left - w) // g * g, (bb.bottom - w) // g * g,
                           -(-(bb.right + w) // g) * g, -(-(bb.top + w) // g) * g)
                    if store.conflict(layer, box, name) or not self.g.inside([(layer, box)]):
                        if DEBUG:
                            print("corner", name, layer, box)
                        return False
                    store.add(layer, box, name)
            else:
                return False
        return True

    @staticmethod
    def _wide_enough(name, store):
        """No part of the net's Metal or poly narrower than the minimum width
        (a fill or a growth can leave a neck): a morphological opening with
        a square of that width must give the shape back."""
        import gdstk
        for layer, width in (("Metal1", "M1.a"), ("Metal2", "M2.a"), ("GatPoly", "Gat.a")):
            boxes = store.of_net(name).get(layer, [])
            if not boxes:
                continue
            half = r(width) / 2 - 1
            merged = gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in boxes], [], "or")
            opened = gdstk.offset(gdstk.offset(merged, -half, join="miter", use_union=True),
                                  half, join="miter", use_union=True)
            if any(p.area() > 1 for p in gdstk.boolean(merged, opened, "not")):
                if DEBUG:
                    print("narrow", name, layer)
                return False
        return True

    def _fix_area(self, name, store):
        """Grow each too-small Metal polygon of the net along one of its
        boxes; repeated, because a growth may partly overlap the polygon."""
        for layer, rule_name in AREA.items():
            need = rule(rule_name) * 1e6
            for _ in range(8):
                small = self._small_polygon(name, store, layer, need)
                if small is None:
                    break
                if not self._grow(name, store, layer, need, *small):
                    if DEBUG:
                        print("area", name, layer, small[0].bounding_box(), small[0].area(), need)
                    return False
            else:
                return False
        return True

    @staticmethod
    def _small_polygon(name, store, layer, need):
        import gdstk
        boxes = store.of_net(name).get(layer, [])
        if not boxes:
            return None
        for p in gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in boxes], [], "or"):
            if p.area() < need:
                return p, boxes
        return None

    def _grow(self, name, store, layer, need, p, boxes):
        (x0, y0), (x1, y1) = p.bounding_box()
        inside = [b for b in boxes if b[0] >= x0 and b[2] <= x1 and b[1] >= y0 and b[3] <= y1]
        for b in sorted(inside, key=lambda b: -(b[2] - b[0]) * (b[3] - b[1])):
            long_x = (b[2] - b[0]) >= (b[3] - b[1])
            for horiz in (long_x, not long_x):     # along the box first, then across
                w = (b[3] - b[1]) if horiz else (b[2] - b[0])
                extra = math.ceil((need - p.area()) / w / (2 * r("grid"))) * r("grid") + r("grid")
                for lo, hi in ((extra, extra), (2 * extra, 0), (0, 2 * extra)):
                    nb = (b[0] - lo, b[1], b[2] + hi, b[3]) if horiz else (b[0], b[1] - lo, b[2], b[3] + hi)
                    if not store.conflict(layer, nb, name) and self.g.inside([(layer, nb)]):
                        store.add(layer, nb, name)
                        return True
        return False

    def solve(self, max_rounds=25):
        """Metal1 and poly alone first; Metal2 only for a cell that does not
        route without it (in-cell Metal2 walls off a block router's Metal2:
        an OR2-like TH12 took a Metal2 wire when it was always allowed, and
        OpenROAD then found no access pattern for the cell at some sites)."""
        for self.metal2 in (False, True):
            for hist_step, growth in SCHEDULES:
                store = self._negotiate(max_rounds, hist_step, growth)
                if store is not None:
                    return store
        return None

    def _negotiate(self, max_rounds, hist_step, growth):
        """Route every signal net by negotiated congestion (PathFinder):
        each round rips up and reroutes every net, paying for wires that
        touch other nets (more each round) and for nodes that were contested
        before. When no two nets touch, the same-net gaps are filled; a net
        that cannot be tidied makes its nodes dearer and the rounds go on.
        Returns the store (fixed + routed geometry) or None."""
        names = sorted((k for k, n in self.nets.items() if not n.fixed),
                       key=lambda k: (-len(self.nets[k].terms), k))
        self.hist = {}
        self.nodes = {}
        self.access = {}
        soft = Store()
        routes = {}
        penalty = 20
        for _ in range(max_rounds):
            for k in names:
                soft.remove_net(k)
                edges = self.route_net(self.nets[k], soft, self.base_nodes, penalty)
                if edges is None:
                    if DEBUG:
                        print("blocked by fixed geometry:", k)
                    return None      # blocked by fixed geometry alone
                routes[k] = edges
            hot = {}     # net -> nodes at the ends of its clashing edges
            for k in names:
                for nodes, boxes in routes[k]:
                    if any(soft.conflicts(lay, b, k) - {k} for lay, b in boxes):
                        hot.setdefault(k, set()).update(nodes)
                        if DEBUG and _ == max_rounds - 1:
                            print(k, nodes, [(lay, b, soft.conflicts(lay, b, k)) for lay, b in boxes])
            if DEBUG:
                print("round", _, "penalty", penalty, "clash", sorted(hot))
            if not hot:
                store = self.base.copy()
                for k in names:
                    for _nodes, boxes in routes[k]:
                        for lay, b in boxes:
                            store.add(lay, b, k)
                bad = [k for k in names if not self.fix_net(k, store)]
                if not bad:
                    if DEBUG:
                        print("routed in round", _, "schedule", hist_step, growth)
                    self.store = store
                    return store
                hot = {k: self.nodes[k] for k in bad}
                if DEBUG:
                    print("cannot tidy", bad)
            for k in sorted(hot):
                for node in hot[k]:
                    self.hist[node] = self.hist.get(node, 0) + hist_step
            penalty = int(penalty * growth)
        return None


def _crosses_track(lo, hi, pitch, m2w):
    """[lo, hi] holds a whole Metal2 track (width m2w) of the site grid."""
    k = -(-(lo + m2w // 2) // pitch)
    return k * pitch + m2w // 2 <= hi
