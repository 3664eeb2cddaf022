"""A small channel router in poly and Metal1 (Metal2 only where Metal1 fails).

Every signal net gets one horizontal segment:
  - ("m1", t): a Metal1 segment on channel track t; diffusion contacts reach it
    by vertical Metal1 stubs, gates by their poly line and a poly contact;
  - ("m2row", "n"|"p"): a net that lives in one diffusion row only runs in
    Metal2 over that row, with Via1 on its diffusion contacts;
  - ("m2", t): Metal2 on track t, with Via1 landings on each terminal.
Every choice is turned into rectangles and checked against the other nets'
rectangles with the rule table's spacings, so what the search accepts is
what gets drawn. The search is exhaustive (backtracking) with the fewest
Metal2 nets first; a cell either routes or is refused."""
import itertools
from dataclasses import dataclass, field

from nalto.layout.frame import r
from nalto.layout.place import GAP


@dataclass
class Term:
    kind: str        # "nd"/"pd": diffusion contact in the N/P row; "ng"/"pg": gate in one row; "g": gate in both
    x: int
    pad: tuple = None  # (y0, y1) of the diffusion contact pad
    conts: tuple = ()  # bottom y of each contact in the column


@dataclass
class Net:
    name: str
    terms: list = field(default_factory=list)
    pin: bool = False
    fixed: bool = False   # rails: one fixed geometry


class RouteError(RuntimeError):
    pass


def _slot(row, i):
    s = row[i] if 0 <= i < len(row) else None
    return None if s is GAP else s


def collect_nets(pl, frame, x_of, pins, rails=("VDD", "VSS")):
    """Terminals of every net (rails included, as fixed nets)."""
    nets = {}

    def net(name):
        return nets.setdefault(name, Net(name, pin=name in pins, fixed=name in rails))

    uses = {}
    for row in (pl.n, pl.p):
        for i, s in enumerate(row):
            s = _slot(row, i)
            if s is None:
                continue
            name = s if i % 2 == 0 else s.g
            uses[name] = uses.get(name, 0) + 1
    for row, tag, is_p in ((pl.n, "n", False), (pl.p, "p", True)):
        for i in range(0, pl.n_slots, 2):
            s = _slot(row, i)
            if s is None:
                continue
            if s in rails or uses[s] > 1 or s in pins:
                ws = [m.w for m in (_slot(row, i - 1), _slot(row, i + 1)) if m is not None]
                w = int(round(min(ws) * 1000))
                net(s).terms.append(Term(tag + "d", x_of(i), frame.pad(is_p, w),
                                         tuple(frame.contacts(is_p, w))))
    for i in range(1, pl.n_slots, 2):
        gn, gp = _slot(pl.n, i), _slot(pl.p, i)
        gn, gp = (gn.g if gn else None), (gp.g if gp else None)
        for g in (gn, gp):
            if g in rails:
                raise RouteError(f"gate tied to {g}: not supported by this router")
        if gn is not None and gn == gp:
            net(gn).terms.append(Term("g", x_of(i)))
        else:
            if gn is not None:
                net(gn).terms.append(Term("ng", x_of(i)))
            if gp is not None:
                net(gp).terms.append(Term("pg", x_of(i)))
    return nets


class Geometry:
    """Rectangles (x0, y0, x1, y1) per layer for one net and one choice."""

    def __init__(self):
        self.boxes = {}
        self._bbox = {}

    def bbox(self, layer):
        if layer not in self._bbox:
            bs = self.boxes.get(layer)
            self._bbox[layer] = None if not bs else (
                min(b[0] for b in bs), min(b[1] for b in bs), max(b[2] for b in bs), max(b[3] for b in bs))
        return self._bbox[layer]

    def add(self, layer, x0, y0, x1, y1):
        self._bbox = {}
        self.boxes.setdefault(layer, []).append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


