"""Negative controls: damage a built cell on purpose and show that the check
meant to catch that kind of damage does catch it.

Each damage reads build/gds/<cell>.gds with klayout.db, finds its target by
geometry and connectivity (never by coordinates), and writes a damaged copy
build/damage/<cell>/<damage>.gds with the same top cell name:

- spacing_cut      one Metal1 shape is extended towards a Metal1 shape of
                   another net until they are 0.14 um apart (M1.b is 0.18 um),
                   without touching: kit DRC must report M1.b.
- contact_removed  the only Cont of one poly island (a gate contact: Cont over
                   GatPoly, outside Activ) is removed, leaving that gate
                   floating: kit LVS must FAIL.
- inner_node_cut   a strip of the Metal1 of the internal net that drives the
                   output stage (`zb` in a TH22) is removed so that the net
                   falls apart in two: kit LVS must FAIL, and the Magic
                   extraction of the damaged copy must fail the ngspice bench
                   at typ (the cut-off gate floats; the bench stresses it).

Usage:
    python -m nalto.verify.damage <cell> [--jobs=N] [--markdown=FILE]

Builds the damaged copies (the cell must be built: `make cell CELL=<cell>`),
runs each check on the undamaged cell and on each damaged copy, prints a table
damage x check x caught, and exits 1 if any damage is not caught (or the
undamaged cell fails a check: then the control proves nothing), 2 on errors.
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from nalto.paths import BUILD, CDL_DIR, GDS_DIR, NaltoError

DAMAGE_DIR = BUILD / "damage"

# (layer, datatype)
ACTIV, GATPOLY, CONT, METAL1, METAL1_TEXT, VIA1, METAL2 = \
    (1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (19, 0), (10, 0)

SPACING_TARGET_NM = 140        # spacing_cut: new Metal1 gap (M1.b = 180 nm)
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

    def __init__(self, layout, cell, metal1=None):
        import klayout.db as db
        self.layout, self.cell = layout, cell
        act = _region(layout, cell, ACTIV)
        poly = _region(layout, cell, GATPOLY)
        m1 = metal1 if metal1 is not None else _region(layout, cell, METAL1)
        self.diff = _polys(act - poly)
        self.poly = _polys(poly)
        self.m1 = _polys(m1)
        self.m2 = _polys(_region(layout, cell, METAL2))
        self.cont = [p for p in _region(layout, cell, CONT).each()]
        self.via1 = [p for p in _region(layout, cell, VIA1).each()]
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
        mid = (lo + hi) // 2
        s0, s1 = mid - width // 2, mid + width // 2
        if horiz:
            stub = db.Box(s0, min(a, far), s1, max(a, far))
        else:
            stub = db.Box(min(a, far), s0, max(a, far), s1)
        src = [i for i, p in enumerate(con.m1) if not db.Region(p).interacting(
            db.Region(db.Edge(e1.p1, e1.p2).bbox().enlarged(1, 1))).is_empty()]
        dst = [i for i, p in enumerate(con.m1) if not db.Region(p).interacting(
            db.Region(db.Edge(e2.p1, e2.p2).bbox().enlarged(1, 1))).is_empty()]
        if len(src) != 1 or len(dst) != 1 or src == dst:
            continue
        if con.net(("m1", src[0])) == con.net(("m1", dst[0])):
            continue                 # same net: not an unrelated shape
        new = (m1 + db.Region(stub)).merged()
        if new.count() != m1.merged().count():
            continue                 # would touch another shape
        if not new.isolated_check(SPACING_TARGET_NM).is_empty():
            continue                 # comes closer than intended to something
        cands.append((d, -(hi - lo), stub.left, stub.bottom, stub, src[0], dst[0], new))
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


def damage_inner_node_cut(layout, cell) -> str:
    """Remove a strip of the inner node's Metal1 so that the net splits in two."""
    import klayout.db as db
    con = Connectivity(layout, cell)
    root = inner_node(con)
    label = _name_inner(con, cell.name) or con.name(root)
    anchors = [n for n in con.nodes_of(root) if n[0] in ("poly", "diff")]
    m1_all = db.Region()
    for p in con.m1:
        m1_all.insert(p)
    vias = _region(layout, cell, CONT) + _region(layout, cell, VIA1)
    mine = [i for _, i in con.nodes_of(root, "m1")]
    cands = []
    for i in mine:
        poly = con.m1[i]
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
                new_m1 = m1_all - cut
                dcon = Connectivity(layout, cell, metal1=new_m1)
                roots = {dcon.net(a) for a in anchors}
                if len(roots) < 2:
                    continue
                cands.append((cut.area(), x, vertical, i, cut, new_m1, len(roots)))
    if not cands:
        raise NaltoError(f"inner_node_cut: no Metal1 cut splits the inner node of {cell.name}")
    # the smallest cut; ties: the first position
    cands.sort(key=lambda c: (c[0], not c[2], c[1]))
    area, _, vertical, i, cut, new_m1, parts = cands[0]
    _replace_layer(layout, cell, METAL1, new_m1)
    b = cut.bbox()
    dbu = layout.dbu
    return (f"removed {b.width() * dbu:.3f} x {b.height() * dbu:.3f} um of the Metal1 of the "
            f"inner node {label} at ({b.left * dbu:.3f}, {b.bottom * dbu:.3f}); "
            f"the net splits into {parts} parts")


