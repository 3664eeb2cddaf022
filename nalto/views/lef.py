"""LEF view (views/lef/nalto.lef) written from the generated GDS.

For every cell of LIBRARY_CELLS (build/gds/<cell>.gds, top cell <cell>):
- SIZE from the prBoundary (189/4) box; ORIGIN 0 0; CLASS CORE; SITE
  CoreSite; SYMMETRY X Y, as the kit's cells.
- One PIN per Metal1 text label (8/25). Its PORT is exactly the Metal1 pin
  shapes (8/2) of the GDS that belong to that label: the pin shape under the
  label, and any further pin shape on the same merged Metal1 island. Pin
  shapes are written as RECTs when they are boxes, else as POLYGONs.
- Inputs (A B C D, RST) DIRECTION INPUT USE SIGNAL, Z OUTPUT SIGNAL, VDD/VSS
  INOUT POWER/GROUND with SHAPE ABUTMENT.
- Antenna data from the Magic netlist of the same GDS when present
  (build/ext/<cell>.spice): ANTENNAGATEAREA = sum of W*L of the gates on an
  input, ANTENNADIFFAREA = sum of the drain/source areas on the output.
- A pin net's Metal2 is drawn on Metal2 pin (10/2) too and written into the
  pin's PORT (LAYER Metal2): a block router may land on it, and does not
  take the pin's own Metal2 for an obstruction next to the pin.
- OBS: everything else on Metal1 (Metal1 minus the pin shapes), and Metal2
  (minus the pin shapes) and Via1 when the cell uses them, decomposed into
  rectangles.

The SITE CoreSite is written at the top with the kit's values (the kit keeps
it in sg13g2_stdcell.lef, not in the tech LEF), so that our LEF reads on top
of the tech LEF alone.

    python -m nalto.views.lef [--out FILE] [CELL ...]
    python -m nalto.views.lef --compare FILE      (LEF ports vs GDS pin shapes)
"""
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from nalto.paths import EXT_DIR, GDS_DIR, VIEWS, NaltoError

LEF_OUT = VIEWS / "lef" / "nalto.lef"
DBU = 1000                      # nm per um (tech LEF DATABASE MICRONS 1000)

L_M1, L_M1PIN, L_M1TXT = (8, 0), (8, 2), (8, 25)
L_M2, L_M2PIN, L_V1 = (10, 0), (10, 2), (19, 0)
L_POLY, L_CONT = (5, 0), (6, 0)
L_BND = (189, 4)

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


@dataclass
class CellGeom:
    name: str
    width: int                  # nm
    height: int
    pins: dict                  # pin -> list of klayout.db.Polygon (pin shapes, 8/2)
    obs: dict = field(default_factory=dict)     # LEF layer -> list of Polygon
    pins_m2: dict = field(default_factory=dict)  # pin -> Metal2 pin shapes (10/2)


def _region(cell, layout, lay):
    import klayout.db as kdb
    li = layout.find_layer(*lay)
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li))


def _ports(cell: str):
    """The cell's ports from its schematic (None for a cell Nalto cannot
    generate, whose labels are then all taken as pins)."""
    from nalto.schematic.styles import build_subckt
    try:
        return set(build_subckt(cell).pins)
    except (NaltoError, ValueError, KeyError):
        return None


