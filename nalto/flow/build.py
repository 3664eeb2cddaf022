"""Build cells: schematic (CDL/SPICE), layout (GDS), picture (PNG).

    python -m nalto.flow.build [CELL ...]      (default: every library cell)

The schematic is written from the gate equations and the style only; the
layout is generated from that schematic; nothing flows back. Each cell's
facts (width, sites, Metal2 use, placement) go to build/cells/<cell>.json."""
import argparse
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

from nalto.paths import BUILD, NaltoError

CELL_INFO_DIR = BUILD / "cells"

# Cells that pass every check today (python -m nalto.flow.check): kit DRC
# alone and abutted, kit LVS, extracted simulation at typ and slow. Issue 4
# grows this to all 45; the static and new-static TH23, TH34w2, TH44,
# TH24comp, THxor0, THand0 (and new-static TH33w2) find no route yet, and
# new-static TH33 routes but its pin B is walled in by in-cell Metal2, so
# OpenROAD finds no access to it (python -m nalto.flow.pinaccess).
LIBRARY_CELLS = [
    "nalto_th12_st_1", "nalto_th12_nst_1", "nalto_th12_sst_1",
    "nalto_th12b_st_1", "nalto_th12b_nst_1", "nalto_th12b_sst_1",
    "nalto_th13_st_1", "nalto_th13_nst_1", "nalto_th13_sst_1",
    "nalto_th22_st_1", "nalto_th22_nst_1", "nalto_th22_sst_1",
    "nalto_th22n_st_1", "nalto_th22n_nst_1", "nalto_th22n_sst_1",
    "nalto_th22d_st_1", "nalto_th22d_nst_1", "nalto_th22d_sst_1",
    "nalto_th23_sst_1",
    "nalto_th23w2_st_1", "nalto_th23w2_nst_1", "nalto_th23w2_sst_1",
    "nalto_th33_st_1", "nalto_th33_sst_1",
    "nalto_th33w2_st_1", "nalto_th33w2_sst_1",
    "nalto_th34w2_sst_1", "nalto_th44_sst_1",
    "nalto_th24comp_sst_1", "nalto_thxor0_sst_1", "nalto_thand0_sst_1",
]


def check_name(cell: str):
    from nalto.logic.gates import parse_cell
    parse_cell(cell)          # NaltoError on an unknown gate, style or drive


def build_cell(cell: str, png: bool = True) -> dict:
    """Write build/cdl, build/gds, build/png and build/cells for one cell."""
    from nalto.layout.cell import write_gds
    from nalto.layout.frame import conventions
    from nalto.schematic.netlist import write_atomic
    from nalto.schematic.styles import build_subckt, write_cdl

    check_name(cell)
    t0 = time.monotonic()
    write_cdl(cell)
    sub = build_subckt(cell)
    gds, drawn = write_gds(sub)
    info = {
        "cell": cell,
        "gds": str(gds),
        "width_um": drawn.width / 1000,
        "sites": drawn.sites,
        "area_um2": round(drawn.width / 1000 * conventions()["row_height"], 4),
        "transistors": len(sub.devices),
        "metal2_nets": drawn.metal2,
        "notes": drawn.notes,
        "placement_n": [_slot_name(s, i) for i, s in enumerate(drawn.placement.n)],
        "placement_p": [_slot_name(s, i) for i, s in enumerate(drawn.placement.p)],
        "seconds": round(time.monotonic() - t0, 1),
    }
    if png:
        from nalto.layout.render import render
        info["png"] = str(render(gds))
    write_atomic(CELL_INFO_DIR / f"{cell}.json", json.dumps(info, indent=1) + "\n")
    return info


def _slot_name(s, i):
    if s is None:
        return None
    return s if i % 2 == 0 else s.g


def cell_info(cell: str) -> dict:
    path = CELL_INFO_DIR / f"{cell}.json"
    if not path.is_file():
        raise NaltoError(f"{cell} is not built: run `make cell CELL={cell}`")
    return json.loads(path.read_text())


def build_many(cells, jobs=None, png=True) -> dict:
    """Build cells in parallel (every core by default); report progress;
    raise if any failed. Returns {cell: info}."""
    for c in cells:
        check_name(c)
    failures, done, infos = [], 0, {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(build_cell, c, png): c for c in cells}
        for fut in as_completed(futs):
            c = futs[fut]
            done += 1
            try:
                info = infos[c] = fut.result()
                print(f"[{done}/{len(cells)}] {c}: {info['sites']} sites, "
                      f"{info['transistors']} transistors, Metal2: "
                      f"{', '.join(info['metal2_nets']) or 'none'} ({info['seconds']} s)", flush=True)
            except NaltoError as exc:
                failures.append((c, str(exc)))
                print(f"[{done}/{len(cells)}] {c}: FAILED: {exc}", flush=True)
    if failures:
        raise NaltoError("; ".join(f"{c}: {e}" for c, e in failures))
    return infos


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nalto.flow.build", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="cell names (default: the library)")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--no-png", action="store_true")
    args = ap.parse_args(argv)
    try:
        build_many(args.cells or LIBRARY_CELLS, args.jobs, png=not args.no_png)
    except NaltoError as exc:
        print(f"BUILD ERROR: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
