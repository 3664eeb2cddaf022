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

LVS alone must catch these (kit DRC passes on the copy, kit LVS fails it for
the reason named):
- lvs_width_step   (every cell) one transistor's W one 5 nm grid step wider:
                   an Activ edge moved over its gate, source and drain.
- lvs_length_step  (every cell) one transistor's L one grid step longer: a
                   GatPoly edge moved over its gate and end caps.
- lvs_ports_swapped (every cell) A and Z swapped in the .SUBCKT line of a
                   copy of the cell's CDL; the cell is bound on a sheet as a
                   block binds it (sheet.lvs_sheet with bound=True).
- lvs_ports_unequal (cells whose inputs differ) two inputs of different
                   weight swapped in the .SUBCKT line, bound the same way.
- lvs_tol_*        (one cell) a schematic copy with one W or L off by half the
                   LVS tolerance (kit LVS must pass) or twice it (must fail).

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
import re
import sys
import time
from collections import Counter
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


# ---------------------------------------------------------------- LVS-only damages
# One transistor one manufacturing-grid step off in W or L: the layout copy
# stays clean in kit DRC (the changed shapes are held to every rule they
# touch before the copy is written; kit DRC on the copy is the proof), so
# LVS alone must catch it.

PSD = (14, 0)


def _rule_nm(name: str) -> int:
    from nalto.layout.rules import rule
    return round(rule(name) * 1000)


def _gate_boxes(con: Connectivity):
    """[(transistor, gate box)] of the rectangular gates, left to right, bottom to top."""
    out = []
    for t in con.transistors:
        b = t.gate.bbox()
        if t.gate.area() == b.area() and t.poly >= 0:
            out.append((t, b))
    return sorted(out, key=lambda tb: (tb[1].left, tb[1].bottom))


def _past_tolerance(param: str, old_nm: int, new_nm: int) -> str:
    """How far a size change lies past the LVS tolerance on `param`."""
    from nalto.verify.lvs import mos_tolerance
    tol = mos_tolerance()[param]
    limit = max(tol["absolute"] * 1000, tol["relative"] * old_nm)
    return (f"{(new_nm - old_nm) / old_nm:+.2%}, {abs(new_nm - old_nm) / limit:.0f} times the "
            f"LVS tolerance")


def _step_layers(layout, cell):
    """(Connectivity, Activ, GatPoly, Cont, NWell, pSD) of a cell drawn in nm,
    for the size steps (merged regions; Cont as drawn)."""
    if round(layout.dbu * 1000) != 1:
        raise NaltoError(f"{cell.name}: database unit {layout.dbu} um, expected 0.001")
    return (Connectivity(layout, cell), _region(layout, cell, ACTIV).merged(),
            _region(layout, cell, GATPOLY).merged(), _region(layout, cell, CONT),
            _region(layout, cell, NWELL).merged(), _region(layout, cell, PSD).merged())


def _no_slack(damage: str, edge: str, cell, blocked: Counter) -> NaltoError:
    return NaltoError(f"{damage}: no transistor of {cell.name} has {edge} edge with a grid "
                      f"step of slack in every rule it touches (candidates turned down: "
                      f"{', '.join(f'{k} {n}' for k, n in sorted(blocked.items()))})")


def _grown_activ_blocker(grown, pmos: bool, cont_on_poly, nwell, psd, psd_nm: int):
    """The rule a grown piece of Activ breaks near a poly contact (Cnt.e),
    the NWell edge (NW.c / NW.d) or pSD (within psd_nm: pSD.c/pSD.d for
    source and drain, pSD.i/pSD.j where a gate grows), or None."""
    if not (cont_on_poly & grown.sized(_rule_nm("Cnt.e"))).is_empty():
        return "Cnt.e"
    near_nw, near_psd = grown.sized(_rule_nm("NW.c")), grown.sized(psd_nm)
    if pmos and not ((near_nw - nwell).is_empty() and (near_psd - psd).is_empty()):
        return "NW.c/pSD"
    if not pmos and not ((near_nw & nwell).is_empty() and (near_psd & psd).is_empty()):
        return "NW.d/pSD"
    return None


def _device_words(con: Connectivity, t: Transistor, kind: str) -> str:
    def name(node):
        root = con.net(node)
        return con.names.get(root, "an inner node")
    sd = sorted(name(("diff", d)) for d in t.diffs)
    return f"{kind} gated by {name(('poly', t.poly))} between {' and '.join(sd)}"