SPACING = {"Metal1": "M1.b", "GatPoly": "Gat.b", "Metal2": "M2.b", "Cont": "Cnt.b", "Via1": "V1.b"}


def _too_close(a, b, space):
    dx = max(b[0] - a[2], a[0] - b[2])
    dy = max(b[1] - a[3], a[1] - b[3])
    if dx < 0 and dy < 0:
        return True           # overlap
    if dx >= space or dy >= space:
        return False
    # corner-to-corner: Euclidean distance (as the KLayout deck measures)
    return max(dx, 0) ** 2 + max(dy, 0) ** 2 < space * space


def conflicts(ga, gb):
    for layer, rule_name in SPACING.items():
        space = r(rule_name)
        ba, bb = ga.bbox(layer), gb.bbox(layer)
        if ba is None or bb is None or not _too_close(ba, bb, space):
            continue
        for a in ga.boxes.get(layer, ()):
            for b in gb.boxes.get(layer, ()):
                if _too_close(a, b, space):
                    return True
    return False


class Router:
    def __init__(self, frame, nets, width, height):
        self.f, self.nets, self.width, self.height = frame, nets, width, height
        self._geo = {}

    # ---------- geometry of one net for one choice ----------
    def pad_offsets(self):
        """A gate contact may sit on the gate or beside it (over the
        neighbouring diffusion), as far as the next gate's poly allows:
        this is what lets a gate be contacted next to a Metal1 stub."""
        f = self.f
        side = 2 * f.slot_pitch - r("Gat.a") // 2 - r("Gat.b") - f.poly_pad // 2
        return (0, -side, side)

    def choices(self, n):
        if n.fixed:
            return [("rail", None, ())]
        gates = [t for t in n.terms if t.kind in ("g", "ng", "pg")]
        offs = list(itertools.product(self.pad_offsets(), repeat=len(gates)))
        tracks = range(len(self.f.tracks))
        out = [("m1", t, o) for t in tracks for o in offs]
        if not n.pin:
            kinds = {t.kind for t in n.terms}
            if kinds == {"nd"}:
                out.append(("m2row", "n", ()))
            if kinds == {"pd"}:
                out.append(("m2row", "p", ()))
            out += [("m2", t, o) for t in tracks for o in offs]
        return out

    def geometry(self, n, choice):
        key = (n.name, choice)
        if key in self._geo:
            return self._geo[key]
        g = self._build(n, choice)
        self._geo[key] = g
        return g

    def _build(self, n, choice):
        f = self.f
        g = Geometry()
        hm, hc = r("M1.a") // 2, r("Cnt.a") // 2
        kind, t_idx, offsets = choice
        offsets = iter(offsets)
        xs_pads = []
        xs_m1 = [(t.x - hm, t.x + hm) for t in n.terms if t.kind in ("nd", "pd")]
        ty = f.tracks[t_idx] if kind in ("m1", "m2") else None
        via_half = r("V1.a") // 2
        via_pad_x = via_half + r("V1.c")           # Metal1 around a Via1, sides
        via_pad_y = via_half + r("V1.c1")          # Metal1 end cap around a Via1
        area = int(r_area("M1.d"))

        def row_via_pad(x, yc, is_p):
            """Metal1 under a Via1 on a diffusion pad, grown towards the
            row's rail until it holds the Metal1 minimum area."""
            h = max(2 * via_pad_y, -(-area // (2 * via_pad_x)))
            h = -(-h // r("grid")) * r("grid")
            if is_p:
                g.add("Metal1", x - via_pad_x, yc - via_pad_y, x + via_pad_x, yc - via_pad_y + h)
            else:
                g.add("Metal1", x - via_pad_x, yc + via_pad_y - h, x + via_pad_x, yc + via_pad_y)
            g.add("Via1", x - via_half, yc - via_half, x + via_half, yc + via_half)
        for t in n.terms:
            x = t.x
            if t.kind in ("nd", "pd"):
                y0, y1 = t.pad
                g.add("Metal1", x - hm, y0, x + hm, y1)
                if kind == "rail":
                    if n.name == "VSS" and t.kind == "nd":
                        g.add("Metal1", x - hm, 0, x + hm, y1)
                    elif n.name == "VDD" and t.kind == "pd":
                        g.add("Metal1", x - hm, y0, x + hm, self.height)
                    else:
                        raise RouteError(f"{n.name} contact in the wrong row")
                elif kind == "m2":
                    # Via1 on the contact pad, Metal2 up/down to the track:
                    # Metal2 crosses every Metal1 segment in the channel
                    yc = (y0 + y1) // 2
                    row_via_pad(x, yc, t.kind == "pd")
                    e = via_half + r("M2.c1")
                    g.add("Metal2", x - r("M2.a") // 2, min(yc - e, ty), x + r("M2.a") // 2, max(yc + e, ty))
                elif kind == "m1":
                    if t.kind == "nd":
                        g.add("Metal1", x - hm, y0, x + hm, ty + hm)
                    else:
                        g.add("Metal1", x - hm, ty - hm, x + hm, y1)
                elif kind == "m2row":
                    row_via_pad(x, (y0 + y1) // 2, t.kind == "pd")
            else:
                if kind in ("rail", "m2row"):
                    raise RouteError("gate on a rail or row net")
                half_pad = f.poly_pad // 2
                xp = x + next(offsets)          # contact centre
                xs_pads.append(xp)
                if t.kind == "ng":
                    g.add("GatPoly", x - r("Gat.a") // 2, f.yn1, x + r("Gat.a") // 2, ty + half_pad)
                elif t.kind == "pg":
                    g.add("GatPoly", x - r("Gat.a") // 2, ty - half_pad, x + r("Gat.a") // 2, f.yp0)
                else:
                    g.add("GatPoly", x - r("Gat.a") // 2, f.yn1, x + r("Gat.a") // 2, f.yp0)
                g.add("GatPoly", min(x - r("Gat.a") // 2, xp - half_pad), ty - half_pad,
                      max(x + r("Gat.a") // 2, xp + half_pad), ty + half_pad)
                g.add("Cont", xp - hc, ty - hc, xp + hc, ty + hc)
                if xp == x:   # end caps along the track
                    g.add("Metal1", xp - hc - r("M1.c1"), ty - hm, xp + hc + r("M1.c1"), ty + hm)
                    xs_m1.append((xp - hc - r("M1.c1"), xp + hc + r("M1.c1")))
                else:         # beside the gate: end caps across the track, flush sides
                    g.add("Metal1", xp - hc, ty - hc - r("M1.c1"), xp + hc, ty + hc + r("M1.c1"))
                    xs_m1.append((xp - hc, xp + hc))
                x = xp
            if kind == "m2" and t.kind not in ("nd", "pd"):
                wx = max(2 * via_pad_x, -(-area // (2 * via_pad_y)))
                half = -(-wx // (2 * r("grid"))) * r("grid")
                g.add("Metal1", x - half, ty - via_pad_y, x + half, ty + via_pad_y)
                g.add("Via1", x - via_half, ty - via_half, x + via_half, ty + via_half)
        if kind == "m1":
            lo, hi = self.m1_extent(n, xs_m1)
            g.add("Metal1", lo, ty - hm, hi, ty + hm)
            if n.pin:
                g.pin = (lo, ty - hm, hi, ty + hm)
        elif kind in ("m2", "m2row"):
            xs = [t.x for t in n.terms if t.kind in ("nd", "pd")] + xs_pads
            yc = ty if kind == "m2" else (n.terms[0].pad[0] + n.terms[0].pad[1]) // 2
            end = via_half + r("M2.c1")
            lo, hi = min(xs) - end, max(xs) + end
            min_len = -(-int(r_area("M2.d")) // r("M2.a"))
            while hi - lo < min_len:
                lo, hi = lo - 5, hi + 5
            g.add("Metal2", lo, yc - r("M2.a") // 2, hi, yc + r("M2.a") // 2)
        self._check_inside(n, g)
        return g

    def m1_extent(self, n, xs_m1):
        f = self.f
        lo, hi = min(a for a, _ in xs_m1), max(b for _, b in xs_m1)
        lo_lim, hi_lim = f.edge_margin, self.width - f.edge_margin
        if n.pin:
            # long enough for the Metal1 area rule and to cross a Metal2 track
            while hi - lo < f.pin_min_len or not _crosses_track(lo, hi, f.site, r("M2.a")):
                if hi + 5 <= hi_lim and (hi - lo) % 10 == 0 or lo - 5 < lo_lim:
                    hi += 5
                else:
                    lo -= 5
                if hi > hi_lim:
                    raise RouteError(f"no room for pin {n.name}")
        return lo, hi

    def _check_inside(self, n, g):
        m = self.f.edge_margin
        for layer, boxes in g.boxes.items():
            for b in boxes:
                if layer in ("Metal1",) and n.fixed:
                    continue
                if b[0] < m or b[2] > self.width - m:
                    raise RouteError(f"{n.name} runs off the cell on {layer}")

    # ---------- search ----------
    def solve(self, budget=200000, max_m2=None):
        """Fewest-Metal2 assignment (exhaustive, forward checking), or None."""
        names = sorted(self.nets, key=lambda k: (not self.nets[k].fixed, -len(self.nets[k].terms)))
        options = {}
        for k in names:
            opts = []
            for c in self.choices(self.nets[k]):
                try:
                    opts.append((c, self.geometry(self.nets[k], c)))
                except RouteError:
                    continue
            if not opts:
                return None
            options[k] = opts
        self._names, self._options, self._compat = names, options, {}
        limit = len(names) if max_m2 is None else max_m2
        for m2 in range(0, limit + 1):
            sol = self._search(m2, budget)
            if sol is not None:
                return sol
        return None

    def _compatible(self, a, ia, b):
        """Bitmask of b's options compatible with option ia of net a."""
        key = (a, ia, b)
        if key not in self._compat:
            ga = self._options[a][ia][1]
            mask = 0
            for ib, (_, gb) in enumerate(self._options[b]):
                if not conflicts(ga, gb):
                    mask |= 1 << ib
            self._compat[key] = mask
        return self._compat[key]

    def _search(self, max_m2, budget):
        names, options = self._names, self._options
        is_m2 = {k: [c[0].startswith("m2") for c, _ in options[k]] for k in names}
        domains = {k: (1 << len(options[k])) - 1 for k in names}
        chosen = {}
        steps = [0]

        def rec(domains, m2):
            if len(chosen) == len(names):
                return True
            steps[0] += 1
            if steps[0] > budget:
                return False
            # most constrained net next
            k = min((n for n in names if n not in chosen), key=lambda n: bin(domains[n]).count("1"))
            dom = domains[k]
            for i in range(len(options[k])):
                if not dom >> i & 1:
                    continue
                if is_m2[k][i] and m2 >= max_m2:
                    continue
                nd = dict(domains)
                ok = True
                for o in names:
                    if o in chosen or o == k:
                        continue
                    nd[o] &= self._compatible(k, i, o)
                    if not nd[o]:
                        ok = False
                        break
                if not ok:
                    continue
                chosen[k] = i
                if rec(nd, m2 + is_m2[k][i]):
                    return True
                del chosen[k]
            return False

        if rec(domains, 0):
            return {k: options[k][i] for k, i in chosen.items()}
        return None


def r_area(name):
    """An area rule in nm2."""
    from nalto.layout.rules import rule
    return rule(name) * 1e6


def _crosses_track(lo, hi, pitch, m2w):
    k = -(-(lo + m2w // 2) // pitch)
    return k * pitch + m2w // 2 <= hi
