"""Measure the layout conventions of the IHP sg13g2_stdcell kit library and
state what Nalto adopts.

Reads, where they lie under $PDK_ROOT (nothing is copied):
  libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
  libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef and sg13g2_tech.lef
  libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl (device sizes, for context)

Writes reports/kit_conventions.md and nalto/layout/conventions.json (both
deterministic).  ``--check`` regenerates both in memory and exits 1 with a
diff when a committed file is stale.

    python -m nalto.layout.kit_conventions [--check]
"""
from __future__ import annotations

import argparse
import difflib
import json
import sys
from collections import Counter, defaultdict
from pathlib import Path

from nalto.paths import REPORTS, NaltoError, stdcell

REPORT_PATH = REPORTS / "kit_conventions.md"
JSON_PATH = Path(__file__).resolve().parent / "conventions.json"

# GDS layer/datatype numbers of the IHP SG13G2 kit (layer map of the kit)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)

CONTEXT_CELLS = ("sg13g2_inv_1", "sg13g2_or2_1", "sg13g2_and2_1")
SUPPLY_PINS = ("VDD", "VSS")


# --------------------------------------------------------------------------
# small helpers

def um(nm: int | float) -> str:
    """Format a length in nm (GDS database units, dbu = 1 nm) as um."""
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def umf(nm: int | float) -> float:
    return round(nm / 1000, 4)


def rng(lo: int, hi: int) -> str:
    return f"{um(lo)}..{um(hi)}"


def to_nm(text: str) -> int:
    return int(round(float(text) * 1000))


def on_grid(v: float, pitch: int, offset: int) -> bool:
    return abs(((v - offset) / pitch) - round((v - offset) / pitch)) < 1e-9


def kit_files() -> dict:
    """The kit views we read; NaltoError (not a traceback) if missing."""
    files = {
        "gds": stdcell("gds", "sg13g2_stdcell.gds"),
        "lef": stdcell("lef", "sg13g2_stdcell.lef"),
        "tech_lef": stdcell("lef", "sg13g2_tech.lef"),
        "cdl": stdcell("cdl", "sg13g2_stdcell.cdl"),
    }
    for key, path in files.items():
        if not path.is_file():
            raise NaltoError(f"kit {key} view not found: {path}")
    return files


# --------------------------------------------------------------------------
# LEF

def parse_tech_lef(path: Path) -> dict:
    """Routing layers of the tech LEF: direction, pitch, offset, width, and
    the smallest spacing of the SPACINGTABLE (or SPACING), all in nm."""
    layers: dict = {}
    cur = None
    in_table = False
    in_props = False
    for raw in path.read_text().splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.replace(";", " ").split()
        if tok[0] == "PROPERTYDEFINITIONS":
            in_props = True
        if in_props:
            in_props = tok[:2] != ["END", "PROPERTYDEFINITIONS"]
            continue
        if tok[0] == "LAYER" and cur is None:
            cur = {"name": tok[1]}
            in_table = False
            continue
        if cur is None:
            continue
        if tok[0] == "END" and len(tok) > 1 and tok[1] == cur["name"]:
            layers[cur["name"]] = cur
            cur = None
            continue
        key = tok[0]
        if key == "TYPE":
            cur["type"] = tok[1]
        elif key == "DIRECTION":
            cur["direction"] = tok[1]
        elif key == "PITCH":
            cur["pitch"] = to_nm(tok[1])
        elif key == "OFFSET":
            cur["offset"] = to_nm(tok[1])
        elif key == "WIDTH" and not in_table:
            cur["width"] = to_nm(tok[1])
        elif key == "SPACINGTABLE":
            in_table = True
        elif key == "WIDTH" and in_table and "spacing" not in cur:
            cur["spacing"] = to_nm(tok[2])
        elif key == "SPACING" and "spacing" not in cur and len(tok) == 2:
            cur["spacing"] = to_nm(tok[1])
        if in_table and line.endswith(";") and key == "WIDTH" and "spacing" in cur:
            in_table = False
    return layers


def parse_cell_lef(path: Path) -> tuple[dict, dict]:
    """SITEs and MACROs of the cell LEF (sizes in nm, pin directions)."""
    sites: dict = {}
    macros: dict = {}
    site = macro = pin = None
    in_props = False
    for raw in path.read_text().splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.replace(";", " ").split()
        if tok[0] == "PROPERTYDEFINITIONS":
            in_props = True
        if in_props:
            in_props = tok[:2] != ["END", "PROPERTYDEFINITIONS"]
            continue
        if tok[0] == "SITE" and macro is None and site is None and len(tok) == 2:
            site = {"name": tok[1]}
            continue
        if site is not None:
            if tok[0] == "SIZE":
                site["size"] = (to_nm(tok[1]), to_nm(tok[3]))
            elif tok[0] == "CLASS":
                site["class"] = tok[1]
            elif tok[0] == "SYMMETRY":
                site["symmetry"] = " ".join(tok[1:])
            elif tok[0] == "END":
                sites[site["name"]] = site
                site = None
            continue
        if tok[0] == "MACRO":
            macro = {"name": tok[1], "pins": {}}
            continue
        if macro is None:
            continue
        if tok[0] == "PIN":
            pin = {"name": tok[1]}
            continue
        if pin is not None:
            if tok[0] == "DIRECTION":
                pin["direction"] = tok[1]
            elif tok[0] == "USE":
                pin["use"] = tok[1]
            elif tok[0] == "END" and len(tok) > 1 and tok[1] == pin["name"]:
                macro["pins"][pin["name"]] = pin
                pin = None
            continue
        if tok[0] == "CLASS":
            macro["class"] = " ".join(tok[1:])
        elif tok[0] == "SIZE":
            macro["size"] = (to_nm(tok[1]), to_nm(tok[3]))
        elif tok[0] == "SITE":
            macro["site"] = tok[1]
        elif tok[0] == "SYMMETRY":
            macro["symmetry"] = " ".join(tok[1:])
        elif tok[0] == "END" and len(tok) > 1 and tok[1] == macro["name"]:
            macros[macro["name"]] = macro
            macro = None
    return sites, macros