def damage_width_step(layout, cell) -> str:
    """Move the Activ edge of one transistor outward by one grid step over
    the gate and its source and drain, each to the row's end or, where
    another gate shares it, to Act.c past the gate (no new Activ edge faces
    the gate closer than Act.c or another gate's poly closer than Gat.d):
    its W grows by GRID_NM, every other gate stays as it was."""
    import klayout.db as db
    con, act, poly, cont, nwell, psd = _step_layers(layout, cell)
    cont_on_poly = cont.not_interacting(act)
    step = GRID_NM
    act_b, act_c, gat_c, gat_d = _rule_nm("Act.b"), _rule_nm("Act.c"), _rule_nm("Gat.c"), _rule_nm("Gat.d")
    psd_i = _rule_nm("pSD.i")
    act_c_before = poly.enclosed_check(act, act_c, False, db.Region.Projection).count()
    gates_before = poly & act
    gate_region = gates_before.merged()
    gat_d_before = poly.separation_check(act, gat_d).count()
    blocked = Counter()              # why each candidate was turned down (for the error)
    for t, g in _gate_boxes(con):
        pmos = con.is_pmos(t)
        left = [con.diff[d] for d in t.diffs if con.diff[d].bbox().right <= g.left]
        right = [con.diff[d] for d in t.diffs if con.diff[d].bbox().left >= g.right]
        if len(left) != 1 or len(right) != 1:
            blocked["no single source and drain"] += 1
            continue
        # each side: to the row's end, else Act.c past the gate with Gat.d
        # left before the next gate's poly
        ends = []
        for piece, lo in ((left[0], True), (right[0], False)):
            pb = piece.bbox()
            shares = not (gate_region.interacting(db.Region(piece)) - db.Region(g)).is_empty()
            if not shares:
                ends.append(pb.left if lo else pb.right)
            elif pb.width() >= act_c + gat_d:
                ends.append(g.left - act_c if lo else g.right + act_c)
        if len(ends) != 2:
            blocked["source or drain too short"] += 1
            continue
        x0, x1 = ends
        for up in (True, False):
            y = g.top if up else g.bottom
            sgn = 1 if up else -1

            def box(xa, xb, d0, d1):        # a box from y + sgn*d0 to y + sgn*d1
                return db.Box(xa, min(y + sgn * d0, y + sgn * d1), xb, max(y + sgn * d0, y + sgn * d1))
            bump = db.Region(box(x0, x1, 0, step))
            new_act = act + bump
            # source and drain run straight along the edge the whole way
            if not (db.Region(box(x0, x1, -1, 0)) - act).is_empty():
                blocked["edge not straight"] += 1
                continue
            # Act.b: no Activ (other, or a jog of this one) beyond the edge near the bump
            if not (act & db.Region(box(x0 - act_b, x1 + act_b, 0, step + act_b))).is_empty():
                blocked["Act.b"] += 1
                continue
            # Act.c, the kit's form: GatPoly enclosed by Activ, projection metric
            if new_act.merged().count() != act.count() or \
                    poly.enclosed_check(new_act, act_c, False, db.Region.Projection).count() > act_c_before:
                blocked["Act.c"] += 1
                continue
            # this gate grows by the step, every other gate stays as it was
            if ((poly & new_act) ^ (gates_before + db.Region(box(g.left, g.right, 0, step)))).area():
                blocked["another gate changes"] += 1
                continue
            # Gat.c: the gate's poly reaches past the end cap beyond the new edge
            if not (db.Region(box(g.left, g.right, 0, step + gat_c)) - poly).is_empty():
                blocked["Gat.c"] += 1
                continue
            # Gat.d, the kit's form: GatPoly separation from Activ
            if poly.separation_check(new_act, gat_d).count() > gat_d_before:
                blocked["Gat.d"] += 1
                continue
            # Cnt.e, NW.c / NW.d, pSD.c .. pSD.j (the bump holds part of a gate)
            why = _grown_activ_blocker(bump, pmos, cont_on_poly, nwell, psd, psd_i)
            if why:
                blocked[why] += 1
                continue
            _replace_layer(layout, cell, ACTIV, new_act)
            dbu = layout.dbu
            kind = "PMOS" if pmos else "NMOS"
            return (f"W of the {_device_words(con, t, kind)} {g.height()} -> "
                    f"{g.height() + step} nm ({_past_tolerance('w', g.height(), g.height() + step)})"
                    f": its Activ edge at y = {y * dbu:.3f} um moved "
                    f"{step} nm {'up' if up else 'down'} over x {x0 * dbu:.3f} .. "
                    f"{x1 * dbu:.3f} um (the gate, and its source and drain to the row's end or "
                    f"Act.c past the gate)")
    raise _no_slack("width_step", "an Activ", cell, blocked)


def _end_caps(g, poly):
    """(below, above): how far the end-cap strip of gate box `g` reaches: a grid
    step past Gat.c where the gate's poly goes on, Gat.c where it ends; None
    if the poly does not reach Gat.c."""
    import klayout.db as db
    out = []
    for lo in (True, False):
        for cap in (_rule_nm("Gat.c") + GRID_NM, _rule_nm("Gat.c")):
            b = (db.Box(g.left, g.bottom - cap, g.right, g.bottom) if lo
                 else db.Box(g.left, g.top, g.right, g.top + cap))
            if (db.Region(b) - poly).is_empty():
                out.append(cap)
                break
    return tuple(out) if len(out) == 2 else None


