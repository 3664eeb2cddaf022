"""Deliberate test bug: a kit cell copied into a GDS under a Nalto cell's name (as drawn, or mirrored); the kit XOR check (nalto.verify.kitxor) must fail, finding the copy EQUAL.

plant_kit_copy(out_dir, kit_cell, name, mirror) writes out_dir/<name>.gds
from the kit's sg13g2_stdcell.gds (under build/, never committed). The kit
XOR module has no planting option of its own."""
from pathlib import Path

KIT_CELL = "sg13g2_or2_1"
NAME = "nalto_th12_st_1"          # the Nalto name the copy wears

BOUNDARY = (189, 4)


def plant_kit_copy(out_dir: Path, kit_cell: str = KIT_CELL, name: str = NAME,
                   mirror: bool = False) -> Path:
    import klayout.db as db
    from nalto.verify.kitcells import kit_gds_path
    ly = db.Layout()
    ly.read(str(kit_gds_path()))
    cell = ly.cell(kit_cell)
    if cell is None:
        raise ValueError(f"kit GDS has no cell {kit_cell}")
    cell.name = name
    if mirror:
        box = cell.bbox_per_layer(ly.find_layer(*BOUNDARY))
        cell.transform(db.Trans(db.Trans.M90, box.left + box.right, 0))
    out = Path(out_dir) / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    opts = db.SaveLayoutOptions()
    opts.add_cell(cell.cell_index())
    ly.write(str(out), opts)
    return out