# --------------------------------------------------------------------------
# CDL

def parse_cdl_devices(path: Path, cells) -> dict:
    out: dict = {c: [] for c in cells}
    cur = None
    for line in path.read_text().splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].upper() == ".SUBCKT":
            cur = tok[1] if tok[1] in out else None
            if cur:
                out[cur].append({"ports": " ".join(tok[2:])})
        elif tok[0].upper() == ".ENDS":
            cur = None
        elif cur and tok[0][0] in "Mm":
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            model = next(t for t in tok[1:] if t.startswith("sg13"))
            out[cur].append({"name": tok[0], "nets": " ".join(tok[1:5]),
                             "model": model, **params})
    return out


# --------------------------------------------------------------------------
# GDS measurement

def _full_width_bands(region, x0: int, x1: int) -> list[tuple[int, int]]:
    """y intervals over which `region` covers the whole segment x0..x1."""
    import klayout.db as db
    ys = set()
    for poly in region.each():
        for pt in poly.each_point_hull():
            ys.add(pt.y)
    ys = sorted(ys)
    bands: list[list[int]] = []
    for lo, hi in zip(ys, ys[1:]):
        mid = (lo + hi) // 2
        probe = db.Region(db.Box(x0, mid, x1, mid + 1))
        if (probe - region).is_empty():
            if bands and bands[-1][1] == lo:
                bands[-1][1] = hi
            else:
                bands.append([lo, hi])
    return [tuple(b) for b in bands]