def damage_length_step(layout, cell) -> str:
    """Move one GatPoly edge of one transistor outward by one grid step over
    the gate and its end caps: L grows by GRID_NM. Where no gate edge has a
    step of slack on its own (a contact at Cnt.f, or poly at Gat.b, on each
    side), a gate next to the end of an Activ row is used, and the row's end
    and its contacts move out by the same step (connectivity unchanged)."""
    import klayout.db as db
    con, act, poly, cont, nwell, psd = _step_layers(layout, cell)
    m1 = _region(layout, cell, METAL1).merged()
    cont_on_act = cont.interacting(act)
    cont_on_poly = cont.not_interacting(act)
    step = GRID_NM
    gat_b, gat_d, cnt_f, psd_i = _rule_nm("Gat.b"), _rule_nm("Gat.d"), _rule_nm("Cnt.f"), _rule_nm("pSD.i")
    act_b, cnt_b = _rule_nm("Act.b"), _rule_nm("Cnt.b")
    m1_c1, m1_e = _rule_nm("M1.c1"), _rule_nm("M1.e")
    psd_c = max(_rule_nm("pSD.c"), _rule_nm("pSD.d"))
    gates = _gate_boxes(con)
    gate_region = db.Region()
    for _, g in gates:
        gate_region.insert(g)

    gat_b_before = poly.space_check(gat_b).count()
    blocked = Counter()              # why each candidate was turned down (for the error)

    def make_strip(x, right, y0, y1):
        """The step-wide strip beside the gate column from y0 to y1; an end
        within Gat.b of more poly along the column runs on to meet it (no
        notch). None if the strip would overlap poly."""
        x0, x1 = (x, x + step) if right else (x - step, x)
        if not (db.Region(db.Box(x0, y0, x1, y1)) & poly).is_empty():
            return None
        below = poly & db.Region(db.Box(x0, y0 - gat_b - step, x1, y0))
        above = poly & db.Region(db.Box(x0, y1, x1, y1 + gat_b + step))
        if not below.is_empty():
            y0 = below.bbox().top
        if not above.is_empty():
            y1 = above.bbox().bottom
        return db.Box(x0, y0, x1, y1)

    def strip_ok(g, pmos, x, right, strip, moved_conts):
        """The rules a widened gate touches, with `moved_conts` out of the way."""
        sr = db.Region(strip)
        if (poly + sr).space_check(gat_b).count() > gat_b_before:        # Gat.b
            blocked["Gat.b"] += 1
            return False
        if not ((cont_on_act - moved_conts) & sr.sized(cnt_f)).is_empty():   # Cnt.f
            blocked["Cnt.f"] += 1
            return False
        caps = sr - db.Region(db.Box(strip.left, g.bottom, strip.right, g.top))
        rows = db.Region(db.Box(strip.left - 10 ** 6, g.bottom, strip.right + 10 ** 6, g.top))
        if not ((act & caps.sized(gat_d)) - rows).is_empty():     # Gat.d
            blocked["Gat.d"] += 1
            return False
        near = (sr & act).sized(psd_i)                            # pSD.i / pSD.j
        ok = (near - psd).is_empty() if pmos else (near & psd).is_empty()
        if not ok:
            blocked["pSD.i/pSD.j"] += 1
        return ok

    def describe(t, g, pmos, x, right, y0, y1, extra=""):
        dbu = layout.dbu
        return (f"L of the {_device_words(con, t, 'PMOS' if pmos else 'NMOS')} {g.width()} -> "
                f"{g.width() + step} nm ({_past_tolerance('l', g.width(), g.width() + step)})"
                f": its GatPoly edge at x = {x * dbu:.3f} um moved "
                f"{step} nm {'right' if right else 'left'} over y {y0 * dbu:.3f} .. "
                f"{y1 * dbu:.3f} um (gate and end caps){extra}")

    # 1. a gate edge with a step of slack on its own
    row_ends = []
    for t, g in gates:
        caps = _end_caps(g, poly)
        if caps is None:
            continue
        pmos = con.is_pmos(t)
        y0, y1 = g.bottom - caps[0], g.top + caps[1]
        for right in (True, False):
            x = g.right if right else g.left
            strip = make_strip(x, right, y0, y1)
            if strip is None:
                continue
            if strip_ok(g, pmos, x, right, strip, db.Region()):
                _replace_layer(layout, cell, GATPOLY, poly + db.Region(strip))
                return describe(t, g, pmos, x, right, strip.bottom, strip.top)
            row_ends.append((t, g, pmos, x, right, strip))
    # 2. a gate at the end of an Activ row: the end moves out with it
    for t, g, pmos, x, right, strip in row_ends:
        sgn = 1 if right else -1
        side = [con.diff[d] for d in t.diffs
                if (con.diff[d].bbox().left >= g.right if right else con.diff[d].bbox().right <= g.left)]
        if len(side) != 1:
            blocked["no single source/drain on that side"] += 1
            continue
        piece = db.Region(side[0])
        pb = side[0].bbox()
        if side[0].area() != pb.area() or pb.bottom != g.bottom or pb.top != g.top:
            blocked["source/drain not a rectangle as tall as the gate"] += 1
            continue
        if not (gate_region.interacting(piece) - db.Region(g)).is_empty():
            blocked["not a row end"] += 1
            continue                     # another gate shares this source/drain
        end = pb.right if right else pb.left
        grow = db.Region(db.Box(end, pb.bottom, end + step, pb.top) if right
                         else db.Box(end - step, pb.bottom, end, pb.top))
        moved = cont_on_act.interacting(piece)
        if moved.is_empty():
            blocked["no contact at the row end"] += 1
            continue
        shifted = moved.moved(sgn * step, 0)
        # Act.b (other Activ; the row's own end grows over its full height),
        # Gat.d, Cnt.e, NW and pSD at the moved Activ end
        if not (act.not_interacting(piece) & grow.sized(act_b)).is_empty():
            blocked["Act.b"] += 1
            continue
        if not (poly & grow.sized(gat_d)).is_empty():
            blocked["Gat.d"] += 1
            continue
        why = _grown_activ_blocker(grow, pmos, cont_on_poly, nwell, psd, psd_c)
        if why:
            blocked[why] += 1
            continue
        # Cnt.b to the contacts that stay; Metal1 still covers each moved contact
        if not ((cont - moved) & shifted.sized(cnt_b)).is_empty():
            blocked["Cnt.b"] += 1
            continue
        # a moved contact Metal1 no longer covers gets Metal1 over it with the
        # end caps of M1.c1, away (M1.e) from the Metal1 of other nets
        m1_add = db.Region()
        for c in shifted.each():
            b = c.bbox()
            if (db.Region(b.enlarged(m1_c1, 0)) - m1).is_empty() or \
                    (db.Region(b.enlarged(0, m1_c1)) - m1).is_empty():
                continue
            m1_add.insert(db.Box(b.left, b.bottom - m1_c1, b.right, b.top + m1_c1))
        own_m1 = m1.interacting(moved)
        if not ((m1 - own_m1) & m1_add.sized(m1_e)).is_empty():
            blocked["M1.e"] += 1
            continue
        if not strip_ok(g, pmos, x, right, strip, moved):
            continue
        _replace_layer(layout, cell, GATPOLY, poly + db.Region(strip))
        _replace_layer(layout, cell, ACTIV, act + grow)
        _replace_layer(layout, cell, CONT, (cont - moved) + shifted)
        if not m1_add.is_empty():
            _replace_layer(layout, cell, METAL1, m1 + m1_add)
        dbu = layout.dbu
        return describe(t, g, pmos, x, right, strip.bottom, strip.top,
                        f"; no gate edge has a step of slack on its own, so a gate at the "
                        f"end of an Activ row was used: the row's end (Activ edge at "
                        f"x = {end * dbu:.3f} um) and its {moved.count()} contact"
                        f"{'s' if moved.count() != 1 else ''} moved out {step} nm with it"
                        f"{', Metal1 extended over them' if not m1_add.is_empty() else ''}")
    raise _no_slack("length_step", "a GatPoly", cell, blocked)