def read_cell_geom(gds, cell: str) -> CellGeom:
    """Boundary, pin shapes by pin name and obstruction polygons of one cell."""
    import klayout.db as kdb
    gds = Path(gds)
    if not gds.is_file():
        raise NaltoError(f"GDS not found: {gds} (run `make cell CELL={cell}`)")
    layout = kdb.Layout()
    layout.read(str(gds))
    if abs(layout.dbu - 1.0 / DBU) > 1e-12:
        raise NaltoError(f"{gds}: database unit {layout.dbu} um, expected {1 / DBU}")
    top = layout.cell(cell)
    if top is None:
        raise NaltoError(f"{gds}: no cell {cell}")
    bnd = _region(top, layout, L_BND).merged()
    if bnd.count() != 1 or not bnd.is_box():
        raise NaltoError(f"{cell}: expected one prBoundary box on 189/4")
    box = bnd.bbox()
    if box.left != 0 or box.bottom != 0:
        raise NaltoError(f"{cell}: prBoundary does not start at 0,0 ({box})")

    m1 = _region(top, layout, L_M1)
    pin_reg = _region(top, layout, L_M1PIN)
    islands = list((m1 + pin_reg).merged().each())
    labels = []
    li = layout.find_layer(*L_M1TXT)
    if li is not None:
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                labels.append((t.string, kdb.Point(t.x, t.y)))
            it.next()
    if not labels:
        raise NaltoError(f"{cell}: no Metal1 text label (8/25)")

    # pin shapes as drawn (not merged) so that the LEF equals the GDS
    shapes = []
    li = layout.find_layer(*L_M1PIN)
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        sh = it.shape()
        if sh.is_box() or sh.is_polygon() or sh.is_path():
            shapes.append(sh.polygon.transformed(it.trans()))
        it.next()

    def island_of(poly):
        for k, isl in enumerate(islands):
            if kdb.Region(isl).interacting(kdb.Region(poly)).count():
                return k
        return None

    ports = _ports(cell)
    owner = {}                   # shape index -> pin
    label_island = {}
    for name, pt in labels:
        hit = [k for k, s in enumerate(shapes) if s.inside(pt) or
               kdb.Region(s).interacting(kdb.Region(kdb.Box(pt, pt).enlarged(1, 1))).count()]
        if ports is not None and name not in ports:
            # an internal net's name (for LVS): never on a pin shape
            if hit:
                raise NaltoError(f"{cell}: internal net label {name} lies on a pin shape")
            continue
        if not hit:
            raise NaltoError(f"{cell}: label {name} at {pt} is on no Metal1 pin shape (8/2)")
        for k in hit:
            if owner.get(k, name) != name:
                raise NaltoError(f"{cell}: pin shape {shapes[k]} carries labels {owner[k]} and {name}")
            owner[k] = name
        for k in hit:
            label_island.setdefault(island_of(shapes[k]), set()).add(name)
    for isl, names in label_island.items():
        if len(names) > 1:
            raise NaltoError(f"{cell}: pins {', '.join(sorted(names))} are shorted on Metal1")
    for k, s in enumerate(shapes):
        if k in owner:
            continue
        names = label_island.get(island_of(s), set())
        if len(names) != 1:
            raise NaltoError(f"{cell}: Metal1 pin shape {s} belongs to no labelled pin")
        owner[k] = next(iter(names))
    pins = {}
    for k, s in enumerate(shapes):
        pins.setdefault(owner[k], []).append(s)

    pins_m2 = _metal2_pins(top, layout, islands, pins)
    obs = {}
    m1_obs = m1 - pin_reg
    if not m1_obs.is_empty():
        obs["Metal1"] = m1_obs
    m2_pin = _region(top, layout, L_M2PIN)
    for lay, lname, reg in ((L_M2, "Metal2", _region(top, layout, L_M2) - m2_pin),
                            (L_V1, "Via1", _region(top, layout, L_V1))):
        if not reg.is_empty():
            obs[lname] = reg
    obs = {k: _rects(v) for k, v in obs.items()}
    return CellGeom(cell, box.width(), box.height(), pins, obs, pins_m2)


def _metal2_pins(top, layout, m1_islands, pins) -> dict:
    """{pin: Metal2 pin shapes (10/2)}: each shape belongs to the pin whose
    Metal1 pin shapes it reaches through the cell's own wiring (Metal2,
    Via1, Metal1, Cont on GatPoly, GatPoly), so no label is needed on Metal2."""
    import klayout.db as kdb
    shapes = []
    li = layout.find_layer(*L_M2PIN)
    it = top.begin_shapes_rec(li) if li is not None else None
    while it is not None and not it.at_end():
        sh = it.shape()
        if sh.is_box() or sh.is_polygon() or sh.is_path():
            shapes.append(sh.polygon.transformed(it.trans()))
        it.next()
    if not shapes:
        return {}
    poly = _region(top, layout, L_POLY)
    layers = [m1_islands,
              list((_region(top, layout, L_M2) + _region(top, layout, L_M2PIN)).merged().each()),
              list(poly.merged().each())]
    base = [0, len(layers[0]), len(layers[0]) + len(layers[1])]
    parent = list(range(base[2] + len(layers[2])))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def touching(k, reg):
        return [base[k] + j for j, isl in enumerate(layers[k]) if kdb.Region(isl).interacting(reg).count()]
    cuts = [(cut, (0, 1)) for cut in _region(top, layout, L_V1).each()]
    cuts += [(cut, (0, 2)) for cut in _region(top, layout, L_CONT).interacting(poly).each()]
    for cut, (a, b) in cuts:
        hit = touching(a, kdb.Region(cut)) + touching(b, kdb.Region(cut))
        for k in hit[1:]:
            parent[find(k)] = find(hit[0])
    owner = {}
    for p, polys in pins.items():
        for q in polys:
            for k in touching(0, kdb.Region(q)):
                owner.setdefault(find(k), set()).add(p)
    out = {}
    for q in shapes:
        names = set()
        for k in touching(1, kdb.Region(q)):
            names |= owner.get(find(k), set())
        if len(names) != 1:
            raise NaltoError(f"Metal2 pin shape {q} reaches pins {sorted(names) or 'none'}")
        out.setdefault(names.pop(), []).append(q)
    return out


