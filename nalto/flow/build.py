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

from nalto.paths import BUILD, NaltoError, cpus

CELL_INFO_DIR = BUILD / "cells"

# The library: every release gate in st, nst and sst (nalto.logic.gates)
# except the cells no placement search has routed yet. Each library cell
# passes every check (python -m nalto.flow.check): kit DRC alone and abutted,
# kit LVS, extracted simulation at typ and slow; OpenROAD reaches every pin.
# Searched with `python -m nalto.flow.build --search CELL` on 2026-12-16, on
# the sources committed as bda3f09 (layout.cell.WIDE_SEARCH: paddings up to
# 8 slots, both contact styles, a count of placements per padding): the cells below find no placement that routes on the four
# Metal1 tracks, the two lanes over the rows and the Metal2 levels while
# every pin keeps a via with a vertical Metal2 escape for a block router
# (nalto.layout.access) and the cell's Metal2 keeps clear of the power grid's
# via stacks on the rails.
NOT_ROUTED = ["nalto_th34w2_nst_1", "nalto_th44_nst_1", "nalto_th24comp_nst_1", "nalto_thand0_nst_1",
              "nalto_thxor0_nst_1", "nalto_thand0_st_1", "nalto_th23_nst_1", "nalto_th34w2_st_1",
              "nalto_thxor0_st_1", "nalto_th23_st_1", "nalto_th22d_nst_1"]


# The cells drawn by the Metal1-only engine (layout/template.py, exact.py):
# poly and Metal1 only, pins on the net's own Metal1. A cell moves here when
# it passes every check; the others stay on the channel router until then.
METAL1_CELLS = [f"nalto_{g}_{s}_1" for g in ("th12", "th12b", "th13") for s in ("st", "nst", "sst")] + [
    "nalto_th22_st_1", "nalto_th22_sst_1", "nalto_th33_st_1", "nalto_th33_sst_1", "nalto_th44_sst_1"]


# Their width on the channel router before they moved (sites, from
# reports/cells.md at commit 0a548ab, each row read against it): the new
# engine may make a cell at most WIDER_SITES wider (tests/test_metal1.py).
CHANNEL_SITES = {"nalto_th12_st_1": 6, "nalto_th12_nst_1": 6, "nalto_th12_sst_1": 6,
                 "nalto_th12b_st_1": 4, "nalto_th12b_nst_1": 4, "nalto_th12b_sst_1": 4,
                 "nalto_th13_st_1": 6, "nalto_th13_nst_1": 6, "nalto_th13_sst_1": 6,
                 "nalto_th22_st_1": 9, "nalto_th22_sst_1": 8, "nalto_th33_st_1": 11,
                 "nalto_th33_sst_1": 9, "nalto_th44_sst_1": 10}


WIDER_SITES = 1        # the most sites a moved cell may grow


def width_kept(cell: str, sites: int) -> bool:
    """A moved cell is at most WIDER_SITES wider than on the channel router."""
    return sites <= CHANNEL_SITES[cell] + WIDER_SITES


def engine_of(cell: str) -> str:
    return "metal1" if cell in METAL1_CELLS else "channel"


def _library():
    from nalto.logic.gates import library_cells
    return [c for c in library_cells() if c not in NOT_ROUTED]


LIBRARY_CELLS = _library()


def check_name(cell: str):
    from nalto.logic.gates import parse_cell
    parse_cell(cell)          # NaltoError on an unknown gate, style or drive


def build_cell(cell: str, png: bool = True, search: bool = False) -> dict:
    """Write build/cdl, build/gds, build/png and build/cells for one cell.
    The layout routes the cell's placement hint (nalto/layout/placements.json)
    unless `search` is set or the hint is missing or stale."""
    from nalto.layout.cell import SEARCH, WIDE_SEARCH, write_gds
    from nalto.layout.frame import conventions
    from nalto.layout.place import load_hints, to_hint
    from nalto.results import gds_digest
    from nalto.schematic.netlist import write_atomic
    from nalto.schematic.styles import build_subckt, write_cdl

    check_name(cell)
    t0 = time.monotonic()
    write_cdl(cell)
    sub = build_subckt(cell)
    engine = engine_of(cell)
    hint = None if search else load_hints().get(cell)
    if hint is not None and hint.get("engine", "channel") != engine:
        hint = None                   # a placement the other engine chose
    notes = []

    def note(text):           # at once: a search reports each placement as it is tried
        notes.append(text)
        print(f"WARNING {text}", file=sys.stderr, flush=True)
    gds, drawn = write_gds(sub, hint=hint, log=note,
                           budget=WIDE_SEARCH if search else SEARCH, engine=engine)
    info = {
        "cell": cell,
        "engine": engine,
        "gds": str(gds),
        "gds_sha": gds_digest(cell),
        "width_um": drawn.width / 1000,
        "sites": drawn.sites,
        "area_um2": round(drawn.width / 1000 * conventions()["row_height"], 4),
        "transistors": len(sub.devices),
        "metal2_nets": drawn.metal2,
        "notes": drawn.notes,
        "placement_n": [_slot_name(s, i) for i, s in enumerate(drawn.placement.n)],
        "placement_p": [_slot_name(s, i) for i, s in enumerate(drawn.placement.p)],
        "placement": "searched" if hint is None or notes else "hint",
        "hint": {**to_hint(drawn.placement),
                 **({"engine": "metal1"} if engine == "metal1" else {"lanes": drawn.lanes})},
        "route": drawn.route,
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


def build_many(cells, jobs=None, png=True, search=False) -> dict:
    """Build cells in parallel (every core by default); report progress;
    raise if any failed. Returns {cell: info}. With `search`, every cell's
    placement is searched afresh and recorded as its hint."""
    from nalto.layout.place import save_hints
    for c in cells:
        check_name(c)
    failures, done, infos = [], 0, {}
    with ProcessPoolExecutor(max_workers=jobs or cpus()) as pool:
        futs = {pool.submit(build_cell, c, png, search): c for c in cells}
        for fut in as_completed(futs):
            c = futs[fut]
            done += 1
            try:
                info = infos[c] = fut.result()
                print(f"[{done}/{len(cells)}] {c}: {info['sites']} sites, "
                      f"{info['transistors']} transistors, Metal2: "
                      f"{', '.join(info['metal2_nets']) or 'none'}, placement "
                      f"{info['placement']} ({info['seconds']} s)", flush=True)
                if search:
                    save_hints({c: info["hint"]})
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
    ap.add_argument("--search", action="store_true",
                    help="search each cell's placement afresh and record it in "
                         "nalto/layout/placements.json: on the channel router paddings up to 8 "
                         "slots (up to an hour for a large cell); on the Metal1 engine up to "
                         "36 candidates, narrowest first, each routed or proven not to")
    args = ap.parse_args(argv)
    try:
        build_many(args.cells or LIBRARY_CELLS, args.jobs, png=not args.no_png, search=args.search)
    except NaltoError as exc:
        print(f"BUILD ERROR: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