# ---------------------------------------------------------------- schematic copies

def _subckt_swapped(cell: str, a: str, b: str) -> str:
    text = (CDL_DIR / f"{cell}.cdl").read_text()
    out, n = [], 0
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0].upper() == ".SUBCKT" and len(tok) > 1 and tok[1] == cell:
            if a not in tok[2:] or b not in tok[2:]:
                raise NaltoError(f"{cell}: .SUBCKT line has no port {a} or {b}")
            tok = tok[:2] + [{a: b, b: a}.get(x, x) for x in tok[2:]]
            ln, n = " ".join(tok), n + 1
        out.append(ln)
    if n != 1:
        raise NaltoError(f"{cell}: {n} .SUBCKT lines for the cell in its CDL")
    return "\n".join(out) + "\n"


def ports_input_z(cell: str):
    """Input A and the output Z swapped in the .SUBCKT line."""
    return _subckt_swapped(cell, "A", "Z"), "ports A and Z swapped in the .SUBCKT line"


def unequal_input_pair(gate):
    """The first pair of data inputs (A B, A C, ..) whose exchange changes the
    gate's function (inputs of different weight or role), or None."""
    from itertools import combinations
    ins = gate.inputs
    for x, y in combinations(ins, 2):
        swap = {x: y, y: x}
        if any(gate.set_true(v) != gate.set_true({swap.get(i, i) for i in v})
               for v in gate.vectors()):
            return x, y
    return None


