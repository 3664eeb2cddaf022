"""reports/cells.md: every surveyed cell, its size, Metal2 use, kit DRC and
LVS verdicts, the XOR against kit cells, and its area beside the kit's
Boolean cells.

    python -m nalto.flow.cells [--run [--set all] [--jobs N]] [--survey FILE]

Reads build/survey.json (written by `python -m nalto.layout.survey`); with
--run it runs that survey first (build, kit DRC, kit LVS per cell, in
parallel), so one command regenerates the report from a fresh build. Cells
that fail to build or check are listed with the failure, never left out.
Full-size pictures stay in build/png/; a few representative cells get a
small committed thumbnail in reports/img/cells/. No timings in the text."""
import argparse
import json
import sys
from pathlib import Path

from nalto.paths import GDS_DIR, REPORTS, NaltoError
from nalto.runinfo import run_line

REPORT = REPORTS / "cells.md"
THUMB_DIR = REPORTS / "img" / "cells"
THUMB_PX = 320                 # small: thumbnails are committed
# One cell per kind of gate: OR-like, inverted, C-element in each style,
# three inputs, four inputs, weighted, reset.
REPRESENTATIVE = ("nalto_th12_st_1", "nalto_th12b_nst_1", "nalto_th22_st_1",
                  "nalto_th22_sst_1", "nalto_th33_sst_1", "nalto_th44_sst_1",
                  "nalto_th23w2_nst_1", "nalto_th22d_sst_1")
# larger pictures of two cells of the Metal1-only engine, in reports/img/
METAL1_PICTURES = ("nalto_th22_st_1", "nalto_th44_sst_1")
PICTURE_PX = 640
KIT_AREA_CELLS = ("sg13g2_or2_1", "sg13g2_or3_1", "sg13g2_or4_1", "sg13g2_and2_1",
                  "sg13g2_and3_1", "sg13g2_and4_1", "sg13g2_nor2_1", "sg13g2_nor3_1",
                  "sg13g2_nor4_1", "sg13g2_nand2_1", "sg13g2_nand3_1", "sg13g2_nand4_1",
                  "sg13g2_a21o_1", "sg13g2_inv_1")


def row_height() -> float:
    from nalto.layout.frame import conventions
    return conventions()["row_height"]


def site_width() -> float:
    from nalto.layout.frame import conventions
    return conventions()["site_width"]


def load_survey(path: Path) -> list:
    path = Path(path)
    if not path.is_file():
        raise NaltoError(f"{path} not found: run `python -m nalto.flow.cells --run` "
                         "(or `python -m nalto.layout.survey`) first")
    try:
        rows = json.loads(path.read_text())["cells"]
    except (ValueError, KeyError) as exc:
        raise NaltoError(f"{path} is not a survey result: {exc}") from exc
    if not rows:
        raise NaltoError(f"{path} lists no cells")
    return rows


def kit_equivalents(gate):
    """(kit cell with the gate's Boolean set function, its complement) or
    (None, None): OR for threshold 1, AND for threshold = sum of weights.
    The kit cell has no hysteresis (no C-element): it is the lower bound of
    what the same function costs without NCL's hold."""
    from nalto.logic.gates import SPECIAL
    if gate.base in SPECIAL or gate.n < 2:
        return None, None
    if gate.m == 1:
        pair = (f"sg13g2_or{gate.n}_1", f"sg13g2_nor{gate.n}_1")
    elif gate.m == sum(gate.weights):
        pair = (f"sg13g2_and{gate.n}_1", f"sg13g2_nand{gate.n}_1")
    else:
        return None, None
    return pair[::-1] if gate.inverted else pair


def set_function(gate) -> str:
    from nalto.logic.gates import SPECIAL
    if gate.base in SPECIAL:
        f = " + ".join(SPECIAL[gate.base])
    else:
        ins = gate.inputs
        if gate.m == 1:
            f = " + ".join(ins)
        elif gate.m == sum(gate.weights):
            f = "".join(ins)
        else:
            w = "".join(f"{x}:{wt} " for x, wt in zip(ins, gate.weights) if wt > 1)
            # weighted: "3 of 3" would hide that A counts twice
            f = f"weight >= {gate.m} ({w.strip()})" if w else f"{gate.m} of {gate.n}"
    return f"({f})'" if gate.inverted else f


