"""Negative controls: damage built cells on purpose and show that the check
meant to catch each kind of damage does catch it.

Each damage reads build/gds/<cell>.gds with klayout.db, finds its target by
geometry and connectivity (never by coordinates), and writes a damaged copy
build/damage/<cell>/<damage>.gds with the same top cell name; a cell where the
damage has nothing to hit is reported "not applicable" with the reason.

- spacing_cut      (every cell) one Metal1 shape is extended towards a Metal1
                   shape of another net until they are 0.14 um apart (M1.b is
                   0.18 um), without touching: kit DRC must report M1.b.
- contact_removed  (every cell) the only Cont of one poly island (a gate
                   contact) is removed, leaving that gate floating: kit LVS
                   must FAIL.
- inner_node_cut   (every cell with an inner node) the net that drives the
                   output stage (`zb`) is split by removing a strip of its
                   Metal1 (else Metal2, else one via or contact): kit LVS must
                   FAIL, and the Magic extraction of the copy must fail the
                   ngspice bench at typ.
- keeper_contact_removed (new-static cells) a node shared behind the keepers
                   (a source/drain net of a transistor gated by Z) loses the
                   only contact by which a keeper's diffusion reaches it: kit
                   LVS must FAIL and the bench at typ must fail.
- hold0_cut        (static cells) the node behind the Z-gated hold0 PMOS on zb
                   is split so that PMOS is cut off from the rest of the hold0
                   network: kit LVS must FAIL and the bench at typ must fail.

Kit DRC and kit LVS run on every copy and every undamaged cell, over check
sheets (many layouts on one sheet, one kit run: DRC violations are given to
the layout whose cell holds them, LVS runs in deep mode with one schematic
subcircuit per layout and a verdict per subcircuit). The extracted bench runs
on BENCH_CELLS only (one cell per library style) to keep CI time.

Usage:
    python -m nalto.verify.damage [<cell> ...] [--jobs=N] [--markdown=FILE] [--bench-all]

Without cells: every cell of LIBRARY_CELLS (the cells must be built). With one
cell, its bench runs too. Prints a progress line per check, the table damage x
cell x check x caught and the wall time; exits 1 if any damage is not caught
(or an undamaged cell fails a check: then the control proves nothing), 2 on
errors.
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from nalto.paths import BUILD, CDL_DIR, GDS_DIR, NaltoError, cpus
from nalto.verify.sheet import drc_sheet, lvs_sheet

DAMAGE_DIR = BUILD / "damage"

# (layer, datatype)
ACTIV, GATPOLY, CONT, METAL1, METAL1_TEXT, VIA1, METAL2, NWELL = \
    (1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (19, 0), (10, 0), (31, 0)

SPACING_TARGET_NM = 140        # spacing_cut: new Metal1 gap (M1.b = 180 nm)
GRID_NM = 5                    # manufacturing grid
SPACING_SEARCH_NM = 600        # look for Metal1 gaps up to this wide
CUT_GAP_NM = 240               # inner_node_cut: width of the removed strip (> M1.b)


# ---------------------------------------------------------------- connectivity

class _UnionFind:
    def __init__(self):
        self.parent = {}

    def find(self, x):
        self.parent.setdefault(x, x)
        while self.parent[x] != x:
            self.parent[x] = self.parent[self.parent[x]]
            x = self.parent[x]
        return x

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[max(ra, rb)] = min(ra, rb)


def _region(layout, cell, ld):
    import klayout.db as db
    li = layout.find_layer(*ld)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li))


def _polys(region):
    return [p for p in region.merged().each()]


def _touching(poly, others_region_list):
    """Indices of the polygons in others_region_list touching or overlapping `poly`."""
    import klayout.db as db
    r = db.Region(poly)
    return [i for i, o in enumerate(others_region_list) if not r.interacting(o).is_empty()]


@dataclass
class Transistor:
    gate: object           # db.Polygon: GatPoly & Activ
    poly: int              # poly island index
    diffs: list            # diffusion piece indices (source/drain)


class Connectivity:
    """Nets of a flat Nalto cell built from the drawn layers: diffusion pieces
    (Activ not under GatPoly), poly islands, Metal1 and Metal2 polygons,
    joined by Cont and Via1; named by the Metal1 text labels."""

    def __init__(self, layout, cell, metal1=None, override=None):
        import klayout.db as db
        self.layout, self.cell = layout, cell
        override = dict(override or {})
        if metal1 is not None:
            override[METAL1] = metal1

        def layer(ld):
            return override[ld] if ld in override else _region(layout, cell, ld)
        act = _region(layout, cell, ACTIV)
        poly = _region(layout, cell, GATPOLY)
        m1 = layer(METAL1)
        self.diff = _polys(act - poly)
        self.poly = _polys(poly)
        self.m1 = _polys(m1)
        self.m2 = _polys(layer(METAL2))
        self.cont = [p for p in layer(CONT).each()]
        self.via1 = [p for p in layer(VIA1).each()]
        self.nwell = _region(layout, cell, NWELL).merged()
        self.act_region = act.merged()
        rd = [db.Region(p) for p in self.diff]
        rp = [db.Region(p) for p in self.poly]
        r1 = [db.Region(p) for p in self.m1]
        r2 = [db.Region(p) for p in self.m2]
        self.uf = uf = _UnionFind()
        for i in range(len(self.diff)):
            uf.find(("diff", i))
        for i in range(len(self.poly)):
            uf.find(("poly", i))
        for i in range(len(self.m1)):
            uf.find(("m1", i))
        for i in range(len(self.m2)):
            uf.find(("m2", i))
        # contacts: Metal1 <-> poly (outside Activ) or diffusion
        self.cont_m1, self.cont_lower = {}, {}
        for k, c in enumerate(self.cont):
            ms = _touching(c, r1)
            over_poly = _touching(c, rp)
            over_diff = _touching(c, rd)
            lower = [("poly", i) for i in over_poly] + [("diff", i) for i in over_diff]
            self.cont_m1[k] = [("m1", i) for i in ms]
            self.cont_lower[k] = lower
            nodes = self.cont_m1[k] + lower
            for n in nodes[1:]:
                uf.union(nodes[0], n)
        for v in self.via1:
            nodes = [("m1", i) for i in _touching(v, r1)] + [("m2", i) for i in _touching(v, r2)]
            for n in nodes[1:]:
                uf.union(nodes[0], n)
        # transistors: GatPoly over Activ
        self.transistors = []
        for g in (poly & act).merged().each():
            pi = _touching(g, rp)
            di = _touching(g, rd)
            self.transistors.append(Transistor(g, pi[0] if pi else -1, di))
        # labels
        self.names = {}
        li = layout.find_layer(*METAL1_TEXT)
        if li is not None:
            for s in cell.shapes(li).each():
                if not s.is_text():
                    continue
                pt = s.text.trans.disp
                probe = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
                for i, r in enumerate(r1):
                    if not r.interacting(probe).is_empty():
                        self.names.setdefault(self.net(("m1", i)), s.text.string)

    def net(self, node):
        return self.uf.find(node)

    def name(self, node) -> str:
        root = self.net(node)
        return self.names.get(root, f"net{root[0]}{root[1]}")

    def net_of_label(self, label):
        for root, nm in self.names.items():
            if nm == label:
                return root
        raise NaltoError(f"no Metal1 label {label} in {self.cell.name}")

    def nodes_of(self, root, kind=None):
        return [n for n in list(self.uf.parent) if self.net(n) == root
                and (kind is None or n[0] == kind)]

    def poly_contacts(self):
        """{poly island: [contact indices]} of the Cont over GatPoly outside Activ."""
        import klayout.db as db
        out = {}
        for k, c in enumerate(self.cont):
            if not db.Region(c).interacting(self.act_region).is_empty():
                continue
            for kind, i in self.cont_lower[k]:
                if kind == "poly":
                    out.setdefault(i, []).append(k)
        return out

    def diff_contacts(self, root):
        """Indices of the Cont over Activ that land on a diffusion piece of net `root`."""
        return [k for k, low in self.cont_lower.items()
                if any(kind == "diff" and self.net((kind, i)) == root for kind, i in low)]

    def is_pmos(self, t: Transistor) -> bool:
        import klayout.db as db
        return not db.Region(t.gate).interacting(self.nwell).is_empty()

    def gated_by(self, root):
        """Transistors whose gate poly is on net `root`."""
        return [t for t in self.transistors if t.poly >= 0 and self.net(("poly", t.poly)) == root]

    def diff_nets(self, t: Transistor):
        return {self.net(("diff", d)) for d in t.diffs}


def _load(gds: Path, topcell: str):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(topcell)
    if cell is None:
        raise NaltoError(f"{gds} has no cell {topcell}")
    cell.flatten(True)
    return layout, cell


def _replace_layer(layout, cell, ld, region):
    li = layout.layer(*ld)
    cell.shapes(li).clear()
    cell.shapes(li).insert(region.merged())


# ---------------------------------------------------------------- the damages

def damage_spacing_cut(layout, cell) -> str:
    """Extend one Metal1 polygon towards a Metal1 polygon of another net so
    that their gap becomes SPACING_TARGET_NM (no touch)."""
    import klayout.db as db
    con = Connectivity(layout, cell)
    m1 = db.Region()
    for p in con.m1:
        m1.insert(p)
    width = 160                      # M1.a: the new stub is at least this long
    cands = []
    pairs = m1.isolated_check(SPACING_SEARCH_NM, False, db.Region.Projection)
    # corner-to-corner pairs already closer than the target (legal under M1.b's
    # projection metric) are not the stub's doing
    close0 = m1.merged().isolated_check(SPACING_TARGET_NM).count()
    for ep in pairs.each():
        e1, e2 = ep.first, ep.second
        d = ep.distance()
        if d <= SPACING_TARGET_NM + 20:
            continue
        horiz = e1.y1 == e1.y2 and e2.y1 == e2.y2
        vert = e1.x1 == e1.x2 and e2.x1 == e2.x2
        if not (horiz or vert):
            continue
        if horiz:
            lo = max(min(e1.x1, e1.x2), min(e2.x1, e2.x2))
            hi = min(max(e1.x1, e1.x2), max(e2.x1, e2.x2))
            a, b = e1.y1, e2.y1
        else:
            lo = max(min(e1.y1, e1.y2), min(e2.y1, e2.y2))
            hi = min(max(e1.y1, e1.y2), max(e2.y1, e2.y2))
            a, b = e1.x1, e2.x1
        if hi - lo < width:
            continue
        # stub from edge 1 to SPACING_TARGET_NM short of edge 2
        far = b - SPACING_TARGET_NM if b > a else b + SPACING_TARGET_NM
        if far % GRID_NM:
            far += (GRID_NM - far % GRID_NM) if far < b else -(far % GRID_NM)
        src = [i for i, p in enumerate(con.m1) if not db.Region(p).interacting(
            db.Region(db.Edge(e1.p1, e1.p2).bbox().enlarged(1, 1))).is_empty()]
        dst = [i for i, p in enumerate(con.m1) if not db.Region(p).interacting(
            db.Region(db.Edge(e2.p1, e2.p2).bbox().enlarged(1, 1))).is_empty()]
        if len(src) != 1 or len(dst) != 1 or src == dst:
            continue
        if con.net(("m1", src[0])) == con.net(("m1", dst[0])):
            continue                 # same net: not an unrelated shape
        # stub positions on the manufacturing grid, the middle of the overlap first
        first = -(-lo // GRID_NM) * GRID_NM
        mid = (lo + hi) // 2 - width // 2
        starts = sorted(range(first, hi - width + 1, GRID_NM), key=lambda v: (abs(v - mid), v))
        for s0 in starts:
            s1 = s0 + width
            if horiz:
                stub = db.Box(s0, min(a, far), s1, max(a, far))
            else:
                stub = db.Box(min(a, far), s0, max(a, far), s1)
            new = (m1 + db.Region(stub)).merged()
            if new.count() != m1.merged().count():
                continue                 # would touch another shape
            if new.isolated_check(SPACING_TARGET_NM).count() != close0:
                continue                 # comes closer than intended to something
            cands.append((d, -(hi - lo), stub.left, stub.bottom, stub, src[0], dst[0], new))
            break
    if not cands:
        raise NaltoError(f"spacing_cut: no Metal1 gap below {SPACING_SEARCH_NM} nm "
                         f"between two nets that a stub can narrow in {cell.name}")
    cands.sort(key=lambda c: c[:4])
    d, _, _, _, stub, a, b, new = cands[0]
    _name_inner(con, cell.name)
    _replace_layer(layout, cell, METAL1, new)
    dbu = layout.dbu
    return (f"Metal1 of {con.name(('m1', a))} extended by a {stub.width() * dbu:.3f} x "
            f"{stub.height() * dbu:.3f} um stub at ({stub.left * dbu:.3f}, "
            f"{stub.bottom * dbu:.3f}): gap to {con.name(('m1', b))} "
            f"{d * dbu:.3f} -> {SPACING_TARGET_NM * dbu:.3f} um")


def damage_contact_removed(layout, cell) -> str:
    """Delete the only Cont of one poly island (a gate contact)."""
    import klayout.db as db
    con = Connectivity(layout, cell)
    pcs = con.poly_contacts()
    singles = sorted(((con.cont[ks[0]].bbox().left, con.cont[ks[0]].bbox().bottom, i, ks[0])
                      for i, ks in pcs.items() if len(ks) == 1))
    if not singles:
        raise NaltoError(f"contact_removed: no poly island with a single contact in {cell.name}")
    _, _, island, k = singles[0]
    victim = con.cont[k]
    cont = _region(layout, cell, CONT) - db.Region(victim)
    _replace_layer(layout, cell, CONT, cont)
    gates = sum(1 for t in con.transistors if t.poly == island)
    b = victim.bbox()
    dbu = layout.dbu
    return (f"removed the only contact ({b.left * dbu:.3f}, {b.bottom * dbu:.3f}) of the "
            f"poly island of net {con.name(('poly', island))} ({gates} gate"
            f"{'s' if gates != 1 else ''} left floating)")


def inner_node(con: Connectivity, output: str = "Z", inputs=("A", "B", "C", "D", "RST")):
    """Root of the net gating the output stage: the gate net of the transistors
    with one source/drain on `output`, excluding input pins and the output."""
    zroot = con.net_of_label(output)
    named_in = {con.names[r] for r in con.names if con.names[r] in inputs}
    found = set()
    for t in con.transistors:
        if t.poly < 0:
            continue
        if any(con.net(("diff", d)) == zroot for d in t.diffs):
            g = con.net(("poly", t.poly))
            if g != zroot and con.names.get(g) not in named_in:
                found.add(g)
    if len(found) != 1:
        raise NaltoError(f"inner node of {con.cell.name}: expected one net gating the "
                         f"output stage, found {len(found)}")
    return found.pop()


def _name_inner(con: Connectivity, cell: str):
    """Give the unlabelled inner node its schematic name (e.g. 'zb') in `con`."""
    try:
        root = inner_node(con)
    except NaltoError:
        return None
    name = schematic_inner_name(cell)
    if name and root not in con.names:
        con.names[root] = name
    return con.names.get(root)


def schematic_inner_name(cell: str, output: str = "Z"):
    """Name of the net gating the output stage in build/cdl/<cell>.cdl (e.g.
    'zb'), or None if the CDL is missing or not unique."""
    path = CDL_DIR / f"{cell}.cdl"
    if not path.is_file():
        return None
    names = set()
    for ln in path.read_text().splitlines():
        tok = ln.split()
        if len(tok) >= 5 and tok[0][:1] in "Mm" and output in (tok[1], tok[3]):
            if tok[2] != output and tok[2] not in ("A", "B", "C", "D", "RST"):
                names.add(tok[2])
    return names.pop() if len(names) == 1 else None


class NotApplicable(NaltoError):
    """The damage has no target in this cell (e.g. no hold0 network)."""


def _anchors(con: Connectivity, root):
    return [n for n in con.nodes_of(root) if n[0] in ("poly", "diff")]


def _cut_net(layout, cell, con: Connectivity, root, accept=None):
    """The smallest change that splits net `root` in two or more parts, tried in
    this order: a CUT_GAP_NM strip of its Metal1, of its Metal2, one Via1
    removed, one Cont removed. `accept(dcon)` may reject a split. Returns
    (layer, new region of that layer, what, parts)."""
    import klayout.db as db
    anchors = _anchors(con, root)
    if len(anchors) < 2:
        raise NotApplicable(f"net {con.name(root)} has one anchor only: nothing to split")

    def split(override):
        dcon = Connectivity(layout, cell, override=override)
        roots = {dcon.net(a) for a in anchors}
        if len(roots) < 2 or (accept and not accept(dcon)):
            return 0
        return len(roots)

    dbu = layout.dbu
    for ld, kind, stops in ((METAL1, "m1", (CONT, VIA1)), (METAL2, "m2", (VIA1,))):
        polys = con.m1 if kind == "m1" else con.m2
        allr = db.Region()
        for p in polys:
            allr.insert(p)
        vias = db.Region()
        for sld in stops:
            vias += _region(layout, cell, sld)
        cands = []
        for _, i in con.nodes_of(root, kind):
            poly = polys[i]
            box = poly.bbox()
            for vertical in (True, False):
                lo, hi = (box.left, box.right) if vertical else (box.bottom, box.top)
                for x in range(lo, hi - CUT_GAP_NM + 1, 10):
                    if vertical:
                        strip = db.Box(x, box.bottom - 1, x + CUT_GAP_NM, box.top + 1)
                    else:
                        strip = db.Box(box.left - 1, x, box.right + 1, x + CUT_GAP_NM)
                    cut = db.Region(poly) & db.Region(strip)
                    # the cut must not uncover any part of a contact or via
                    if cut.is_empty() or not (cut & vias).is_empty():
                        continue
                    cands.append((cut.area(), not vertical, x, cut))
        cands.sort(key=lambda c: c[:3])
        for _, _, _, cut in cands:
            new = allr - cut
            parts = split({ld: new})
            if parts:
                b = cut.bbox()
                layer = "Metal1" if kind == "m1" else "Metal2"
                return ld, new, (f"removed {b.width() * dbu:.3f} x {b.height() * dbu:.3f} um "
                                 f"of its {layer} at ({b.left * dbu:.3f}, {b.bottom * dbu:.3f})"), parts
    for ld, shapes, lname in ((VIA1, con.via1, "Via1"), (CONT, con.cont, "Cont")):
        for k, v in sorted(enumerate(shapes), key=lambda kv: (kv[1].bbox().left, kv[1].bbox().bottom)):
            if ld == CONT and not any(con.net(n) == root for n in con.cont_m1[k]):
                continue
            if ld == VIA1 and not any(con.net(("m1", i)) == root
                                      for i in _touching(v, [db.Region(p) for p in con.m1])):
                continue
            new = db.Region()
            for j, w in enumerate(shapes):
                if j != k:
                    new.insert(w)
            parts = split({ld: new})
            if parts:
                b = v.bbox()
                return ld, new, f"removed its {lname} at ({b.left * dbu:.3f}, {b.bottom * dbu:.3f})", parts
    raise NotApplicable(f"no Metal1/Metal2 cut or single Via1/Cont removal splits net "
                        f"{con.name(root)}")


def damage_inner_node_cut(layout, cell) -> str:
    """Remove a strip of the inner node's Metal1 so that the net splits in two
    (Metal2, then a via or contact, where no Metal1 cut splits it)."""
    con = Connectivity(layout, cell)
    try:
        root = inner_node(con)
    except NaltoError as exc:
        raise NotApplicable(str(exc)) from exc
    label = _name_inner(con, cell.name) or con.name(root)
    ld, new, what, parts = _cut_net(layout, cell, con, root)
    _replace_layer(layout, cell, ld, new)
    return f"inner node {label}: {what}; the net splits into {parts} parts"


def _schematic(cell: str):
    from nalto.schematic.styles import build_subckt
    return build_subckt(cell)


def _feedback_root(con: Connectivity, devices):
    gates = {d.g for d in devices}
    if gates != {"Z"}:
        raise NotApplicable(f"feedback net {sorted(gates)} is not the labelled output Z")
    return con.net_of_label("Z")


def damage_keeper_contact_removed(layout, cell) -> str:
    """New-static cells: a node shared behind the keepers is a source/drain net
    of a transistor gated by the feedback net Z (neither zb, Z, VDD nor VSS).
    Delete the only diffusion contact (Cont over Activ) by which a keeper's
    diffusion reaches that node, so the keeper no longer joins it."""
    import klayout.db as db
    keepers = [d for d in _schematic(cell.name).devices if d.role == "keeper"]
    if not keepers:
        raise NotApplicable("no keeper: the gate holds no state, so no shared keeper node")
    con = Connectivity(layout, cell)
    zroot = _feedback_root(con, keepers)
    skip = {zroot} | {con.net_of_label(n) for n in ("VDD", "VSS")}
    try:
        skip.add(inner_node(con))
    except NaltoError:
        pass
    kts = con.gated_by(zroot)
    kdiffs = {d for t in kts for d in t.diffs}
    nodes = set()
    for t in kts:
        nodes |= con.diff_nets(t) - skip
    if not nodes:
        raise NotApplicable("no keeper node found in the layout")
    cands = []
    for root in nodes:
        anchors = _anchors(con, root)
        for k in con.diff_contacts(root):
            pieces = [i for kind, i in con.cont_lower[k] if kind == "diff"]
            # the only contact of this diffusion piece, and the piece is a keeper's
            if any(len([j for j in con.diff_contacts(root)
                        if ("diff", i) in con.cont_lower[j]]) != 1 for i in pieces):
                continue
            if not any(i in kdiffs for i in pieces):
                continue
            new = db.Region()
            for j, c in enumerate(con.cont):
                if j != k:
                    new.insert(c)
            dcon = Connectivity(layout, cell, override={CONT: new})
            if len({dcon.net(a) for a in anchors}) < 2:
                continue
            b = con.cont[k].bbox()
            cands.append((b.left, b.bottom, con.name(root), len(con.diff_contacts(root)), new))
    if not cands:
        raise NotApplicable("no keeper diffusion reaches a keeper node by a single contact")
    cands.sort(key=lambda c: c[:2])
    x, y, name, n, new = cands[0]
    _replace_layer(layout, cell, CONT, new)
    dbu = layout.dbu
    return (f"removed the only contact ({x * dbu:.3f}, {y * dbu:.3f}) between a keeper's "
            f"diffusion and the shared keeper node {name} ({n} diffusion contacts on the "
            f"node before); the keeper no longer joins it")


def damage_hold0_cut(layout, cell) -> str:
    """Static cells: split the node between a Z-gated hold0 PMOS (on zb) and
    the rest of the hold0 network, so that hold0 is disconnected."""
    hold0 = [d for d in _schematic(cell.name).devices if d.role == "hold0"]
    if not hold0:
        raise NotApplicable("no hold0 network (the gate holds no state)")
    con = Connectivity(layout, cell)
    zroot = _feedback_root(con, [d for d in hold0 if d.g in ("Z", "q")] or hold0[:1])
    zb = inner_node(con)
    heads = [t for t in con.gated_by(zroot) if con.is_pmos(t) and zb in con.diff_nets(t)]
    if not heads:
        raise NotApplicable("no Z-gated PMOS on the inner node")
    heads.sort(key=lambda t: (t.gate.bbox().left, t.gate.bbox().bottom))
    why = []
    for head in heads:
        hnodes = con.diff_nets(head) - {zb}
        if len(hnodes) != 1:
            why.append("a hold0 PMOS has no separate node behind it")
            continue
        root = hnodes.pop()
        hdiff = [("diff", d) for d in head.diffs if con.net(("diff", d)) == root]
        others = [a for a in _anchors(con, root) if a not in hdiff]

        def accept(dcon):     # the hold0 PMOS loses the rest of its network
            mine = {dcon.net(a) for a in hdiff}
            return any(dcon.net(a) not in mine for a in others)
        try:
            ld, new, what, parts = _cut_net(layout, cell, con, root, accept)
        except NotApplicable as exc:
            why.append(str(exc))
            continue
        _replace_layer(layout, cell, ld, new)
        return (f"hold0 node {con.name(root)} (behind the Z-gated PMOS on zb, 1 of "
                f"{len(heads)}): {what}; that PMOS is cut off from the rest of hold0")
    raise NotApplicable("; ".join(why))


@dataclass(frozen=True)
class Damage:
    name: str
    apply: Callable            # (layout, cell) -> detail text
    checks: tuple              # checks that must catch it ('drc:<rule>', 'lvs', 'bench')
    what: str
    styles: tuple = None       # the cell styles it targets (None: every style)


DAMAGES = [
    Damage("spacing_cut", damage_spacing_cut, ("drc:M1.b",),
           "Metal1 stub brings two nets to 0.14 um (M1.b 0.18 um)"),
    Damage("contact_removed", damage_contact_removed, ("lvs",),
           "the only contact of a gate's poly island removed"),
    Damage("inner_node_cut", damage_inner_node_cut, ("lvs", "bench"),
           "inner node (output stage gate net) Metal1 cut in two"),
    Damage("keeper_contact_removed", damage_keeper_contact_removed, ("lvs", "bench"),
           "new static: the only contact to a shared keeper node removed", ("nst",)),
    Damage("hold0_cut", damage_hold0_cut, ("lvs", "bench"),
           "static: the hold0 network cut off the hold0 PMOS", ("st",)),
]
DAMAGE_BY_NAME = {d.name: d for d in DAMAGES}


@dataclass
class DamageCopy:
    damage: Damage
    gds: Path
    detail: str


def make_damage(cell: str, damage, gds=None, out_dir=None) -> DamageCopy:
    """Write build/damage/<cell>/<damage>.gds from the built GDS of `cell`.
    Raises NotApplicable when the cell has nothing this damage can hit."""
    damage = DAMAGE_BY_NAME[damage] if isinstance(damage, str) else damage
    gds = Path(gds or GDS_DIR / f"{cell}.gds")
    if not gds.is_file():
        raise NaltoError(f"{gds} not found: build the cell first (make cell CELL={cell})")
    layout, top = _load(gds, cell)
    detail = damage.apply(layout, top)
    out = Path(out_dir or DAMAGE_DIR / cell) / f"{damage.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp.gds")
    layout.write(str(tmp))
    tmp.replace(out)
    return DamageCopy(damage, out, detail)


def make_all(cell: str, gds=None, out_dir=None, damages=None):
    """(copies, {damage name: why not applicable}) for one cell."""
    from nalto.logic.gates import parse_cell
    style = parse_cell(cell).style
    copies, na = [], {}
    for d in damages or DAMAGES:
        if d.styles and style not in d.styles:
            continue
        try:
            copies.append(make_damage(cell, d, gds, out_dir))
        except NotApplicable as exc:
            na[d.name] = str(exc)
    return copies, na


# ---------------------------------------------------------------- the checks

# The extracted ngspice bench (extraction + walk at typ) runs on one
# cell per library style only, to keep the suite within its CI budget; kit
# DRC and kit LVS run on every cell.
BENCH_CELLS = ("nalto_th22_st_1", "nalto_th22_nst_1", "nalto_th22_sst_1")
DRC_PER_SHEET = 22             # layouts per kit DRC run
LVS_PER_SHEET = 40             # layouts per kit LVS run


@dataclass
class CheckOutcome:
    check: str
    target: str               # 'clean' or the damage name
    failed: bool              # the check rejected the layout
    result: str               # short text: counts / verdict


def run_check(check: str, gds, cell: str, run_dir) -> CheckOutcome:
    """Run one check on `gds` alone; `failed` is True when the check rejects it.
    'drc:<rule>' fails only if <rule> is among the violations."""
    run_dir = Path(run_dir)
    gds = Path(gds)
    if check.startswith("drc"):
        from nalto.verify.drc import run_drc
        rule = check.split(":", 1)[1] if ":" in check else None
        res = run_drc(gds, cell, run_dir)
        hit = res.per_rule.get(rule, 0) if rule else res.total
        rules = ", ".join(f"{r}={n}" for r, n in sorted(res.per_rule.items())) or "none"
        return CheckOutcome(check, "", hit > 0, f"{res.total} violations ({rules})")
    if check == "lvs":
        from nalto.verify.lvs import run_lvs
        res = run_lvs(gds, CDL_DIR / f"{cell}.cdl", cell, run_dir)
        return CheckOutcome(check, "", not res.passed, "PASS" if res.passed else "FAIL")
    if check == "bench":
        from nalto.char.bench import model_for, run_bench
        from nalto.logic.gates import parse_cell
        from nalto.verify.extract import extract
        run_dir.mkdir(parents=True, exist_ok=True)
        ext = extract(gds, cell, out=run_dir / f"{cell}.ext.spice")
        inputs, nz = model_for(parse_cell(cell).gate.name)
        res = run_bench(ext.path, ext.ports, inputs, nz, corner="typ", cell=cell,
                        run_dir=run_dir / "bench")
        return CheckOutcome(check, "", not res.passed,
                            f"{'PASS' if res.passed else 'FAIL'} typ, "
                            f"{len(res.mismatches)}/{len(res.steps)} steps wrong")
    raise NaltoError(f"unknown check '{check}'")


@dataclass
class DamageRow:
    damage: str
    check: str
    detail: str
    clean: str                # the check's result on the undamaged cell
    damaged: str              # its result on the damaged copy
    clean_ok: bool            # the undamaged cell passed
    caught: bool              # the damaged copy failed
    cell: str = ""
    applicable: bool = True   # False: the cell has nothing this damage can hit (detail says why)

    @property
    def ok(self):
        return (not self.applicable) or (self.clean_ok and self.caught)

    @property
    def verdict(self):
        if not self.applicable:
            return "n/a"
        return "yes" if self.ok else ("NO" if self.clean_ok else "NO (undamaged fails)")


def _chunks(items, size, n_min):
    n = max(n_min, -(-len(items) // size)) if items else 0
    n = min(n, len(items))
    return [items[i::n] for i in range(n)] if n else []


def run_library(cells=None, jobs: int = None, work=None, bench_cells=BENCH_CELLS,
                damages=None, log=print):
    """Damage every cell of `cells` (default LIBRARY_CELLS) with every damage
    that applies, run the checks that must catch each damage on the damaged
    copies and on the undamaged cells, return [DamageRow]."""
    from nalto.flow.build import LIBRARY_CELLS
    cells = list(cells or LIBRARY_CELLS)
    jobs = max(1, jobs or cpus())
    work = Path(work or DAMAGE_DIR)
    damages = damages or DAMAGES
    t0 = time.time()
    copies, na = {}, {}
    for cell in cells:
        cps, why = make_all(cell, out_dir=work / cell, damages=damages)
        copies[cell] = cps
        na[cell] = why
    # targets per check
    drc, lvs, bench = [], [], []
    for cell in cells:
        gds = GDS_DIR / f"{cell}.gds"
        want = {c for cp in copies[cell] for c in cp.damage.checks}
        benched = cell in bench_cells
        if any(c.startswith("drc") for c in want):
            drc.append((cell, "clean", gds))
        if "lvs" in want:
            lvs.append((cell, "clean", gds))
        if "bench" in want and benched:
            bench.append((cell, "clean", gds))
        for cp in copies[cell]:
            t = (cell, cp.damage.name, cp.gds)
            if any(c.startswith("drc") for c in cp.damage.checks):
                drc.append(t)
            if "lvs" in cp.damage.checks:
                lvs.append(t)
            if "bench" in cp.damage.checks and benched:
                bench.append(t)
    runs = []      # (label, n checks, fn)
    for i, ch in enumerate(_chunks(drc, DRC_PER_SHEET, min(jobs, 2))):
        runs.append(("drc", ch, lambda ch=ch, i=i: drc_sheet(ch, work / "sheets" / f"drc{i}")))
    for cell, target, gds in bench:
        runs.append(("bench", [(cell, target, gds)],
                     lambda c=cell, t=target, g=gds: {(c, t): run_check(
                         "bench", g, c, work / c / "runs" / f"{t}_bench")}))
    for i, ch in enumerate(_chunks(lvs, LVS_PER_SHEET, min(jobs, 2))):
        runs.append(("lvs", ch, lambda ch=ch, i=i: lvs_sheet(ch, work / "sheets" / f"lvs{i}")))
    total = sum(len(r[1]) for r in runs)
    log(f"damage: {len(cells)} cells, {sum(len(v) for v in copies.values())} damaged copies "
        f"({time.time() - t0:.1f} s); {total} checks in {len(runs)} tool runs on {jobs} workers")
    results = {"drc": {}, "lvs": {}, "bench": {}}
    done = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(fn): (kind, ch) for kind, ch, fn in runs}
        from concurrent.futures import as_completed
        for fut in as_completed(futs):
            kind, ch = futs[fut]
            out = fut.result()
            results[kind].update(out)
            for key in sorted(out):
                done += 1
                v = out[key]
                if kind == "drc":
                    txt = f"{sum(v.values())} violations" + (f" ({_rules(v)})" if v else "")
                elif kind == "lvs":
                    txt = "PASS" if v else "FAIL"
                else:
                    txt = v.result
                log(f"[{done}/{total}] {time.time() - t0:6.1f} s  {kind:5s} {key[0]} {key[1]}: {txt}")
    rows = []
    for cell in cells:
        for cp in copies[cell]:
            for check in cp.damage.checks:
                if check == "bench" and cell not in bench_cells:
                    continue
                if check.startswith("drc"):
                    rule = check.split(":", 1)[1] if ":" in check else None
                    cl, dm = results["drc"][(cell, "clean")], results["drc"][(cell, cp.damage.name)]
                    rows.append(DamageRow(
                        cp.damage.name, check, cp.detail,
                        f"{sum(cl.values())} violations" + (f" ({_rules(cl)})" if cl else ""),
                        f"{sum(dm.values())} violations" + (f" ({_rules(dm)})" if dm else ""),
                        sum(cl.values()) == 0, (dm.get(rule, 0) if rule else sum(dm.values())) > 0,
                        cell))
                elif check == "lvs":
                    cl, dm = results["lvs"][(cell, "clean")], results["lvs"][(cell, cp.damage.name)]
                    rows.append(DamageRow(cp.damage.name, check, cp.detail,
                                          "PASS" if cl else "FAIL", "PASS" if dm else "FAIL",
                                          cl, not dm, cell))
                else:
                    cl, dm = results["bench"][(cell, "clean")], results["bench"][(cell, cp.damage.name)]
                    rows.append(DamageRow(cp.damage.name, check, cp.detail, cl.result, dm.result,
                                          not cl.failed, dm.failed, cell))
        for name, why in na[cell].items():
            rows.append(DamageRow(name, "-", why, "", "", True, False, cell, applicable=False))
    order = {d.name: i for i, d in enumerate(DAMAGES)}
    rows.sort(key=lambda r: (order.get(r.damage, 99), cells.index(r.cell), r.check))
    record_rows(rows)
    log(f"damage: done in {time.time() - t0:.1f} s wall")
    return rows


def record_rows(rows):
    """One nalto.results record per damage, cell and check (for nalto.unmet):
    passed when the damaged copy is caught and the undamaged cell passes;
    `<cell>.na` where the cell has nothing the damage can hit."""
    from nalto.results import record
    for r in rows:
        name = f"{r.cell}.na" if not r.applicable else f"{r.cell}.{r.check.replace(':', '_')}"
        record(f"damage/{r.damage}", name, r.ok,
               "" if r.ok else f"{r.verdict}: undamaged {r.clean}, damaged {r.damaged}",
               cells=[r.cell], detail=r.detail)


def _rules(counter):
    return ", ".join(f"{r}={n}" for r, n in sorted(counter.items()))


# Damages whose checks live in other tests (not repeated here: the harness
# only lists them in the report).
ELSEWHERE = [
    ("TH23w2 inputs A/B swapped", "nalto_th23w2_{st,nst,sst,dyn}_1 schematic",
     "switch-level proof", "tests/test_schematic.py::test_switch_level_catches_swapped_inputs"),
    ("hold1 / hold0 / keeper / weak devices removed", "th23 st, th23 nst, th22 sst schematics",
     "switch-level proof", "tests/test_schematic.py::test_switch_level_catches_missing_hold"),
    ("LEF pin A moved 0.1 um", "views/lef/nalto.lef", "LEF ports = GDS pins",
     "tests/test_views.py::test_lef_moved_pin_is_caught"),
    ("Liberty cell_rise halved", "views/lib/nalto_typ_1p20V_25C.lib", "Liberty vs bench delays",
     "tests/test_views.py::test_liberty_halved_delay_is_caught"),
    ("kit cell copied into a Nalto GDS", "planted kit copy (plain and mirrored)", "kit XOR",
     "tests/test_kitxor.py::test_planted_kit_copy_is_equal, test_cli_fails_on_planted_copy"),
]


def text_table(rows) -> str:
    head = ("damage", "cell", "check", "undamaged", "damaged", "caught")
    body = [(r.damage, r.cell, r.check, r.clean, r.damaged, r.verdict) for r in rows]
    w = [max(len(str(x[i])) for x in [head] + body) for i in range(len(head))]
    lines = ["  ".join(str(x[i]).ljust(w[i]) for i in range(len(head))) for x in [head] + body]
    lines.insert(1, "  ".join("-" * n for n in w))
    return "\n".join(lines)


def summary(rows):
    """{(damage, check): [cells applied, caught, undamaged cells failing]}."""
    out = {}
    for r in rows:
        if not r.applicable:
            continue
        s = out.setdefault((r.damage, r.check), [0, 0, 0])
        s[0] += 1
        s[1] += r.ok
        s[2] += not r.clean_ok
    return out


def markdown_table(rows, cell: str = None, command: str = None, seconds: float = None) -> str:
    """Markdown: counts per damage x check, then one row per damage x cell x check."""
    cells = list(dict.fromkeys(r.cell for r in rows))
    out = ["# Negative controls (damage harness)", ""]
    cmd = command or ("python -m nalto.verify.damage" + (f" {cell}" if cell else ""))
    out.append(f"Regenerate with `{cmd} --markdown reports/damage.md`. Each damage writes a "
               f"damaged copy of a built cell to `build/damage/<cell>/<damage>.gds`; the check "
               f"named must reject the copy and pass the undamaged cell. Kit DRC and kit LVS run "
               f"on every cell; the extracted ngspice bench (typ) only on "
               f"{', '.join(f'`{c}`' for c in BENCH_CELLS)} (one cell per library style, for CI "
               f"time). Kit DRC and LVS run over check sheets (many cells, one kit run; DRC "
               f"violations assigned by position, LVS verdict per subcircuit in deep mode)."
               + (f" {len(cells)} cells, {seconds:.0f} s wall." if seconds else ""))
    from nalto.runinfo import run_line
    out.append(run_line(f"{cmd} --markdown reports/damage.md"))
    out.append("")
    out.append("| damage | check | cells | caught | undamaged fails | cells n/a (damage) |")
    out.append("|---|---|---|---|---|---|")
    s = summary(rows)
    for d in DAMAGES:
        nna = sum(1 for r in rows if r.damage == d.name and not r.applicable)
        keys = [k for k in s if k[0] == d.name]
        for k in keys:
            out.append(f"| {d.name} | {k[1]} | {s[k][0]} | {s[k][1]}/{s[k][0]} | {s[k][2]} | {nna} |")
        if not keys and nna:
            out.append(f"| {d.name} | - | 0 | - | - | {nna} |")
    out.append("")
    out.append("Tested elsewhere (not repeated by the harness):")
    out.append("")
    out.append("| damage | on | check | test |")
    out.append("|---|---|---|---|")
    for d, on, c, t in ELSEWHERE:
        out.append(f"| {d} | {on} | {c} | `{t}` |")
    out.append("")
    out.append("## Every damage x cell x check")
    out.append("")
    out.append("| damage | cell | check | undamaged | damaged | caught | what was done |")
    out.append("|---|---|---|---|---|---|---|")
    for r in rows:
        v = r.verdict if r.verdict in ("yes", "n/a") else f"**{r.verdict}**"
        out.append(f"| {r.damage} | {r.cell} | {r.check} | {r.clean} | {r.damaged} | {v} | "
                   f"{r.detail} |")
    return "\n".join(out) + "\n"


def write_markdown(rows, path, cell: str = None, seconds: float = None) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(markdown_table(rows, cell, seconds=seconds))
    return path


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m nalto.verify.damage", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="cells (default: LIBRARY_CELLS)")
    ap.add_argument("--jobs", type=int, default=None,
                    help="parallel tool runs (default: the CPUs this process may use)")
    ap.add_argument("--markdown", help="also write the table as Markdown to this file")
    ap.add_argument("--bench-all", action="store_true",
                    help="run the extracted bench on every cell, not one per style")
    args = ap.parse_args(argv)
    t0 = time.time()
    single = args.cells[0] if len(args.cells) == 1 else None
    bench_cells = args.cells if (args.bench_all or single) else BENCH_CELLS
    if args.bench_all and not args.cells:
        from nalto.flow.build import LIBRARY_CELLS
        bench_cells = LIBRARY_CELLS
    try:
        rows = run_library(args.cells or None, args.jobs, bench_cells=bench_cells)
    except NaltoError as exc:
        print(f"DAMAGE ERROR: {exc}", file=sys.stderr)
        return 2
    secs = time.time() - t0
    print()
    print(text_table(rows))
    for (d, c), (n, k, bad) in summary(rows).items():
        print(f"{d:24s} {c:9s} caught {k}/{n}" + (f" ({bad} undamaged fail)" if bad else ""))
    print(f"total wall time {secs:.1f} s")
    if args.markdown:
        write_markdown(rows, args.markdown, single, secs)
    return 0 if all(r.ok for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