def ports_unequal_inputs(cell: str):
    """Two inputs of different weight (or role) swapped in the .SUBCKT line."""
    from nalto.logic.gates import parse_cell
    pair = unequal_input_pair(parse_cell(cell).gate)
    if pair is None:
        raise NotApplicable("every input plays the same part: a swap of two inputs leaves the "
                            "function unchanged")
    x, y = pair
    return _subckt_swapped(cell, x, y), f"inputs {x} and {y} (unequal) swapped in the .SUBCKT line"


def _changed_param(cell: str, param: str, change):
    """The cell's CDL with `param` (w or l) of its first device line set to
    change(old value in m) (a probe of the LVS tolerance; the layout is not
    changed)."""
    text = (CDL_DIR / f"{cell}.cdl").read_text()
    pat = re.compile(rf"(\s{param}=)([0-9.eE+-]+)(n|u)?(?=\s|$)")
    out, done = [], None
    for ln in text.splitlines():
        if done is None and ln[:1] in "Mm":
            m = pat.search(ln)
            if not m:
                raise NaltoError(f"{cell}: no {param}= on device line {ln!r}")
            scale = {"n": 1e-9, "u": 1e-6, None: 1.0}[m.group(3)]
            old = float(m.group(2)) * scale
            new = change(old)
            ln = ln[:m.start()] + f"{m.group(1)}{new!r}" + ln[m.end():]
            done = (ln.split()[0], old, new)
        out.append(ln)
    if done is None:
        raise NaltoError(f"{cell}: no device line in its CDL")
    dev, old, new = done
    return "\n".join(out) + "\n", (f"{param.upper()} of {dev} in the schematic copy "
                                     f"{old * 1e9:.6f} -> {new * 1e9:.6f} nm "
                                     f"(relative {new / old - 1:+.1e})")


def tolerance_probe(param: str, times: float):
    """A schematic copy with `param` off by `times` the LVS set-up's
    tolerance on it (read from the deck; KLayout's own where the deck sets
    none): the larger of its absolute and relative parts, as KLayout takes it."""
    def apply(cell):
        from nalto.verify.lvs import mos_tolerance
        tol = mos_tolerance()[param]
        return _changed_param(cell, param, lambda v: v + times * max(
            tol["absolute"] * 1e-6, tol["relative"] * v))
    return apply


@dataclass(frozen=True)
class Damage:
    name: str
    apply: Callable            # layout: (layout, cell) -> detail; schematic: (cell) -> (cdl, detail)
    checks: tuple              # checks that must catch it ('drc:<rule>', 'lvs', 'bench')
    what: str
    styles: tuple = None       # the cell styles it targets (None: every style)
    passes: tuple = ()         # checks the copy must pass ('drc': no violation; 'lvs')
    target: str = "layout"     # 'layout': a GDS copy; 'schematic': a CDL copy
    cells: tuple = None        # the cells it is planted in (None: every cell)
    bound: bool = False        # LVS binds the cell as a block does and compares the top nets
    lvs_why: str = ""          # a regex LVS's findings must show, for a failure to count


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
    Damage("lvs_width_step", damage_width_step, ("lvs",),
           "one transistor's W one grid step (5 nm) wider: an Activ edge moved", passes=("drc",),
           lvs_why=r"mos W [0-9.]+/[0-9.]+ um \(layout"),
    Damage("lvs_length_step", damage_length_step, ("lvs",),
           "one transistor's L one grid step (5 nm) longer: a GatPoly edge moved", passes=("drc",),
           lvs_why=r"mos L [0-9.]+/[0-9.]+ um \(layout"),
    Damage("lvs_ports_swapped", ports_input_z, ("lvs",),
           "input A and output Z swapped in the .SUBCKT line of the schematic copy",
           passes=("drc",), target="schematic", bound=True,
           lvs_why=r"labelled net (A_\d+ paired with schematic net Z|Z_\d+ paired with schematic net A)_"),
    Damage("lvs_ports_unequal", ports_unequal_inputs, ("lvs",),
           "two inputs of different weight swapped in the .SUBCKT line of the schematic copy",
           passes=("drc",), target="schematic", bound=True,
           lvs_why=r"labelled net [A-D]_\d+ paired with schematic net [A-D]_"),
] + [
    # the LVS W/L tolerance itself: a schematic copy just inside it passes,
    # one just past it fails, on each side (one cell: a property of the set-up)
    Damage(f"lvs_tol_{p}_{where}_{side}", tolerance_probe(p, f * (1 if side == "up" else -1)),
           () if where == "inside" else ("lvs",),
           f"{p.upper()} in the schematic copy {f:g} x the LVS tolerance "
           f"{'above' if side == 'up' else 'below'} the layout's",
           passes=("lvs",) if where == "inside" else (), target="schematic",
           cells=("nalto_th22_st_1",), lvs_why=rf"mos {p.upper()} [0-9.]+/[0-9.]+ um \(layout")
    for p in ("w", "l") for where, f in (("inside", 0.5), ("past", 2.0)) for side in ("up", "down")
]
DAMAGE_BY_NAME = {d.name: d for d in DAMAGES}