def measure_gds(gds: Path, macros: dict, m1: dict, m2: dict) -> dict:
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    if abs(layout.dbu - 0.001) > 1e-12:
        raise NaltoError(f"unexpected database unit {layout.dbu} in {gds}")
    idx = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        idx[(info.layer, info.datatype)] = li

    def region(cell, key):
        if key not in idx:
            return db.Region()
        reg = db.Region(cell.begin_shapes_rec(idx[key]))
        reg.merge()
        return reg

    def texts(cell, key):
        if key not in idx:
            return []
        out = []
        it = cell.begin_shapes_rec(idx[key])
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                t = shape.text.transformed(it.trans())
                out.append((t.string, t.x, t.y))
            it.next()
        return sorted(out)

    result = {}
    for name in sorted(macros):
        cell = layout.cell(name)
        if cell is None:
            continue
        info: dict = {"name": name, "lef": macros[name]}
        bnd = region(cell, PR_BOUNDARY).bbox()
        info["boundary"] = (bnd.left, bnd.bottom, bnd.right, bnd.top)
        w, h = bnd.width(), bnd.height()
        info["w"], info["h"] = w, h
        layers_present = sorted(
            k for k, li in idx.items() if not cell.bbox_per_layer(li).empty())
        info["layers"] = layers_present

        # supply rails: Metal1 bands covering the full cell width
        m1reg = region(cell, METAL1)
        bands = _full_width_bands(m1reg, bnd.left, bnd.right)
        info["rail_bottom"] = next((b for b in bands if b[0] <= 0 <= b[1]), None)
        info["rail_top"] = next((b for b in bands if b[0] <= h <= b[1]), None)
        info["rail_other"] = [b for b in bands if b not in (info["rail_bottom"], info["rail_top"])]
        m1pin = region(cell, METAL1_PIN)
        pin_bands = _full_width_bands(m1pin, bnd.left, bnd.right)
        info["rail_pin_bottom"] = next((b for b in pin_bands if b[0] <= 0 <= b[1]), None)
        info["rail_pin_top"] = next((b for b in pin_bands if b[0] <= h <= b[1]), None)

        # NWell
        nw = region(cell, NWELL)
        info["nwell_polys"] = nw.count()
        if not nw.is_empty():
            b = nw.bbox()
            info["nwell"] = (b.left, b.bottom, b.right, b.top)
            info["nwell_is_box"] = nw.count() == 1 and next(nw.each()).is_box()

        # implants
        info["psd"] = sorted((b.left, b.bottom, b.right, b.top)
                             for b in (p.bbox() for p in region(cell, PSD).each()))
        info["nsd"] = sorted((b.left, b.bottom, b.right, b.top)
                             for b in (p.bbox() for p in region(cell, NSD).each()))
        psd_reg = region(cell, PSD)

        # Activ tie strips under the rails
        act = region(cell, ACTIV)
        cont = region(cell, CONT)
        ties = {}
        for side, y in (("bottom", 0), ("top", h)):
            # the tie strip is the full-width Activ band through the rail axis
            # (device diffusions merged onto it are not part of the strip)
            band = next((b for b in _full_width_bands(act, bnd.left, bnd.right)
                         if b[0] <= y <= b[1]), None)
            if band is None:
                ties[side] = {"full_width": False}
                continue
            strip = db.Region(db.Box(bnd.left, band[0], bnd.right, band[1]))
            conts = [c for c in cont.each() if (db.Region(c) - strip).is_empty()]
            ties[side] = {
                "full_width": True,
                "box": (bnd.left, band[0], bnd.right, band[1]),
                "cont_rows": sorted({(c.bbox().bottom, c.bbox().top) for c in conts}),
                "cont_xc": sorted({(c.bbox().left + c.bbox().right) // 2 for c in conts}),
                "cont_size": sorted({(c.bbox().width(), c.bbox().height()) for c in conts}),
                "in_psd": (strip - psd_reg).is_empty(),
                "touches_psd": not (strip & psd_reg).is_empty(),
                "in_nwell": (strip - nw).is_empty(),
                "touches_nwell": not (strip & nw).is_empty(),
            }
        info["ties"] = ties

        # GatPoly
        gp = region(cell, GATPOLY)
        if not gp.is_empty():
            b = gp.bbox()
            info["gatpoly"] = (b.left, b.bottom, b.right, b.top)

        # pins: text labels over pin shapes
        pins = []
        for layer_name, pin_key, text_key in (("Metal1", METAL1_PIN, METAL1_TEXT),
                                              ("Metal2", METAL2_PIN, METAL2_TEXT)):
            preg = region(cell, pin_key)
            for label, x, y in texts(cell, text_key):
                shape = None
                for poly in preg.each():
                    if poly.inside(db.Point(x, y)):
                        shape = poly
                        break
                pins.append({"pin": label, "layer": layer_name, "x": x, "y": y,
                             "shape": shape})
        info["pins"] = pins
        result[name] = info
    missing = sorted(set(macros) - set(result))
    if missing:
        raise NaltoError(f"LEF macros missing from the kit GDS: {', '.join(missing)}")
    return result


def pin_grid_facts(pin: dict, m1: dict, m2: dict, y_tracks: list[int]) -> dict:
    import klayout.db as db
    poly = pin["shape"]
    b = poly.bbox()
    xc2 = b.left + b.right          # twice the centre, to stay integral
    yc2 = b.bottom + b.top
    xs = [x for x in range(b.left - b.left % m2["pitch"] + m2["offset"],
                           b.right + 1, m2["pitch"]) if b.left <= x <= b.right]
    m2_cross = [x for x in xs
                if not (db.Region(poly) & db.Region(db.Box(x - 1, b.bottom, x + 1, b.top))).is_empty()]
    grid_pts = [(x, y) for x in m2_cross for y in y_tracks
                if poly.inside(db.Point(x, y))]
    return {
        "bbox": (b.left, b.bottom, b.right, b.top),
        "label_x_on_m2": on_grid(pin["x"], m2["pitch"], m2["offset"]),
        "label_y_on_m1": on_grid(pin["y"], m1["pitch"], m1["offset"]),
        "centre_x_on_m2": on_grid(xc2 / 2, m2["pitch"], m2["offset"]),
        "centre_y_on_m1": on_grid(yc2 / 2, m1["pitch"], m1["offset"]),
        "m2_tracks_crossing": len(m2_cross),
        "grid_points_inside": len(grid_pts),
    }


# --------------------------------------------------------------------------
# aggregation and report

def agree_line(label: str, cells: dict, fn, fmt=str) -> tuple[str, object]:
    """'label: value (N/M cells); exceptions: ...' with the majority value."""
    groups: dict = defaultdict(list)
    for name, info in cells.items():
        groups[fn(info)].append(name)
    ordered = sorted(groups.items(), key=lambda kv: (-len(kv[1]), repr(kv[0])))
    value, members = ordered[0]
    line = f"- {label}: **{fmt(value)}** ({len(members)}/{len(cells)} cells)"
    if len(ordered) > 1:
        exc = "; ".join(f"{fmt(v)}: {', '.join(short(n) for n in sorted(ns))}"
                        for v, ns in ordered[1:])
        line += f". Exceptions: {exc}"
    return line, value


def short(name: str) -> str:
    return name.replace("sg13g2_", "")


def fmt_range(v) -> str:
    return "none" if v is None else rng(*v)


def fmt_box(v) -> str:
    if v is None:
        return "none"
    return f"x {rng(v[0], v[2])}, y {rng(v[1], v[3])}"


def rel_box(v, w):
    """A box with the right edge expressed relative to the cell width."""
    if v is None:
        return None
    return (v[0], v[1], v[2] - w, v[3])


def fmt_rel_box(v) -> str:
    if v is None:
        return "none"
    right = v[2]
    right_s = "W" if right == 0 else (f"W+{um(right)}" if right > 0 else f"W-{um(-right)}")
    return f"x {um(v[0])}..{right_s}, y {rng(v[1], v[3])}"


def build(files: dict) -> tuple[str, str]:
    """Measure the kit and return (report markdown, conventions json text)."""
    tech = parse_tech_lef(files["tech_lef"])
    sites, macros = parse_cell_lef(files["lef"])
    if "CoreSite" not in sites:
        raise NaltoError(f"no SITE CoreSite in {files['lef']}")
    for lname in ("Metal1", "Metal2"):
        if lname not in tech or "pitch" not in tech[lname]:
            raise NaltoError(f"no routing layer {lname} with a PITCH in {files['tech_lef']}")
    m1, m2 = tech["Metal1"], tech["Metal2"]
    site = sites["CoreSite"]
    site_w, row_h = site["size"]
    core = {n: m for n, m in macros.items() if m.get("class", "").startswith("CORE")}
    cells = measure_gds(files["gds"], core, m1, m2)
    devices = parse_cdl_devices(files["cdl"], CONTEXT_CELLS)
    n = len(cells)

    out: list[str] = []
    w = out.append
    w("# Kit layout conventions (IHP sg13g2_stdcell) and what Nalto adopts")
    w("")
    w("Generated by `python -m nalto.layout.kit_conventions` from the kit views under "
      "`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/` (`gds/sg13g2_stdcell.gds`, "
      "`lef/sg13g2_stdcell.lef`, `lef/sg13g2_tech.lef`, `cdl/sg13g2_stdcell.cdl`). "
      "Do not edit: `make test` runs `--check`, which fails when this file differs from a fresh "
      "run on the sources it is committed with.")
    w("")
    w("All lengths in um; GDS database unit 1 nm. Cell origin at the lower-left corner "
      "of the prBoundary (189/4); `W` is the cell width, `H` the row height. "
      "Each line gives the value most cells share, how many of the "
      f"{n} core cells agree, and the exceptions.")
    w("")
    classes = Counter(m.get("class") for m in core.values())
    w(f"Cells measured: {n} LEF macros of CLASS CORE* ("
      + ", ".join(f"{c}: {k}" for c, k in sorted(classes.items())) + ").")
    w("")

    # ---- row and site
    w("## Row, site and cell widths")
    w("")
    w(f"- SITE CoreSite: SIZE **{um(site_w)} x {um(row_h)}**, CLASS {site.get('class')}, "
      f"SYMMETRY {site.get('symmetry')}.")
    w(agree_line("LEF SIZE height (row height)", cells, lambda c: c["lef"]["size"][1], um)[0])
    w(agree_line("LEF SITE", cells, lambda c: c["lef"].get("site"))[0])
    w(agree_line("prBoundary equals LEF SIZE at origin 0,0", cells,
                 lambda c: c["boundary"] == (0, 0, *c["lef"]["size"]))[0])
    w(agree_line("width is a whole number of sites", cells, lambda c: c["w"] % site_w == 0)[0])
    widths = Counter(c["w"] // site_w for c in cells.values())
    w("- widths in sites (sites: cells): "
      + ", ".join(f"{k}: {v}" for k, v in sorted(widths.items())) + ".")
    w(agree_line("LEF SYMMETRY", cells, lambda c: c["lef"].get("symmetry"))[0])
    w("")

    # ---- tracks
    w("## Routing tracks (tech LEF)")
    w("")
    for lname, lay in (("Metal1", m1), ("Metal2", m2)):
        w(f"- {lname}: DIRECTION {lay['direction']}, PITCH {um(lay['pitch'])}, "
          f"OFFSET {um(lay['offset'])}, WIDTH {um(lay['width'])}, "
          f"minimum spacing {um(lay['spacing'])}.")
    w(f"- Row height / Metal1 pitch = {row_h / m1['pitch']:g}; "
      f"site width / Metal2 pitch = {site_w / m2['pitch']:g}.")
    w("")

    # ---- rails
    w("## Supply rails (Metal1 8/0 covering the full cell width)")
    w("")
    _, rail_b = agree_line("", cells, lambda c: c["rail_bottom"])
    _, rail_t = agree_line("", cells, lambda c: c["rail_top"])
    w(agree_line("VSS rail (bottom) y extent", cells, lambda c: c["rail_bottom"], fmt_range)[0])
    w(agree_line("VDD rail (top) y extent, relative to H", cells,
                 lambda c: None if c["rail_top"] is None else
                 (c["rail_top"][0] - c["h"], c["rail_top"][1] - c["h"]),
                 lambda v: "none" if v is None else f"H{um(v[0])}..H+{um(v[1])}")[0])
    w(agree_line("VDD rail (top) y extent", cells, lambda c: c["rail_top"], fmt_range)[0])
    w(agree_line("other full-width Metal1 bands", cells,
                 lambda c: tuple(c["rail_other"]),
                 lambda v: "none" if not v else ", ".join(fmt_range(b) for b in v))[0])
    w(agree_line("VSS pin shape (8/2) full-width band", cells,
                 lambda c: c["rail_pin_bottom"], fmt_range)[0])
    w(agree_line("VDD pin shape (8/2) full-width band", cells,
                 lambda c: c["rail_pin_top"], fmt_range)[0])
    rail_w = rail_b[1] - rail_b[0]
    w(f"- Rail width {um(rail_w)} on layer Metal1 (8/0), centred on y = 0 and y = H "
      f"(half the rail lies outside the cell, shared with the abutting row).")
    w("")

    # ---- wells, implants
    w("## NWell, implants, active and poly")
    w("")
    w(agree_line("NWell (31/0) is one rectangle", cells, lambda c: c.get("nwell_is_box", False))[0])
    w(agree_line("NWell lower edge y", cells, lambda c: c.get("nwell", (0, None))[1],
                 lambda v: "none" if v is None else um(v))[0])
    w(agree_line("NWell overhang above H", cells,
                 lambda c: c["nwell"][3] - c["h"] if "nwell" in c else None,
                 lambda v: "none" if v is None else um(v))[0])
    w(agree_line("NWell overhang left / right of the boundary", cells,
                 lambda c: (-c["nwell"][0], c["nwell"][2] - c["w"]) if "nwell" in c else None,
                 lambda v: "none" if v is None else f"{um(v[0])} / {um(v[1])}")[0])
    w(agree_line("pSD (14/0) box over the VSS tie (right edge relative to W)", cells,
                 lambda c: tuple(rel_box(b, c["w"]) for b in c["psd"] if b[1] <= 0 <= b[3]),
                 lambda v: "; ".join(fmt_rel_box(b) for b in v) or "none")[0])
    w(agree_line("pSD (14/0) boxes above the tie (pMOS half)", cells,
                 lambda c: tuple(rel_box(b, c["w"]) for b in c["psd"] if not b[1] <= 0 <= b[3]),
                 lambda v: "; ".join(fmt_rel_box(b) for b in v) or "none")[0])
    w(agree_line("nSD (7/0) boxes", cells, lambda c: tuple(c["nsd"]),
                 lambda v: "; ".join(fmt_box(b) for b in v) or "none")[0])
    for side, rail in (("bottom (VSS)", "bottom"), ("top (VDD)", "top")):
        w(agree_line(f"Activ (1/0) tie strip under the {side} rail, full width", cells,
                     lambda c, r=rail: c["ties"][r]["full_width"])[0])
        w(agree_line(f"  its extent (right edge relative to W)", cells,
                     lambda c, r=rail: rel_box(c["ties"][r].get("box"), c["w"]),
                     fmt_rel_box)[0])
        w(agree_line(f"  Cont rows in it (y extents)", cells,
                     lambda c, r=rail: tuple(c["ties"][r].get("cont_rows", ())),
                     lambda v: ", ".join(fmt_range(b) for b in v) or "none")[0])
        w(agree_line(f"  Cont size", cells,
                     lambda c, r=rail: tuple(c["ties"][r].get("cont_size", ())),
                     lambda v: ", ".join(f"{um(a)}x{um(b)}" for a, b in v) or "none")[0])
        w(agree_line(f"  Cont x centres at 0.24 + 0.48*k, one per site", cells,
                     lambda c, r=rail: tuple(c["ties"][r].get("cont_xc", ()))
                     == tuple(site_w // 2 + site_w * k for k in range(c["w"] // site_w)))[0])
        w(agree_line(f"  tie strip inside pSD / touches pSD", cells,
                     lambda c, r=rail: (c["ties"][r].get("in_psd"), c["ties"][r].get("touches_psd")),
                     lambda v: f"{v[0]} / {v[1]}")[0])
        w(agree_line(f"  tie strip inside NWell / touches NWell", cells,
                     lambda c, r=rail: (c["ties"][r].get("in_nwell"), c["ties"][r].get("touches_nwell")),
                     lambda v: f"{v[0]} / {v[1]}")[0])
    gp_lo = Counter(c["gatpoly"][1] for c in cells.values() if "gatpoly" in c)
    gp_hi = Counter(c["gatpoly"][3] for c in cells.values() if "gatpoly" in c)
    no_gp = sorted(short(k) for k, c in cells.items() if "gatpoly" not in c)
    gmin = min(gp_lo)
    gmax = max(gp_hi)
    w(f"- GatPoly (5/0) y extent over all cells: {rng(gmin, gmax)} "
      f"(lowest bottom {um(gmin)} in {gp_lo[gmin]} cells, highest top {um(gmax)} in "
      f"{gp_hi[gmax]} cells); cells without GatPoly: {', '.join(no_gp) or 'none'}.")
    w(agree_line("GatPoly bottom y", cells, lambda c: c.get("gatpoly", (0, None))[1],
                 lambda v: "none" if v is None else um(v))[0])
    w(agree_line("GatPoly top y", cells, lambda c: c.get("gatpoly", (0, 0, 0, None))[3],
                 lambda v: "none" if v is None else um(v))[0])
    odd_layers = defaultdict(list)
    common = {ACTIV, GATPOLY, CONT, PSD, METAL1, METAL1_PIN, METAL1_TEXT, NWELL, PR_BOUNDARY}
    for name, c in cells.items():
        for lay in c["layers"]:
            if lay not in common:
                odd_layers[lay].append(short(name))
    w("- Layers beyond Activ, GatPoly, Cont, pSD, NWell, Metal1 (8/0, 8/2, 8/25) and "
      "prBoundary: "
      + ("; ".join(f"{a}/{b} in {', '.join(v)}" for (a, b), v in sorted(odd_layers.items()))
         or "none") + ".")
    w("")

    # ---- tap policy
    w("## Tap policy")
    w("")
    tapped = [k for k, c in cells.items()
              if c["ties"]["bottom"]["full_width"] and c["ties"]["top"]["full_width"]
              and c["ties"]["bottom"]["in_psd"] and not c["ties"]["bottom"]["touches_nwell"]
              and c["ties"]["top"]["in_nwell"] and not c["ties"]["top"]["touches_psd"]
              and c["ties"]["bottom"]["cont_rows"] and c["ties"]["top"]["cont_rows"]]
    untapped = sorted(short(k) for k in cells if k not in tapped)
    taplike = sorted(short(k) for k in cells if "tap" in k)
    w(f"- Cells with a full-width substrate tie (Activ in pSD, outside NWell, with Cont) "
      f"under VSS **and** a full-width n-well tie (Activ in NWell, no pSD, with Cont) "
      f"under VDD: **{len(tapped)}/{n}**"
      + (f"; without: {', '.join(untapped)}." if untapped else "."))
    w(f"- Cells named like a tap cell: {', '.join(taplike) or 'none'}. "
      "No nSD layer is drawn: the n-well tie is n+ by the absence of pSD.")
    if len(tapped) == n and not taplike:
        w("- Conclusion: the ties are built into every cell; the library has no tap cell.")
    else:
        w(f"- Conclusion: ties built into {len(tapped)}/{n} cells; tap-like cells: "
          f"{', '.join(taplike) or 'none'}.")
    w("")

    # ---- pins
    y_tracks_all = list(range(m1["offset"], row_h + 1, m1["pitch"]))
    rail_lo_edge = rail_b[1]
    rail_hi_edge = rail_t[0]
    y_free = [y for y in y_tracks_all
              if y - m1["width"] // 2 - rail_lo_edge >= m1["spacing"]
              and rail_hi_edge - (y + m1["width"] // 2) >= m1["spacing"]]
    w("## Signal pins")
    w("")
    facts = []
    no_shape = []
    other_layer = []
    for name, c in cells.items():
        for p in c["pins"]:
            if p["pin"] in SUPPLY_PINS:
                continue
            if p["layer"] != "Metal1":
                other_layer.append(f"{short(name)}.{p['pin']} ({p['layer']})")
                continue
            if p["shape"] is None:
                no_shape.append(f"{short(name)}.{p['pin']}")
                continue
            d = c["lef"]["pins"].get(p["pin"], {}).get("direction", "?")
            f = pin_grid_facts(p, m1, m2, y_free)
            f.update(cell=name, pin=p["pin"], direction=d)
            facts.append(f)
    npins = len(facts)
    w(f"- Signal pins measured: {npins} Metal1 pins (label 8/25 over pin shape 8/2) in "
      f"{len({f['cell'] for f in facts})} cells; inputs "
      f"{sum(f['direction'] == 'INPUT' for f in facts)}, outputs "
      f"{sum(f['direction'] == 'OUTPUT' for f in facts)}, other "
      f"{sum(f['direction'] not in ('INPUT', 'OUTPUT') for f in facts)}.")
    w(f"- Pins on other layers: {', '.join(other_layer) or 'none'}. "
      f"Labels outside any pin shape: {', '.join(no_shape) or 'none'}.")
    for d in ("INPUT", "OUTPUT"):
        sel = [f for f in facts if f["direction"] == d]
        if sel:
            w(f"- {d} pin shapes span x {rng(min(f['bbox'][0] for f in sel), max(f['bbox'][2] for f in sel))}"
              f" (right edge up to W-{um(min(cells[f['cell']]['w'] - f['bbox'][2] for f in sel))}), "
              f"y {rng(min(f['bbox'][1] for f in sel), max(f['bbox'][3] for f in sel))}.")
    w(f"- Metal1 horizontal tracks y = {um(m1['offset'])} + {um(m1['pitch'])}*k: "
      + ", ".join(um(y) for y in y_tracks_all)
      + f". Free of the rails (track wire {um(m1['width'])} wide keeps "
      f"{um(m1['spacing'])} to the rail edges {um(rail_lo_edge)} and {um(rail_hi_edge)}): "
      + ", ".join(um(y) for y in y_free) + ".")
    w(f"- Metal2 vertical tracks x = {um(m2['offset'])} + {um(m2['pitch'])}*k.")

    def frac(key):
        k = sum(1 for f in facts if f[key])
        return f"{k}/{npins}"
    w("")
    w("| test over all signal pins | pins |")
    w("|---|---|")
    w(f"| label x on a Metal2 track | {frac('label_x_on_m2')} |")
    w(f"| pin shape bbox centre x on a Metal2 track | {frac('centre_x_on_m2')} |")
    w(f"| label y on a Metal1 track | {frac('label_y_on_m1')} |")
    w(f"| pin shape bbox centre y on a Metal1 track | {frac('centre_y_on_m1')} |")
    w(f"| pin shape crossed by at least one Metal2 track | "
      f"{sum(1 for f in facts if f['m2_tracks_crossing'])}/{npins} |")
    w(f"| pin shape holds at least one (Metal2 track x, free Metal1 track y) point | "
      f"{sum(1 for f in facts if f['grid_points_inside'])}/{npins} |")
    w("")
    nogrid = sorted(f"{short(f['cell'])}.{f['pin']}" for f in facts if not f["grid_points_inside"])
    w(f"- Pins holding no on-grid point: {', '.join(nogrid) or 'none'}.")
    w("- Reading: the kit draws pins freely (off-grid centres); a router reaches them "
      "where a Metal2 track crosses the shape. Nalto instead puts pin centres on the "
      "grid (below) so every pin has an on-grid access point by construction.")
    w("")

    # ---- devices
    w("## Kit device sizes (CDL, for context)")
    w("")
    for cell in CONTEXT_CELLS:
        entries = devices[cell]
        if not entries:
            w(f"- {cell}: not found in the CDL.")
            continue
        w(f"- `{cell}` (ports {entries[0]['ports']}):")
        for dv in entries[1:]:
            w(f"  - {dv['name']} {dv['nets']} {dv['model']} w={dv.get('w')} "
              f"l={dv.get('l')} ng={dv.get('ng')} m={dv.get('m')}")
    w("")

    # ---- adopted values
    tie_b = agree_line("", cells, lambda c: c["ties"]["bottom"].get("box") and
                       rel_box(c["ties"]["bottom"]["box"], c["w"]))[1]
    tie_t = agree_line("", cells, lambda c: c["ties"]["top"].get("box") and
                       rel_box(c["ties"]["top"]["box"], c["w"]))[1]
    cont_b = agree_line("", cells, lambda c: tuple(c["ties"]["bottom"].get("cont_rows", ())))[1]
    cont_t = agree_line("", cells, lambda c: tuple(c["ties"]["top"].get("cont_rows", ())))[1]
    cont_sz = agree_line("", cells, lambda c: tuple(c["ties"]["bottom"].get("cont_size", ())))[1]
    psd_tie = agree_line("", cells, lambda c: tuple(
        rel_box(b, c["w"]) for b in c["psd"] if b[1] <= 0 <= b[3]))[1][0]
    psd_pmos = list(agree_line("", cells, lambda c: tuple(
        rel_box(b, c["w"]) for b in c["psd"] if not b[1] <= 0 <= b[3]))[1])
    nwell_lo = agree_line("", cells, lambda c: c.get("nwell", (0, None))[1])[1]
    nw_top = agree_line("", cells, lambda c: c["nwell"][3] - c["h"] if "nwell" in c else None)[1]
    nw_side = agree_line("", cells, lambda c: (-c["nwell"][0], c["nwell"][2] - c["w"])
                         if "nwell" in c else None)[1]
    nsd_any = any(c["nsd"] for c in cells.values())

    def xbox(b):
        return {"x_low": umf(b[0]), "x_high_minus_width": umf(b[2]),
                "y_low": umf(b[1]), "y_high": umf(b[3])}

    conv = {
        "_source": "generated by python -m nalto.layout.kit_conventions from the IHP "
                   "sg13g2_stdcell kit; documented in reports/kit_conventions.md. Lengths in um; "
                   "x_high_minus_width: right edge minus cell width W (negative = inside).",
        "row_height": umf(row_h),
        "site_name": "CoreSite",
        "site_width": umf(site_w),
        "cell_width_rule": "whole multiple of site_width",
        "rail_layer": "Metal1",
        "rail_gds_layer": list(METAL1),
        "rail_pin_gds_layer": list(METAL1_PIN),
        "rail_label_gds_layer": list(METAL1_TEXT),
        "rail_width": umf(rail_w),
        "vss_rail_y": [umf(rail_b[0]), umf(rail_b[1])],
        "vdd_rail_y": [umf(rail_t[0]), umf(rail_t[1])],
        "rail_x": "0..W (full cell width, no overhang)",
        "nwell_gds_layer": list(NWELL),
        "nwell_y_low": umf(nwell_lo),
        "nwell_overhang_top": umf(nw_top),
        "nwell_overhang_side": umf(nw_side[0]) if nw_side[0] == nw_side[1] else
                               [umf(nw_side[0]), umf(nw_side[1])],
        "tap_policy": "built-in ties in every cell, no tap cell",
        "tie_activ_gds_layer": list(ACTIV),
        "tie_activ_vss": xbox(tie_b),
        "tie_activ_vdd": xbox(tie_t),
        "tie_activ_y": {"vss": [umf(tie_b[1]), umf(tie_b[3])],
                        "vdd": [umf(tie_t[1]), umf(tie_t[3])]},
        "tie_cont_size": umf(cont_sz[0][0]) if cont_sz else None,
        "tie_cont_y": {"vss": [[umf(a), umf(b)] for a, b in cont_b],
                       "vdd": [[umf(a), umf(b)] for a, b in cont_t]},
        "tie_cont_x_centres": f"{um(site_w // 2)} + {um(site_w)}*k, one per site",
        "psd_gds_layer": list(PSD),
        "psd_tie": xbox(psd_tie),
        "psd_pmos": [xbox(b) for b in psd_pmos],
        "nsd_gds_layer": list(NSD),
        "nsd": "drawn" if nsd_any else "none (n+ wherever Activ is outside pSD)",
        "gatpoly_y_range_in_kit": [umf(gmin), umf(gmax)],
        "m1_direction": m1["direction"].lower(),
        "m1_pitch": umf(m1["pitch"]),
        "m1_offset": umf(m1["offset"]),
        "m1_width": umf(m1["width"]),
        "m1_spacing": umf(m1["spacing"]),
        "m2_direction": m2["direction"].lower(),
        "m2_pitch": umf(m2["pitch"]),
        "m2_offset": umf(m2["offset"]),
        "m2_width": umf(m2["width"]),
        "pin_layer": "Metal1",
        "pin_gds_layer": list(METAL1_PIN),
        "pin_label_gds_layer": list(METAL1_TEXT),
        "pin_grid": {
            "description": "signal pin centre x on a Metal2 vertical track, "
                           "y on a Metal1 horizontal track clear of the rails; "
                           "the label sits at the pin centre",
            "x": f"{um(m2['offset'])} + {um(m2['pitch'])}*k, 1 <= k <= W/{um(m2['pitch'])} - 1",
            "x_offset": umf(m2["offset"]),
            "x_pitch": umf(m2["pitch"]),
            "y_offset": umf(m1["offset"]),
            "y_pitch": umf(m1["pitch"]),
            "y_tracks": [umf(y) for y in y_free],
        },
    }
    conv_text = json.dumps(conv, indent=2) + "\n"

    w("## Nalto adopts")
    w("")
    w("Value by value; the same values are in `nalto/layout/conventions.json` "
      "(key in brackets), which the layout generator imports.")
    w("")
    w(f"- Row height **{um(row_h)}** (`row_height`) on SITE CoreSite **{um(site_w)}** "
      f"wide (`site_width`); every cell width a whole number of sites.")
    w(f"- Supply rails on **Metal1** (`rail_layer`, drawn on 8/0 with a full-width pin "
      f"shape on 8/2 and labels VDD/VSS on 8/25), **{um(rail_w)}** wide (`rail_width`), "
      f"x 0..W: VSS at y {fmt_range(rail_b)} (`vss_rail_y`), VDD at y {fmt_range(rail_t)} "
      f"(`vdd_rail_y`), i.e. centred on the cell edges as in the kit.")
    w(f"- Built-in ties as measured, **no tap cell** (`tap_policy`): full-width Activ "
      f"{fmt_rel_box(tie_b)} under VSS (`tie_activ_vss`) inside pSD "
      f"{fmt_rel_box(psd_tie)} (`psd_tie`), and full-width Activ {fmt_rel_box(tie_t)} "
      f"under VDD (`tie_activ_vdd`) inside NWell, outside pSD; one Cont row "
      f"{'/'.join(fmt_range(r) for r in cont_b)} and {'/'.join(fmt_range(r) for r in cont_t)} "
      f"(`tie_cont_y`), {um(cont_sz[0][0])} square (`tie_cont_size`), at x = "
      f"{um(site_w // 2)} + {um(site_w)}*k (`tie_cont_x_centres`).")
    w(f"- pMOS pSD as in the kit: {'; '.join(fmt_rel_box(b) for b in psd_pmos)} "
      f"(`psd_pmos`); nSD: {'drawn' if nsd_any else 'none'} (`nsd`).")
    w(f"- NWell lower edge at y = **{um(nwell_lo)}** (`nwell_y_low`), overhang "
      f"**{um(nw_top)}** above H (`nwell_overhang_top`) and **{um(nw_side[0])}** beyond "
      f"each side (`nwell_overhang_side`), one rectangle per cell.")
    w(f"- Tracks from the tech LEF: Metal1 {m1['direction'].lower()} pitch {um(m1['pitch'])} "
      f"offset {um(m1['offset'])} (`m1_*`); Metal2 {m2['direction'].lower()} pitch "
      f"{um(m2['pitch'])} offset {um(m2['offset'])} (`m2_*`).")
    w(f"- Signal pins on Metal1 (8/2 shape, label on 8/25 at the pin centre), centres "
      f"on the Metal2 vertical track grid x = {um(m2['offset'])} + {um(m2['pitch'])}*k "
      f"(interior tracks, never the cell edge) and on the Metal1 horizontal tracks "
      f"y = {um(m1['offset'])} + {um(m1['pitch'])}*k clear of the rails: "
      f"{', '.join(um(y) for y in y_free)} (`pin_grid`).")
    w(f"- GatPoly kept within the kit's y envelope {rng(gmin, gmax)} "
      f"(`gatpoly_y_range_in_kit`, informative).")
    w("")
    w("### conventions.json keys")
    w("")
    key_doc = {
        "row_height": "row (cell) height H",
        "site_name / site_width": "placement site and its width",
        "cell_width_rule": "cell width rule",
        "rail_layer, rail_gds_layer, rail_pin_gds_layer, rail_label_gds_layer":
            "supply rail layer and GDS layer/datatype of drawing, pin and label",
        "rail_width": "rail width",
        "vss_rail_y / vdd_rail_y": "[y_low, y_high] of the VSS and VDD rails",
        "rail_x": "rail x extent",
        "nwell_gds_layer, nwell_y_low": "NWell layer, its lower edge y",
        "nwell_overhang_top / nwell_overhang_side": "NWell extension beyond H and beyond x = 0 and x = W",
        "tap_policy": "where the well/substrate ties are",
        "tie_activ_vss / tie_activ_vdd": "Activ tie boxes: x_low, x_high_minus_width (right edge - W), y_low, y_high",
        "tie_activ_y": "y extents of the two tie strips",
        "tie_cont_size, tie_cont_y, tie_cont_x_centres": "contacts in the ties",
        "psd_tie / psd_pmos": "pSD boxes over the substrate tie and over the pMOS half (same box format)",
        "nsd_gds_layer / nsd": "nSD: layer and whether it is drawn",
        "gatpoly_y_range_in_kit": "GatPoly y envelope over all kit cells (informative)",
        "m1_* / m2_*": "direction, pitch, offset, width (and Metal1 spacing) of the routing tracks",
        "pin_layer, pin_gds_layer, pin_label_gds_layer": "signal pin layer, shape and label layers",
        "pin_grid": "rule for signal pin centres: x_offset + x_pitch*k, y on y_tracks",
    }
    for k, v in key_doc.items():
        w(f"- `{k}`: {v}.")
    return "\n".join(out) + "\n", conv_text


# --------------------------------------------------------------------------
# CLI

def _diff(path: Path, new: str) -> str:
    old = path.read_text() if path.exists() else ""
    if old == new:
        return ""
    return "".join(difflib.unified_diff(old.splitlines(True), new.splitlines(True),
                                        f"{path} (committed)", f"{path} (regenerated)"))


def run(check: bool = False) -> int:
    report, conv = build(kit_files())
    targets = ((REPORT_PATH, report), (JSON_PATH, conv))
    if check:
        diffs = [d for d in (_diff(p, t) for p, t in targets) if d]
        if diffs:
            sys.stdout.write("".join(diffs))
            print("kit_conventions: stale; rerun `python -m nalto.layout.kit_conventions`",
                  file=sys.stderr)
            return 1
        print("kit_conventions: up to date")
        return 0
    for path, text in targets:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nalto.layout.kit_conventions",
                                 description=__doc__.split("\n\n")[0])
    ap.add_argument("--check", action="store_true",
                    help="regenerate in memory; exit 1 with a diff if the files are stale")
    args = ap.parse_args(argv)
    try:
        return run(check=args.check)
    except NaltoError as exc:
        print(f"kit_conventions: error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