def xor_results(rows, survey_mtime: float = None) -> dict:
    """{cell: XorResult or why not} for every cell the survey built. A GDS
    rebuilt after the survey is not XORed: it is not the cell of that row."""
    from nalto.verify.kitxor import compare_cell
    out = {}
    for r in rows:
        if r["sites"] is None:
            continue
        gds = GDS_DIR / f"{r['cell']}.gds"
        if survey_mtime is not None and gds.is_file() and gds.stat().st_mtime > survey_mtime:
            out[r["cell"]] = "not run: build/gds is newer than the survey (rerun with --run)"
            continue
        try:
            out[r["cell"]] = compare_cell(r["cell"])
        except NaltoError as exc:
            out[r["cell"]] = f"not run: {exc}"
    return out


def _area(sites):
    return sites * site_width() * row_height()


def _clean(r) -> bool:
    return r["drc"] == 0 and r["lvs"] == "PASS"


def _drc_text(r) -> str:
    if r["drc"] is None:
        return "not run"
    if r["drc"] == 0:
        return "0"
    return f"{r['drc']} (" + ", ".join(f"{k}: {v}" for k, v in sorted(r["drc_rules"].items())) + ")"


def _xor_text(x) -> str:
    if x is None:
        return "not built"
    if isinstance(x, str):
        return x
    if x.equal:
        return "**EQUAL** to " + ", ".join(x.equal)
    if not x.kit_same_width:
        return "distinct (no kit cell of this width)"
    return f"distinct from {len(x.kit_same_width)}; min XOR {x.min_xor_um2:.2f} um2 ({x.nearest.removeprefix('sg13g2_')})"


