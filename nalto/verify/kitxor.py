"""No kit cell equal: XOR each Nalto cell against every kit cell of its width.

    python -m nalto.verify.kitxor [CELL ...] [--gds FILE ...]

For each Nalto cell (build/gds/<cell>.gds, or any --gds file) and each kit
cell in sg13g2_stdcell.gds whose placement boundary (189/4) has the same width,
the flattened, merged Activ, GatPoly and Metal1 are XORed, with the kit cell
as drawn and mirrored about its vertical centre line (a flipped copy is still
a copy). Both cells are aligned at their boundary's lower-left corner. A kit
cell whose XOR is empty on all three layers is EQUAL: the Nalto cell is a kit
cell under another name, and the check fails.

Prints one line per cell (width, kit cells of that width, smallest XOR area)
and exits 1 if any cell is equal to a kit cell, 2 on errors (cell not built,
no boundary). That the check can fail is shown by tests/test_kitxor.py on a
planted copy of a kit cell (tests/patches/kit_copy.py)."""
import argparse
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from nalto.paths import BUILD, GDS_DIR, NaltoError

XOR_DIR = BUILD / "kitxor"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
BOUNDARY = (189, 4)           # prBoundary: the cell's placement box, as in the LEF


@dataclass
class XorResult:
    cell: str
    gds: Path
    width_um: float
    kit_same_width: list                     # kit cell names compared
    equal: list = field(default_factory=list)  # kit cells with an empty XOR
    min_xor_um2: float = None                # smallest XOR area over kit cells and flips
    nearest: str = None                      # the kit cell giving it

    @property
    def verdict(self) -> str:
        if self.equal:
            return "EQUAL to " + ", ".join(self.equal)
        if not self.kit_same_width:
            return "distinct (no kit cell of this width)"
        return f"distinct from {len(self.kit_same_width)} kit cells"


def _read(gds: Path):
    import klayout.db as db
    gds = Path(gds)
    if not gds.is_file():
        raise NaltoError(f"{gds} not found")
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def _shapes(ly, cell):
    """(boundary box, {layer: merged flat Region}) with the boundary's
    lower-left corner moved to the origin."""
    import klayout.db as db
    bi = ly.find_layer(*BOUNDARY)
    box = cell.bbox_per_layer(bi) if bi is not None else db.Box()
    if box.empty():
        raise NaltoError(f"cell {cell.name} has no placement boundary on layer "
                         f"{BOUNDARY[0]}/{BOUNDARY[1]}")
    move = db.Trans(-box.left, -box.bottom)
    regs = {}
    for name, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        reg = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        regs[name] = reg.transformed(move).merged()
    return box.moved(-box.left, -box.bottom), regs


@lru_cache(maxsize=1)
def kit_library():
    """{kit cell: (boundary box, regions)}, read once per process."""
    from nalto.verify.kitcells import kit_gds_path
    ly = _read(kit_gds_path())
    lib = {}
    for cell in ly.each_cell():
        try:
            lib[cell.name] = _shapes(ly, cell)
        except NaltoError:
            continue            # helper cells without a boundary are not placeable
    if not lib:
        raise NaltoError("no kit cell with a placement boundary in the kit GDS")
    return lib


def kit_widths() -> dict:
    """{kit cell: width in um} from the placement boundary."""
    return {n: box.width() / 1000 for n, (box, _) in kit_library().items()}


def _mirrored(regs, width_dbu):
    import klayout.db as db
    flip = db.Trans(db.Trans.M90, width_dbu, 0)     # x -> W - x
    return {k: r.transformed(flip) for k, r in regs.items()}


def compare_gds(gds: Path, cell: str = None) -> XorResult:
    """XOR one Nalto cell against every kit cell of the same width."""
    ly = _read(gds)
    if cell is None:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise NaltoError(f"{gds}: expected one top cell, found {len(tops)}")
        top = tops[0]
    else:
        top = ly.cell(cell)
        if top is None:
            raise NaltoError(f"{gds} has no cell {cell}")
    box, regs = _shapes(ly, top)
    same = sorted(n for n, (kb, _) in kit_library().items()
                  if kb.width() == box.width() and kb.height() == box.height())
    res = XorResult(top.name, Path(gds), box.width() / 1000, same)
    for name in same:
        kregs = kit_library()[name][1]
        for variant in (kregs, _mirrored(kregs, box.width())):
            xor_area = sum((regs[k] ^ variant[k]).area() for k in LAYERS) / 1e6
            if res.min_xor_um2 is None or xor_area < res.min_xor_um2:
                res.min_xor_um2, res.nearest = xor_area, name
            if xor_area == 0 and name not in res.equal:
                res.equal.append(name)
    return res


def compare_cell(cell: str) -> XorResult:
    from nalto.flow.build import check_name
    check_name(cell)            # a misspelt name is not "not built"
    gds = GDS_DIR / f"{cell}.gds"
    if not gds.is_file():
        raise NaltoError(f"{cell} is not built ({gds} missing): run `make cell CELL={cell}`")
    return compare_gds(gds, cell)


def record_results(results):
    """One nalto.results record per library cell (for nalto.unmet): passed
    when no kit cell of its width is equal to it, bound to the GDS compared."""
    from nalto.results import record
    for r in results:
        if Path(r.gds).resolve() == (GDS_DIR / f"{r.cell}.gds").resolve():
            record("kitxor", r.cell, not r.equal, r.verdict, cells=[r.cell],
                   kit_compared=len(r.kit_same_width), min_xor_um2=r.min_xor_um2)


def line(r: XorResult) -> str:
    near = "-" if r.nearest is None else f"{r.min_xor_um2:.3f} um2 vs {r.nearest}"
    return f"{r.cell:34} {r.width_um:6.2f} um  {len(r.kit_same_width):3} kit  XOR min {near:32} {r.verdict}"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nalto.verify.kitxor", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="built cells (default: the library cells)")
    ap.add_argument("--gds", nargs="*", default=[], help="GDS files to check (one top cell each)")
    args = ap.parse_args(argv)
    from nalto.flow.build import LIBRARY_CELLS
    cells = args.cells or ([] if args.gds else LIBRARY_CELLS)
    try:
        results = [compare_cell(c) for c in cells] + [compare_gds(Path(g)) for g in args.gds]
    except NaltoError as exc:
        print(f"KITXOR ERROR: {exc}", file=sys.stderr)
        return 2
    for r in results:
        print(line(r))
    record_results(results)
    bad = [r for r in results if r.equal]
    print(f"{len(results) - len(bad)}/{len(results)} cells differ from every kit cell of their width")
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