@dataclass
class DamageCopy:
    damage: Damage
    gds: Path
    detail: str
    cdl: Path = None           # the schematic the layout is compared with (None: the cell's)


def make_damage(cell: str, damage, gds=None, out_dir=None) -> DamageCopy:
    """Write build/damage/<cell>/<damage>.gds from the built GDS of `cell`.
    Raises NotApplicable when the cell has nothing this damage can hit."""
    damage = DAMAGE_BY_NAME[damage] if isinstance(damage, str) else damage
    gds = Path(gds or GDS_DIR / f"{cell}.gds")
    if not gds.is_file():
        raise NaltoError(f"{gds} not found: build the cell first (make cell CELL={cell})")
    if damage.target == "schematic":
        text, detail = damage.apply(cell)
        out = Path(out_dir or DAMAGE_DIR / cell) / f"{damage.name}.cdl"
        out.parent.mkdir(parents=True, exist_ok=True)
        tmp = out.with_suffix(".tmp")
        tmp.write_text(text)
        tmp.replace(out)
        return DamageCopy(damage, gds, detail, out)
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
        if (d.styles and style not in d.styles) or (d.cells and cell not in d.cells):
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


def lvs_caught(damage: Damage, verdict) -> bool:
    """The LVS verdict (a SheetVerdict) fails the copy for the reason the
    damage is about (damage.lvs_why, a regex over what KLayout found)."""
    return not verdict.passed and bool(re.search(damage.lvs_why or ".", verdict.why or "-"))