def render(rows, xors, thumbs) -> str:
    from nalto.flow.build import LIBRARY_CELLS
    from nalto.logic.gates import parse_cell
    from nalto.verify.kitxor import kit_widths
    kw = kit_widths()
    h = row_height()
    ok = [r for r in rows if _clean(r)]
    equal = [c for c, x in xors.items() if not isinstance(x, str) and x.equal]
    stale = [c for c, x in xors.items() if isinstance(x, str) and "newer than the survey" in x]
    lines = [
        "# Nalto cells: size, Metal2, kit DRC and LVS, kit XOR, area beside the kit",
        "",
        "Generated by `python -m nalto.flow.cells --run --set all` (survey: "
        "`python -m nalto.layout.survey`, which builds each cell and runs the kit KLayout DRC "
        "`--no_density` and the kit LVS against `build/cdl/<cell>.cdl`; XOR: "
        "`python -m nalto.verify.kitxor`). Every surveyed cell is listed, failures included.",
        run_line("python -m nalto.flow.cells --run --set all"),
        f"Row height {h} um, site {site_width()} um; area = sites x site x row height. "
        "`lib` marks the cells in the library views today (`LIBRARY_CELLS`, which also pass "
        "the abutment DRC and the extracted simulation).",
        "",
        f"**{len(ok)}/{len(rows)} cells DRC clean and LVS PASS; "
        f"{len(equal)} cells equal to a kit cell"
        + (f"; {len(stale)} cells rebuilt since the survey, XOR not run" if stale else "") + ".**",
        "",
    ]
    from nalto.flow.build import NOT_ROUTED
    from nalto.layout.survey import cell_sets
    unsurveyed = [c for c in cell_sets()["all"] + NOT_ROUTED if c not in {r["cell"] for r in rows}]
    if unsurveyed:
        lines += [
            "Not laid out (" + str(len(unsurveyed)) + " cells, `NOT_ROUTED` in "
            "`nalto/flow/build.py`): " + ", ".join(f"`{c}`" for c in unsurveyed)
            + ". The placement search (`python -m nalto.flow.build --search CELL`: paddings "
            "up to 8 empty slots, both contact styles, up to an hour per cell) found no "
            "placement that routes with every pin reachable by a block router.",
            "",
        ]
    lines += [
        "## Cells",
        "",
        "Kit XOR: flattened Activ, GatPoly and Metal1 of the cell XORed with every kit cell "
        "of the same width, as drawn and mirrored; EQUAL (an empty XOR) would mean a kit cell "
        "under a Nalto name. `min XOR` is the smallest differing area and the kit cell giving it.",
        "",
        "`engine`: `metal1` is the Metal1-only engine (`nalto/layout/template.py`, "
        "`nalto/layout/exact.py`: poly and Metal1 only, routed exactly with CP-SAT), `channel` the "
        "channel router (`nalto/layout/route.py`). `was` gives a moved cell's sites on the channel "
        "router at commit 0a548ab (`CHANNEL_SITES` in `nalto/flow/build.py`). `Metal2 shapes` counts "
        "the Metal2 (drawing and pin) and Via1 shapes of the cell's GDS.",
        "",
        "| cell | lib | engine | sites | was | width um | area um2 | transistors | Metal2 shapes | Metal2 nets | DRC | LVS | kit XOR | failure |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    from nalto.flow.build import CHANNEL_SITES
    for r in rows:
        c = r["cell"]
        lib = "lib" if c in LIBRARY_CELLS else ""
        was = CHANNEL_SITES.get(c, "") if r.get("engine") == "metal1" else ""
        if r["sites"] is None:
            size = f"- | {was} | - | -"
        else:
            size = f"{r['sites']} | {was} | {r['sites'] * site_width():.2f} | {_area(r['sites']):.2f}"
        shapes = r.get("metal2_shapes")
        m2s = "-" if shapes is None else (", ".join(f"{v} {k}" for k, v in sorted(shapes.items())) or "0")
        m2 = "-" if r["metal2_nets"] is None else (", ".join(r["metal2_nets"]) or "none")
        tr = "-" if r["transistors"] is None else r["transistors"]
        fail = (r["error"] or "").replace("|", "/").replace("\n", " ")[:200]
        if not fail and not _clean(r):
            fail = "DRC violations" if r["drc"] else "LVS mismatch"
        lines.append(f"| {c} | {lib} | {r.get('engine') or '-'} | {size} | {tr} | {m2s} | {m2} | {_drc_text(r)} | "
                     f"{r['lvs'] or 'not run'} | {_xor_text(xors.get(c))} | {fail} |")

    # Area beside the kit, one row per gate, the styles side by side.
    by_gate, styles = {}, []
    for r in rows:
        cn = parse_cell(r["cell"])
        if cn.variant:
            continue            # test-only variants are not library candidates
        by_gate.setdefault(cn.gate.name, (cn.gate, {}))[1][cn.style] = r
        if cn.style not in styles:
            styles.append(cn.style)
    lines += [
        "", "## Area beside the kit", "",
        "The kit cell with the same Boolean set function (OR for threshold 1, AND for "
        "threshold = all inputs; NOR/NAND for an inverted output) and its complement, which is the "
        "kit's bare CMOS core. Kit cells have no hysteresis: an NCL gate also holds its output "
        "until all inputs return to NULL, which the kit cell cannot. `xN` is the Nalto area over "
        "the equivalent kit cell's area; `dyn` is a speed reference only, never in the library; `*` marks a cell not DRC clean and LVS PASS today. "
        "Widths of kit cells from their placement boundary (the LEF SIZE).",
        "",
        "| gate | set function | kit equivalent | its complement | " + " | ".join(styles) + " |",
        "|---|---|---|---|" + "---|" * len(styles),
    ]
    for gname, (gate, per_style) in by_gate.items():
        eq, comp = kit_equivalents(gate)
        eq_area = kw[eq] * h if eq in kw else None
        kit_txt = lambda k: f"{k.removeprefix('sg13g2_')} {kw[k] * h:.2f}" if k in kw else "none"
        cells = []
        for s in styles:
            r = per_style.get(s)
            if r is None:
                cells.append("-")
            elif r["sites"] is None:
                cells.append("build failed")
            else:
                a = _area(r["sites"])
                t = f"{a:.2f}" + (f" (x{a / eq_area:.1f})" if eq_area else "")
                cells.append(t + ("" if _clean(r) else " *"))
        lines.append(f"| {gname} | {set_function(gate)} | {kit_txt(eq) if eq else 'none'} | "
                     f"{kit_txt(comp) if comp else 'none'} | " + " | ".join(cells) + " |")
    lines += ["", "Kit cells for reference (width um, area um2):", "",
              "| kit cell | width um | area um2 |", "|---|---|---|"]
    for k in KIT_AREA_CELLS:
        if k in kw:
            lines.append(f"| {k} | {kw[k]:.2f} | {kw[k] * h:.2f} |")

    lines += ["", "## Pictures", "",
              "Every built cell: `build/png/<cell>.png` (KLayout, kit layer colours). Representative cells:", ""]
    for c in REPRESENTATIVE:
        lines.append(f"![{c}](img/cells/{c}.png)" if c in thumbs else
                     f"- {c}: no thumbnail (not built, not in the survey, or rebuilt since)")
    lines += ["", "Two cells of the Metal1-only engine, larger (Activ green, GatPoly red, Metal1 "
              "blue; no Metal2 or Via1):", ""]
    for c in METAL1_PICTURES:
        lines.append(f"![{c}](img/metal1_{c}.png)" if c in thumbs else
                     f"- {c}: no picture (not built, not in the survey, or rebuilt since)")
    return "\n".join(lines) + "\n"


def write_thumbs(rows, xors) -> list:
    """Small committed pictures of the representative cells that built (and
    were not rebuilt since the survey)."""
    from nalto.layout.render import render as render_png
    built = {r["cell"] for r in rows if r["sites"] is not None
             and not isinstance(xors.get(r["cell"]), str)}
    done = []
    for c in REPRESENTATIVE:
        gds = GDS_DIR / f"{c}.gds"
        if c in built and gds.is_file():
            render_png(gds, THUMB_DIR / f"{c}.png", width_px=THUMB_PX)
            if c in METAL1_PICTURES:
                render_png(gds, THUMB_DIR.parent / f"metal1_{c}.png", width_px=PICTURE_PX)
            done.append(c)
    for old in THUMB_DIR.glob("*.png"):      # no picture of a layout the report does not describe
        if old.stem not in done:
            old.unlink()
    return done


def write(survey: Path, out: Path = REPORT, thumbs: bool = True) -> Path:
    from nalto.schematic.netlist import write_atomic
    rows = load_survey(survey)
    xors = xor_results(rows, Path(survey).stat().st_mtime)
    done = write_thumbs(rows, xors) if thumbs else [c for c in REPRESENTATIVE
                                              if (THUMB_DIR / f"{c}.png").is_file()]
    return write_atomic(Path(out), render(rows, xors, done))


def main(argv=None) -> int:
    from nalto.layout.survey import SURVEY_JSON
    ap = argparse.ArgumentParser(prog="python -m nalto.flow.cells", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--run", action="store_true", help="run the survey first")
    ap.add_argument("--set", default="all", choices=("lib", "dyn", "weak", "all"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--survey", default=str(SURVEY_JSON))
    ap.add_argument("--out", default=str(REPORT))
    ap.add_argument("--no-thumbs", action="store_true")
    args = ap.parse_args(argv)
    try:
        if args.run:
            from nalto.layout.survey import main as survey_main
            # its exit status says whether every cell is clean; the report says which are not
            survey_main(["--set", args.set, "--jobs", str(args.jobs), "--out", args.survey])
        out = write(Path(args.survey), Path(args.out), thumbs=not args.no_thumbs)
    except NaltoError as exc:
        print(f"CELLS REPORT ERROR: {exc}", file=sys.stderr)
        return 2
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
