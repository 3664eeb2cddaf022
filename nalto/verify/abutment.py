"""Abutment array: our cells placed as a router would place them, among kit
cells, so that DRC sees every neighbour an edge can meet.

Two rows share the VDD rail; the second row is mirrored about that rail (as
in a placed design). Each row reads, left to right:

    inv_1 | for each cell: CELL, CELL mirrored in X (LEF FN), CELL again
    (abutting itself), then kit neighbours nand2_1 or2_1 fill_1 fill_2
    decap_4 ... | inv_1

The second row is the same sequence reversed, so every cell also meets the
kit cells on its other side. Cell widths come from the prBoundary (189/4).

Usage:
    python -m nalto.verify.abutment <cell-or-gds> [<cell-or-gds> ...] [--out=GDS] [--top=NAME] [--drc]

A cell name reads build/gds/<cell>.gds. Default output build/gds/abut_<first>.gds
(or abut_array.gds for several cells). --drc also runs the kit DRC on it.
"""
import os
import sys
from pathlib import Path

from nalto.paths import GDS_DIR, BUILD, NaltoError
from nalto.verify.kitcells import kit_gds_path

PR_BOUNDARY = (189, 4)
ROW_HEIGHT_NM = 3780
KIT_LEFT = "sg13g2_inv_1"
KIT_NEIGHBOURS = ["sg13g2_nand2_1", "sg13g2_or2_1", "sg13g2_fill_1", "sg13g2_fill_2",
                  "sg13g2_decap_4"]


def _boundary(layout, cell):
    li = layout.find_layer(*PR_BOUNDARY)
    box = cell.bbox_per_layer(li) if li is not None else None
    if box is None or box.empty():
        raise NaltoError(f"cell {cell.name} has no prBoundary ({PR_BOUNDARY[0]}/{PR_BOUNDARY[1]}):"
                         " its width cannot be read")
    if box.height() != ROW_HEIGHT_NM:
        raise NaltoError(f"cell {cell.name}: prBoundary height {box.height()} nm, "
                         f"expected the row height {ROW_HEIGHT_NM} nm")
    return box


def _copy_cell(target, source_layout, name, new_name=None):
    import klayout.db as db
    src = source_layout.cell(name)
    if src is None:
        raise NaltoError(f"cell {name} not found")
    dst = target.create_cell(new_name or name)
    dst.copy_tree(src)
    return dst


def build_abutment_array(cell_gds, cell_name: str = None, out_gds=None, top: str = None,
                         kit_neighbours=None):
    """Write the abutment array into `out_gds` (under build/) and return
    (out path, top cell name).

    Either one cell: build_abutment_array(gds, name, out_gds), or several:
    build_abutment_array([(gds, name), ...], out_gds=...) (a bare path in the
    list means top cell = file stem)."""
    import klayout.db as db

    if cell_name is not None:
        cells = [(Path(cell_gds), cell_name)]
    else:
        items = [cell_gds] if isinstance(cell_gds, (str, Path)) else list(cell_gds)
        cells = [(Path(c), Path(c).stem) if isinstance(c, (str, Path)) else (Path(c[0]), c[1])
                 for c in items]
    if not cells:
        raise NaltoError("no cell given for the abutment array")
    top = top or (f"abut_{cells[0][1]}" if len(cells) == 1 else "abut_array")
    out_gds = Path(out_gds) if out_gds else GDS_DIR / f"{top}.gds"
    build = BUILD.resolve()
    if build not in out_gds.resolve().parents:
        raise NaltoError(f"abutment arrays are derived files: write them under {build}, "
                         f"not {out_gds}")
    neighbours = KIT_NEIGHBOURS if kit_neighbours is None else list(kit_neighbours)

    kit = db.Layout()
    kit.read(str(kit_gds_path()))
    out = db.Layout()
    out.dbu = kit.dbu
    placed = {}   # name in output -> cell
    for name in [KIT_LEFT] + neighbours:
        placed[name] = _copy_cell(out, kit, name)
    dut_names = []
    for gds, name in cells:
        if not gds.is_file():
            raise NaltoError(f"GDS not found: {gds}")
        src = db.Layout()
        src.read(str(gds))
        if abs(src.dbu - out.dbu) > 1e-12:
            raise NaltoError(f"{gds}: dbu {src.dbu} differs from the kit's {out.dbu}")
        new = name if out.cell(name) is None else f"{name}__dut"
        placed[new] = _copy_cell(out, src, name, new)
        dut_names.append(new)

    # one row: (cell name, mirrored in X?) left to right
    row = [(KIT_LEFT, False)]
    for name in dut_names:
        row += [(name, False), (name, True), (name, False)] + [(n, False) for n in neighbours]
    row.append((KIT_LEFT, False))

    top_cell = out.create_cell(top)
    for r, seq in enumerate((row, list(reversed(row)))):
        x = 0
        for name, flip in seq:
            cell = placed[name]
            box = _boundary(out, cell)
            # move the prBoundary's lower-left corner to the origin first
            t = db.Trans(-box.left, -box.bottom)
            if flip:   # mirror in X (x -> -x), keeping the footprint in place
                t = db.Trans(db.Trans.M90, box.width(), 0) * t
            if r == 1:  # second row: mirrored about the shared VDD rail
                t = db.Trans(db.Trans.M0, 0, 2 * ROW_HEIGHT_NM) * t
            top_cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0) * t))
            x += box.width()

    out_gds.parent.mkdir(parents=True, exist_ok=True)
    opts = db.SaveLayoutOptions()
    opts.add_cell(top_cell.cell_index())
    tmp = out_gds.with_name(f"{out_gds.name}.{os.getpid()}.tmp.gds")
    out.write(str(tmp), opts)
    tmp.replace(out_gds)
    return out_gds, top


def _parse_target(arg: str):
    p = Path(arg)
    if p.suffix.lower() == ".gds" or p.is_file():
        return p, p.stem
    return GDS_DIR / f"{arg}.gds", arg


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m nalto.verify.abutment", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("targets", nargs="+", help="cell names or GDS paths (top cell = file stem)")
    ap.add_argument("--out")
    ap.add_argument("--top")
    ap.add_argument("--drc", action="store_true", help="run the kit DRC on the array")
    args = ap.parse_args(argv)
    try:
        out, top = build_abutment_array([_parse_target(t) for t in args.targets], out_gds=args.out,
                                        top=args.top)
        print(f"abutment array {top}: {out}")
        if args.drc:
            from nalto.verify.drc import run_drc
            res = run_drc(out, top)
            print(res.summary())
            return 0 if res.passed else 1
    except NaltoError as exc:
        print(f"ABUTMENT ERROR: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