def run_check(check: str, gds, cell: str, run_dir, cdl=None) -> CheckOutcome:
    """Run one check on `gds` alone (LVS against `cdl`, default the cell's
    schematic); `failed` is True when the check rejects it. 'drc:<rule>'
    fails only if <rule> is among the violations."""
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
        res = run_lvs(gds, Path(cdl or CDL_DIR / f"{cell}.cdl"), cell, run_dir)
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
    expect: str = "fail"      # 'fail': the check must reject the copy; 'pass': it must accept it

    @property
    def ok(self):
        if not self.applicable:
            return True
        return self.clean_ok and (self.caught if self.expect == "fail" else not self.caught)

    @property
    def verdict(self):
        if not self.applicable:
            return "n/a"
        if not self.clean_ok:
            return "NO (undamaged fails)"
        if self.expect == "pass":
            return "passes" if self.ok else "NO (copy fails)"
        return "yes" if self.ok else "NO"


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
    drc, lvs, bound, bench = [], [], [], []
    for cell in cells:
        gds = GDS_DIR / f"{cell}.gds"
        want = {c for cp in copies[cell] for c in cp.damage.checks + cp.damage.passes}
        benched = cell in bench_cells
        if any(c.startswith("drc") for c in want):
            drc.append((cell, "clean", gds))
        if any("lvs" in cp.damage.checks + cp.damage.passes and not cp.damage.bound
               for cp in copies[cell]):
            lvs.append((cell, "clean", gds))
        if any(cp.damage.bound for cp in copies[cell]):
            bound.append((cell, "clean", gds))
        if "bench" in want and benched:
            bench.append((cell, "clean", gds))
        for cp in copies[cell]:
            t = (cell, cp.damage.name, cp.gds, cp.cdl)
            every = cp.damage.checks + cp.damage.passes
            # a schematic copy keeps the cell's layout: its DRC is the cell's run
            if any(c.startswith("drc") for c in every) and cp.damage.target == "layout":
                drc.append(t)
            if "lvs" in every:
                (bound if cp.damage.bound else lvs).append(t)
            if "bench" in every and benched:
                bench.append(t[:3])
    runs = []      # (label, n checks, fn)
    for i, ch in enumerate(_chunks(drc, DRC_PER_SHEET, min(jobs, 2))):
        runs.append(("drc", ch, lambda ch=ch, i=i: drc_sheet(ch, work / "sheets" / f"drc{i}")))
    for cell, target, gds in bench:
        runs.append(("bench", [(cell, target, gds)],
                     lambda c=cell, t=target, g=gds: {(c, t): run_check(
                         "bench", g, c, work / c / "runs" / f"{t}_bench")}))
    for i, ch in enumerate(_chunks(lvs, LVS_PER_SHEET, min(jobs, 2))):
        runs.append(("lvs", ch, lambda ch=ch, i=i: lvs_sheet(ch, work / "sheets" / f"lvs{i}")))
    # the binding checks on sheets of their own: KLayout compares the sheet's
    # top nets only when every subcircuit on it matches
    for i, ch in enumerate(_chunks(bound, LVS_PER_SHEET, 1)):
        runs.append(("lvs_bound", ch, lambda ch=ch, i=i: lvs_sheet(
            ch, work / "sheets" / f"bound{i}", bound=True)))
    total = sum(len(r[1]) for r in runs)
    log(f"damage: {len(cells)} cells, {sum(len(v) for v in copies.values())} damaged copies "
        f"({time.time() - t0:.1f} s); {total} checks in {len(runs)} tool runs on {jobs} workers")
    results = {"drc": {}, "lvs": {}, "lvs_bound": {}, "bench": {}}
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
                elif kind in ("lvs", "lvs_bound"):
                    txt = "PASS" if v.passed else f"FAIL ({v.why})"
                else:
                    txt = v.result
                log(f"[{done}/{total}] {time.time() - t0:6.1f} s  {kind:5s} {key[0]} {key[1]}: {txt}")
    rows = []

    def drc_text(v):
        return f"{sum(v.values())} violations" + (f" ({_rules(v)})" if v else "")
    for cell in cells:
        for cp in copies[cell]:
            same_layout = cp.damage.target == "schematic"
            for check in cp.damage.checks + cp.damage.passes:
                expect = "fail" if check in cp.damage.checks else "pass"
                if check == "bench" and cell not in bench_cells:
                    continue
                if check.startswith("drc"):
                    rule = check.split(":", 1)[1] if ":" in check else None
                    cl = results["drc"][(cell, "clean")]
                    dm = cl if same_layout else results["drc"][(cell, cp.damage.name)]
                    hit = (dm.get(rule, 0) if rule else sum(dm.values())) > 0
                    rows.append(DamageRow(
                        cp.damage.name, check, cp.detail, drc_text(cl),
                        drc_text(dm) + (" (the cell's layout, unchanged)" if same_layout else ""),
                        sum(cl.values()) == 0, hit, cell, expect=expect))
                elif check == "lvs":
                    res = results["lvs_bound" if cp.damage.bound else "lvs"]
                    cl, dm = res[(cell, "clean")], res[(cell, cp.damage.name)]
                    hit = lvs_caught(cp.damage, dm)
                    rows.append(DamageRow(cp.damage.name, check, cp.detail,
                                          "PASS" if cl.passed else f"FAIL: {cl.why}",
                                          "PASS" if dm.passed else f"FAIL: {dm.why}",
                                          cl.passed, hit if expect == "fail" else not dm.passed,
                                          cell, expect=expect))
                else:
                    cl, dm = results["bench"][(cell, "clean")], results["bench"][(cell, cp.damage.name)]
                    rows.append(DamageRow(cp.damage.name, check, cp.detail, cl.result, dm.result,
                                          not cl.failed, dm.failed, cell, expect=expect))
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
    ("kit cell copied into a Nalto GDS", "planted kit copy (plain and mirrored), "
     "tests/patches/kit_copy.py", "kit XOR",
     "tests/test_kitxor.py::test_planted_kit_copy_is_equal, test_cli_fails_on_planted_copy"),
    ("TH22n with no hold in one register", "a copy of the st ring deck, "
     "tests/patches/ring_nohold_th22n.sp", "ring check",
     "tests/test_ring.py::test_ring_without_hold_is_caught"),
    ("pin labels A and B exchanged", "a copy of nalto_th22_st_1's GDS, tests/patches/label_swap.py",
     "kit LVS of the cell alone", "tests/test_lvs_setup.py::test_a_cell_alone_is_matched_pin_by_name"),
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
               f"damaged copy of a built cell to `build/damage/<cell>/<damage>.gds` (a schematic "
               f"damage: `<damage>.cdl`); the check named must reject the copy and pass the "
               f"undamaged cell, and a check the copy must pass (kit DRC of an LVS-only damage, "
               f"kit LVS of a probe inside the tolerance) must pass it. Kit DRC and kit LVS run "
               f"on every cell; the extracted ngspice bench (typ) only on "
               f"{', '.join(f'`{c}`' for c in BENCH_CELLS)} (one cell per library style, for CI "
               f"time). Kit DRC and LVS run over check sheets (many cells, one kit run; DRC "
               f"violations assigned by position, LVS verdict per subcircuit in deep mode)."
               + (f" {len(cells)} cells, {seconds:.0f} s wall." if seconds else ""))
    from nalto.runinfo import run_line
    out.append(run_line(f"{cmd} --markdown reports/damage.md"))
    out.append("")
    out.append("| damage | check | cells | as required (caught, or passes where it must) | "
               "undamaged fails | cells n/a (damage) |")
    out.append("|---|---|---|---|---|---|")
    s = summary(rows)
    for d in DAMAGES:
        nna = sum(1 for r in rows if r.damage == d.name and not r.applicable)
        keys = [k for k in s if k[0] == d.name]
        for k in keys:
            out.append(f"| {d.name} | {k[1]} | {s[k][0]} | {s[k][1]}/{s[k][0]} | {s[k][2]} | {nna} |")
        if not keys and nna:
            out.append(f"| {d.name} | - | 0 | - | - | {nna} |")
    out += [""] + lvs_only_words(rows)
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