@dataclass(frozen=True)
class Damage:
    name: str
    apply: Callable            # (layout, cell) -> detail text
    checks: tuple              # checks that must catch it ('drc:<rule>', 'lvs', 'bench')
    what: str


DAMAGES = [
    Damage("spacing_cut", damage_spacing_cut, ("drc:M1.b",),
           "Metal1 stub brings two nets to 0.14 um (M1.b 0.18 um)"),
    Damage("contact_removed", damage_contact_removed, ("lvs",),
           "the only contact of a gate's poly island removed"),
    Damage("inner_node_cut", damage_inner_node_cut, ("lvs", "bench"),
           "inner node (output stage gate net) Metal1 cut in two"),
]
DAMAGE_BY_NAME = {d.name: d for d in DAMAGES}


@dataclass
class DamageCopy:
    damage: Damage
    gds: Path
    detail: str


def make_damage(cell: str, damage, gds=None, out_dir=None) -> DamageCopy:
    """Write build/damage/<cell>/<damage>.gds from the built GDS of `cell`."""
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


def make_all(cell: str, gds=None, out_dir=None):
    return [make_damage(cell, d, gds, out_dir) for d in DAMAGES]


# ---------------------------------------------------------------- the checks

@dataclass
class CheckOutcome:
    check: str
    target: str               # 'clean' or the damage name
    failed: bool              # the check rejected the layout
    result: str               # short text: counts / verdict


def run_check(check: str, gds, cell: str, run_dir) -> CheckOutcome:
    """Run one check on `gds`; `failed` is True when the check rejects it.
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

    @property
    def ok(self):
        return self.clean_ok and self.caught


def run_controls(cell: str, jobs: int = 4, gds=None, work=None, copies=None):
    """Damage `cell`, run every named check on the undamaged cell and on each
    copy (in parallel), return a list of DamageRow."""
    work = Path(work or DAMAGE_DIR / cell)
    gds = Path(gds or GDS_DIR / f"{cell}.gds")
    copies = copies or make_all(cell, gds, work)
    checks = sorted({c for cp in copies for c in cp.damage.checks})
    jobs_list = [(c, "clean", gds) for c in checks]
    jobs_list += [(c, cp.damage.name, cp.gds) for cp in copies for c in cp.damage.checks]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futs = {(c, t): pool.submit(run_check, c, g, cell,
                                    work / "runs" / f"{t}_{c.replace(':', '_')}")
                for c, t, g in jobs_list}
        out = {k: f.result() for k, f in futs.items()}
    rows = []
    for cp in copies:
        for c in cp.damage.checks:
            cl, dm = out[(c, "clean")], out[(c, cp.damage.name)]
            rows.append(DamageRow(cp.damage.name, c, cp.detail, cl.result, dm.result,
                                  not cl.failed, dm.failed))
    return rows


def text_table(rows) -> str:
    head = ("damage", "check", "undamaged", "damaged", "caught")
    body = [(r.damage, r.check, r.clean, r.damaged,
             "yes" if r.ok else ("NO" if r.clean_ok else "NO (undamaged fails)"))
            for r in rows]
    w = [max(len(str(x[i])) for x in [head] + body) for i in range(len(head))]
    lines = ["  ".join(str(x[i]).ljust(w[i]) for i in range(len(head))) for x in [head] + body]
    lines.insert(1, "  ".join("-" * n for n in w))
    return "\n".join(lines)


def markdown_table(rows, cell: str = None) -> str:
    """Markdown: one row per damage x check, then what each damage did."""
    out = []
    if cell:
        out.append(f"Negative controls on `{cell}` (`python -m nalto.verify.damage {cell}`).\n")
    out.append("| damage | check | undamaged | damaged | caught |")
    out.append("|---|---|---|---|---|")
    for r in rows:
        out.append(f"| {r.damage} | {r.check} | {r.clean} | {r.damaged} | "
                   f"{'yes' if r.ok else '**NO**'} |")
    out.append("")
    seen = set()
    for r in rows:
        if r.damage not in seen:
            seen.add(r.damage)
            out.append(f"- `{r.damage}`: {r.detail}")
    return "\n".join(out) + "\n"


def write_markdown(rows, path, cell: str = None) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(markdown_table(rows, cell))
    return path


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m nalto.verify.damage", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--markdown", help="also write the table as Markdown to this file")
    args = ap.parse_args(argv)
    t0 = time.time()
    try:
        copies = make_all(args.cell)
        for cp in copies:
            print(f"{cp.damage.name}: {cp.detail}\n  -> {cp.gds}")
        rows = run_controls(args.cell, args.jobs, copies=copies)
    except NaltoError as exc:
        print(f"DAMAGE ERROR: {exc}", file=sys.stderr)
        return 2
    print()
    print(text_table(rows))
    print(f"({time.time() - t0:.1f} s)")
    if args.markdown:
        write_markdown(rows, args.markdown, args.cell)
    return 0 if all(r.ok for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