def _rects(region):
    """Rectangles covering a Manhattan region exactly (horizontal slabs)."""
    import klayout.db as kdb
    out = []
    for poly in region.merged().each():
        if poly.is_box():
            out.append(poly.bbox())
            continue
        for p in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not p.is_box():
                raise NaltoError(f"non-Manhattan shape in obstruction: {p}")
            out.append(p.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


# ----------------------------------------------------------------- antenna

def antenna(cell: str, ext=None) -> dict:
    """{pin: ('GATE'|'DIFF', um2)} from the extracted netlist, or {}."""
    from nalto.char.bench import read_subckt
    path = Path(ext) if ext else EXT_DIR / f"{cell}.spice"
    if not path.is_file():
        return {}
    _, ports, body, _ = read_subckt(path, cell)
    gate, diff = {}, {}

    def val(tok, key):
        for t in tok:
            if t.lower().startswith(key + "="):
                return _spice_num(t.split("=", 1)[1])
        return 0.0
    for ln in body:
        tok = ln.split()
        if len(tok) < 6 or tok[0][0] not in "XxMm" or "mos" not in tok[5].lower():
            continue
        d, g, s = tok[1], tok[2], tok[3]
        w, l_ = val(tok, "w"), val(tok, "l")
        gate[g] = gate.get(g, 0.0) + w * l_ * 1e12
        diff[d] = diff.get(d, 0.0) + val(tok, "ad") * 1e12
        diff[s] = diff.get(s, 0.0) + val(tok, "as") * 1e12
    out = {}
    for p in ports:
        if p in SUPPLIES:
            continue
        if p == "Z":
            out[p] = ("DIFF", diff.get(p, 0.0))
        else:
            out[p] = ("GATE", gate.get(p, 0.0))
    return out


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _spice_num(s: str) -> float:
    m = re.match(r"^([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$", s)
    if not m:
        raise NaltoError(f"bad SPICE number {s}")
    v = float(m.group(1))
    suf = m.group(2).lower()
    if suf.startswith("meg"):
        return v * 1e6
    return v * _SUFFIX.get(suf[:1], 1.0) if suf else v


# ----------------------------------------------------------------- writer

def _um(v: int) -> str:
    s = f"{v / DBU:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _shape_lines(poly, indent="        "):
    if poly.is_box():
        b = poly.bbox()
        return [f"{indent}RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"]
    pts = " ".join(f"{_um(p.x)} {_um(p.y)}" for p in poly.each_point_hull())
    return [f"{indent}POLYGON {pts} ;"]


def pin_order(pins):
    """Inputs A B C D, RST, then Z, VDD, VSS."""
    rank = {p: i for i, p in enumerate(["A", "B", "C", "D", "RST", "Z", "VDD", "VSS"])}
    return sorted(pins, key=lambda p: (rank.get(p, 99), p))


def macro_text(g: CellGeom, ant: dict = None) -> str:
    from nalto.layout.frame import conventions
    conv = conventions()
    site = conv["site_name"]
    ant = ant or {}
    lines = [f"MACRO {g.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {g.name} 0 0 ;", f"  SIZE {_um(g.width)} BY {_um(g.height)} ;",
             "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    for p in pin_order(g.pins):
        lines.append(f"  PIN {p}")
        if p in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[p]} ;", "    SHAPE ABUTMENT ;"]
        elif p == "Z":
            lines += ["    DIRECTION OUTPUT ;", "    USE SIGNAL ;"]
            if p in ant and ant[p][1] > 0:
                lines.append(f"    ANTENNADIFFAREA {ant[p][1]:.4f} LAYER Metal1 ;")
        else:
            lines += ["    DIRECTION INPUT ;", "    USE SIGNAL ;"]
            if p in ant and ant[p][1] > 0:
                lines += ["    ANTENNAMODEL OXIDE1 ;",
                          f"      ANTENNAGATEAREA {ant[p][1]:.4f} LAYER Metal1 ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for s in sorted(g.pins[p], key=lambda q: (q.bbox().bottom, q.bbox().left)):
            lines += _shape_lines(s)
        if g.pins_m2.get(p):
            lines.append("      LAYER Metal2 ;")
            for s in sorted(g.pins_m2[p], key=lambda q: (q.bbox().bottom, q.bbox().left)):
                lines += _shape_lines(s)
        lines += ["    END", f"  END {p}"]
    if g.obs:
        lines.append("  OBS")
        for layer in ("Metal1", "Via1", "Metal2"):
            if layer in g.obs:
                lines.append(f"    LAYER {layer} ;")
                for b in g.obs[layer]:
                    lines.append(f"      RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;")
        lines.append("  END")
    lines.append(f"END {g.name}")
    return "\n".join(lines) + "\n"


def lef_text(cells, gds_dir=GDS_DIR, ext_dir=EXT_DIR) -> str:
    from nalto.layout.frame import conventions
    conv = conventions()
    head = [
        "# Nalto NCL threshold-gate cells for IHP SG13G2 (generated by nalto.views.lef",
        "# from build/gds; do not edit). Read after the kit's sg13g2_tech.lef.",
        "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
        f"SITE {conv['site_name']}", "  CLASS CORE ;", "  SYMMETRY Y ;",
        f"  SIZE {conv['site_width']:g} BY {conv['row_height']:g} ;",
        f"END {conv['site_name']}", "",
    ]
    parts = ["\n".join(head)]
    for c in cells:
        g = read_cell_geom(Path(gds_dir) / f"{c}.gds", c)
        parts.append(macro_text(g, antenna(c, Path(ext_dir) / f"{c}.spice")))
    return "\n".join(parts) + "\nEND LIBRARY\n"


# ----------------------------------------------------------------- LEF vs GDS

def parse_lef_ports(text: str) -> dict:
    """{macro: {pin: sorted list of (layer, shape tuple)}} from a LEF."""
    out, macro, pin, layer, in_port = {}, None, None, None, False
    for raw in text.splitlines():
        tok = raw.replace(";", " ; ").split()
        if not tok or tok[0].startswith("#"):
            continue
        k = tok[0]
        if k == "MACRO":
            macro = tok[1]
            out[macro] = {}
        elif k == "PIN" and macro:
            pin = tok[1]
            out[macro][pin] = []
        elif k == "PORT" and pin:
            in_port = True
        elif k == "END" and in_port and len(tok) == 1:
            in_port = False
        elif k == "END" and len(tok) > 1 and tok[1] == pin:
            pin = None
        elif k == "LAYER" and in_port:
            layer = tok[1]
        elif k in ("RECT", "POLYGON") and in_port:
            nums = [round(float(x) * DBU) for x in tok[1:] if x != ";"]
            if k == "RECT":
                x0, y0, x1, y1 = nums
                nums = [x0, y0, x1, y0, x1, y1, x0, y1]
            out[macro][pin].append((layer, _canon(nums)))
    for m in out.values():
        for p in m:
            m[p].sort()
    return out


def _canon(nums):
    """A polygon's point list as a canonical tuple (start at min point, CCW)."""
    import klayout.db as kdb
    pts = [kdb.Point(nums[i], nums[i + 1]) for i in range(0, len(nums), 2)]
    poly = kdb.Polygon(pts)
    return tuple((p.x, p.y) for p in poly.each_point_hull())


def compare_lef_gds(lef_file, cells, gds_dir=GDS_DIR) -> list:
    """Differences between the LEF ports and the GDS pin shapes (Metal1 8/2,
    Metal2 10/2); [] when equal."""
    ports = parse_lef_ports(Path(lef_file).read_text())
    errs = []
    for c in cells:
        g = read_cell_geom(Path(gds_dir) / f"{c}.gds", c)
        if c not in ports:
            errs.append(f"{c}: no MACRO in {lef_file}")
            continue
        lp = ports[c]
        for p in sorted(set(g.pins) | set(lp)):
            want = sorted([(layer, tuple((q.x, q.y) for q in s.each_point_hull()))
                           for layer, shapes in (("Metal1", g.pins), ("Metal2", g.pins_m2))
                           for s in shapes.get(p, [])])
            have = lp.get(p, [])
            if want != have:
                errs.append(f"{c} pin {p}: LEF {have} != GDS {want}")
    return errs


def main(argv=None) -> int:
    import argparse
    from nalto.flow.build import LIBRARY_CELLS
    from nalto.schematic.netlist import write_atomic
    ap = argparse.ArgumentParser(prog="python -m nalto.views.lef", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--out", default=str(LEF_OUT))
    ap.add_argument("--compare", help="compare this LEF's ports with the GDS pin shapes")
    args = ap.parse_args(argv)
    cells = args.cells or LIBRARY_CELLS
    try:
        if args.compare:
            errs = compare_lef_gds(args.compare, cells)
            for e in errs:
                print(e)
            print("LEF ports equal the GDS pin shapes" if not errs else f"{len(errs)} differences")
            return 1 if errs else 0
        write_atomic(Path(args.out), lef_text(cells))
        print(args.out)
    except NaltoError as exc:
        print(f"LEF ERROR: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
