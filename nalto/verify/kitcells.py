"""Derived copies of kit standard cells, written into build/ only (never
committed): a single cell's GDS, its CDL subckt (for KLayout LVS) and its SPICE
subckt (for ngspice benches and netgen).

Used by the tests to prove each verification step on cells known to be good.
"""
import os
import re
from pathlib import Path

from nalto.paths import BUILD, NaltoError, stdcell
from nalto.schematic.netlist import write_atomic

KIT_DIR = BUILD / "kit"


def kit_gds_path() -> Path:
    path = stdcell("gds", "sg13g2_stdcell.gds")
    if not path.is_file():
        raise NaltoError(f"kit GDS not found: {path}")
    return path


def kit_cell_gds(name: str, out_dir: Path = KIT_DIR) -> Path:
    """Write kit cell `name` (and its hierarchy) alone into out_dir/<name>.gds."""
    import klayout.db as db

    out = Path(out_dir) / f"{name}.gds"
    layout = db.Layout()
    layout.read(str(kit_gds_path()))
    cell = layout.cell(name)
    if cell is None:
        raise NaltoError(f"kit GDS has no cell {name}")
    opts = db.SaveLayoutOptions()
    opts.add_cell(cell.cell_index())
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f"{out.name}.{os.getpid()}.tmp.gds")
    layout.write(str(tmp), opts)
    tmp.replace(out)
    return out


def _subckt_text(path: Path, name: str) -> str:
    text = path.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", text,
                  re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not m:
        raise NaltoError(f"{path} has no subckt {name}")
    return m.group(0) + "\n"


def kit_cdl(name: str) -> str:
    """The kit CDL subckt text of `name` (M lines, for KLayout LVS)."""
    return _subckt_text(stdcell("cdl", "sg13g2_stdcell.cdl"), name)


def kit_spice(name: str) -> str:
    """The kit SPICE subckt text of `name` (X lines, for ngspice/netgen)."""
    return _subckt_text(stdcell("spice", "sg13g2_stdcell.spice"), name)


def kit_spice_path() -> Path:
    return stdcell("spice", "sg13g2_stdcell.spice")


def write_kit_cdl(name: str, out_dir: Path = KIT_DIR) -> Path:
    return write_atomic(Path(out_dir) / f"{name}.cdl", kit_cdl(name))


def write_kit_spice(name: str, out_dir: Path = KIT_DIR) -> Path:
    return write_atomic(Path(out_dir) / f"{name}.ref.spice", kit_spice(name))