def lvs_only_words(rows) -> list:
    """The report's section on the damages LVS alone must catch: the W/L
    tolerance as read from the deck, the probes of it, how a port swap is
    seen, and the verdicts of both checks on every copy."""
    from nalto.verify.lvs import LIBRARY_MOS, LVS_DECK, deck_tolerances, mos_tolerance
    info, tol = deck_tolerances(), mos_tolerance()
    stmts = ", ".join(f"{s['class']} {s['param']} {s['relative']:.0%} ({s['where']})"
                      for s in info["statements"]) or "none"
    out = ["## Damages LVS alone must catch", "",
           f"The W/L tolerance, read from the deck the project runs "
           f"(`{'/'.join(LVS_DECK)}` with its includes, by `nalto.verify.lvs.mos_tolerance`): "
           f"the deck sets parameter tolerances only for {stmts}; for "
           f"{' and '.join(LIBRARY_MOS)} it sets none, so {tol['w']['source'].split(' (')[0]} "
           f"applies: relative {tol['w']['relative']:g} on W and {tol['l']['relative']:g} on L. "
           f"The schematic copies of `lvs_tol_*` on one cell show where it lies: half of it off "
           f"passes, twice it off fails, above and below, for W and for L. The Netgen route "
           f"(`python -m nalto.verify.lvs --netgen`; no check of the library runs it) reads a "
           f"copy of the kit's Netgen set-up in which W and L of those devices are held to the "
           f"same tolerance: the kit's set-up allows 1 %, and on 2026-12-17 it passed the kit "
           f"inverter against a reference with its 740 nm NMOS at 745 nm; "
           f"`tests/test_verify.py` holds 5e-7 off inside and 5 nm off, both ways, past.", "",
           "A size step (`lvs_width_step`, `lvs_length_step`) moves one Activ or GatPoly edge "
           "of one transistor by one 5 nm grid step, placed where every rule the changed shapes "
           "touch holds (Act.b, Act.c, Gat.b, Gat.c, Gat.d, Cnt.b, Cnt.e, Cnt.f, M1.e, NW, pSD; "
           "Act.c, Gat.b and Gat.d checked in the kit's own forms); kit DRC on the copy must pass, "
           "kit LVS must fail it, and the failure counts only if KLayout's findings show the "
           "W (or L) of a device differing between layout and schematic. The distance past the "
           "tolerance is in each row's description.", "",
           "A port swap (`lvs_ports_swapped`: A and Z; `lvs_ports_unequal`: two inputs of "
           "different weight, on cells whose inputs differ) changes only the .SUBCKT line of a "
           "copy of the cell's CDL. A cell compared alone has its pins matched by name, so the "
           "order of that line is not seen (`tests/test_lvs_setup.py`). The harness binds the "
           "cell as a block binds it: on a sheet of its own, an X line whose nets follow the "
           "library's declared pin order (inputs, RST, Z, VDD, VSS: the order of the LEF, "
           "Liberty and Verilog views), the pin labels lifted to the sheet under the same net "
           "names. KLayout pairs those top nets by topology and keeps its verdict PASS when "
           "the layout's A_4 meets the schematic's Z_4; the project's LVS is stricter and fails "
           "a layout whose labelled nets are paired with schematic nets of other names. "
           "(OpenROAD's write_cdl, which writes the block netlists of `make pnr`, takes each "
           "cell's port order from the CDL files it is given: on 2026-12-17 it wrote "
           "`Xu0 a0r_t ko_out rst a0_t VDD VSS nalto_th22n_sst_1` for the adder's DEF with a "
           "copy of that cell's CDL whose line reads `Z B RST A`, so block LVS follows a "
           "swapped line and does not see it.)", "",
           "| damage | cell | kit DRC on the copy | kit LVS on the copy | as required |",
           "|---|---|---|---|---|"]
    by = {}
    for r in rows:
        if r.applicable and r.damage.startswith("lvs_") and not r.damage.startswith("lvs_tol_"):
            by.setdefault((r.damage, r.cell), {})[r.check] = r
    for (d, c), ch in by.items():
        drc, lvs = ch.get("drc"), ch.get("lvs")
        ok = all(r.ok for r in ch.values()) and drc is not None and lvs is not None
        out.append(f"| {d} | {c} | {drc.damaged if drc else 'not run'} | "
                   f"{lvs.damaged if lvs else 'not run'} | {'yes' if ok else '**NO**'} |")
    out += ["", "| probe | cell | change | kit LVS | as required |", "|---|---|---|---|---|"]
    for r in rows:
        if r.applicable and r.damage.startswith("lvs_tol_"):
            out.append(f"| {r.damage} | {r.cell} | {r.detail} | {r.damaged} | "
                       f"{'yes' if r.ok else '**NO**'} |")
    return out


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
        print(f"{d:24s} {c:9s} as required {k}/{n}" + (f" ({bad} undamaged fail)" if bad else ""))
    print(f"total wall time {secs:.1f} s")
    if args.markdown:
        write_markdown(rows, args.markdown, single, secs)
    return 0 if all(r.ok for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
