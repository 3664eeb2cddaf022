"""Transistor netlist shared by the schematic generators (writers), the layout
generator (reader) and the benches.

A Device is one transistor (one finger group). Widths and lengths are in um."""
from dataclasses import dataclass, field
from pathlib import Path

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


@dataclass
class Device:
    name: str          # e.g. "MN3" (CDL name, starts with M)
    model: str         # NMOS or PMOS
    d: str
    g: str
    s: str
    b: str
    w: float           # total width, um
    l: float           # length, um
    ng: int = 1        # number of fingers
    role: str = ""     # set / hold1 / reset / hold0 / out / keeper ... (for reports)

    @property
    def is_p(self) -> bool:
        return self.model == PMOS


@dataclass
class Subckt:
    name: str
    pins: list                      # ordered pin names, e.g. ["A","B","Z","VDD","VSS"]
    devices: list = field(default_factory=list)
    comment: str = ""

    def nets(self):
        out = set(self.pins)
        for m in self.devices:
            out |= {m.d, m.g, m.s, m.b}
        return out

    def cdl(self) -> str:
        """CDL for the kit's KLayout LVS (M lines, w/l in nm)."""
        lines = [f"* {self.comment}"] if self.comment else []
        lines.append(f".SUBCKT {self.name} {' '.join(self.pins)}")
        for m in self.devices:
            lines.append(f"{m.name} {m.d} {m.g} {m.s} {m.b} {m.model} m=1 "
                         f"w={m.w*1000:.2f}n l={m.l*1000:.2f}n ng={m.ng}")
        lines.append(".ENDS")
        return "\n".join(lines) + "\n"

    def spice(self) -> str:
        """SPICE for ngspice and netgen: the IHP PSP devices are subcircuits,
        so instances are X lines (as Magic writes them)."""
        lines = [f"* {self.comment}"] if self.comment else []
        lines.append(f".subckt {self.name} {' '.join(self.pins)}")
        for m in self.devices:
            lines.append(f"X{m.name} {m.d} {m.g} {m.s} {m.b} {m.model} "
                         f"w={m.w:.3f}u l={m.l:.3f}u ng={m.ng} m=1")
        lines.append(".ends")
        return "\n".join(lines) + "\n"


def write_atomic(path: Path, text: str) -> Path:
    """Write via a temporary file so an interrupted run leaves nothing half-written."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path
