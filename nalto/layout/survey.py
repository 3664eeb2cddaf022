"""Layout survey: build cells, run the kit DRC and LVS on each, tabulate.

    python -m nalto.layout.survey [CELL ...] [--jobs N] [--set lib|dyn|weak|all]

Each cell is built (schematic CDL, GDS, PNG), then checked with the kit's
KLayout DRC (--no_density) and LVS against build/cdl/<cell>.cdl, one cell per
worker. Prints a table (cell, sites, transistors, Metal2 nets, DRC count,
LVS verdict, seconds) and writes build/survey.json. A build or check that
fails is reported in the table, never hidden."""
import argparse
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

from nalto.paths import BUILD, CDL_DIR, RUN_DIR, NaltoError

SURVEY_JSON = BUILD / "survey.json"


def cell_sets():
    from nalto.logic.gates import library_cells
    from nalto.schematic.styles import weakkeeper_cells
    from nalto.flow.build import NOT_ROUTED
    lib = [c for c in library_cells() if c not in NOT_ROUTED]   # the search has routed no placement
    dyn = library_cells(("dyn",))
    weak = weakkeeper_cells()
    return {"lib": lib, "dyn": dyn, "weak": weak, "all": lib + dyn + weak}


def survey_cell(cell: str, png: bool = True) -> dict:
    """Build one cell and check it; every failure becomes a field of the row."""
    from nalto.flow.build import build_cell
    from nalto.verify.drc import run_drc
    from nalto.verify.lvs import run_lvs
    row = {"cell": cell, "sites": None, "transistors": None, "metal2_nets": None,
           "drc": None, "drc_rules": {}, "lvs": None, "build_s": None, "seconds": None,
           "error": None}
    t0 = time.monotonic()
    try:
        info = build_cell(cell, png=png)
    except (NaltoError, Exception) as exc:     # report, do not hide
        row["error"] = f"build: {type(exc).__name__}: {exc}"
        row["seconds"] = round(time.monotonic() - t0, 1)
        return row
    from nalto.layout.cell import metal2_shapes
    gds = info["gds"]
    row.update(sites=info["sites"], transistors=info["transistors"],
               metal2_nets=info["metal2_nets"], build_s=round(time.monotonic() - t0, 1),
               engine=info.get("engine", "channel"), metal2_shapes=metal2_shapes(gds, cell))
    try:
        d = run_drc(gds, cell, RUN_DIR / "survey" / "drc" / cell)
        row["drc"], row["drc_rules"] = d.total, d.per_rule
    except NaltoError as exc:
        row["error"] = f"drc: {exc}"
    try:
        lv = run_lvs(gds, CDL_DIR / f"{cell}.cdl", cell, RUN_DIR / "survey" / "lvs" / cell)
        row["lvs"] = "PASS" if lv.passed else "FAIL"
    except NaltoError as exc:
        row["error"] = (row["error"] + "; " if row["error"] else "") + f"lvs: {exc}"
    row["seconds"] = round(time.monotonic() - t0, 1)
    return row


def table(rows) -> str:
    head = f"{'cell':34} {'sites':>5} {'trans':>5} {'DRC':>4} {'LVS':>5} {'build':>6} {'total':>6}  Metal2 / error"
    out = [head, "-" * len(head)]
    for r in rows:
        m2 = ", ".join(r["metal2_nets"] or []) or ("none" if r["metal2_nets"] is not None else "")
        extra = m2
        if r["drc"]:
            extra += "  [" + " ".join(f"{k}:{v}" for k, v in sorted(r["drc_rules"].items())) + "]"
        if r["error"]:
            extra += ("  " if extra else "") + r["error"][:160]
        fmt = lambda v: "-" if v is None else str(v)
        out.append(f"{r['cell']:34} {fmt(r['sites']):>5} {fmt(r['transistors']):>5} "
                   f"{fmt(r['drc']):>4} {fmt(r['lvs']):>5} {fmt(r['build_s']):>6} "
                   f"{fmt(r['seconds']):>6}  {extra}")
    ok = sum(1 for r in rows if r["drc"] == 0 and r["lvs"] == "PASS")
    out.append(f"{ok}/{len(rows)} cells DRC clean and LVS PASS")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nalto.layout.survey", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--set", default="lib", choices=("lib", "dyn", "weak", "all"),
                    help="cells to survey when none are named (default: the 45 library cells)")
    ap.add_argument("--no-png", action="store_true")
    ap.add_argument("--out", default=str(SURVEY_JSON))
    args = ap.parse_args(argv)
    cells = args.cells or cell_sets()[args.set]
    t0 = time.monotonic()
    rows = {}
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futs = {pool.submit(survey_cell, c, not args.no_png): c for c in cells}
        for fut in as_completed(futs):
            c = futs[fut]
            try:
                rows[c] = fut.result()
            except Exception as exc:       # a crashed worker is a row too
                rows[c] = {"cell": c, "sites": None, "transistors": None, "metal2_nets": None,
                           "drc": None, "drc_rules": {}, "lvs": None, "build_s": None,
                           "seconds": None, "error": f"worker: {exc}"}
            r = rows[c]
            print(f"[{len(rows)}/{len(cells)}] {c}: DRC {r['drc']} LVS {r['lvs']} "
                  f"{r['seconds']} s{'  ' + r['error'][:200] if r['error'] else ''}", flush=True)
    ordered = [rows[c] for c in cells]
    wall = round(time.monotonic() - t0, 1)
    print(table(ordered))
    print(f"wall time {wall} s with {args.jobs} jobs")
    from pathlib import Path
    from nalto.schematic.netlist import write_atomic
    write_atomic(Path(args.out), json.dumps({"wall_s": wall, "jobs": args.jobs,
                                             "cells": ordered}, indent=1) + "\n")
    return 0 if all(r["drc"] == 0 and r["lvs"] == "PASS" for r in ordered) else 1


if __name__ == "__main__":
    sys.exit(main())
