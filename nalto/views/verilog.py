"""Verilog view (views/verilog/nalto.v): one sequential UDP per gate function
and one module per library cell with a `specify` block.

The UDP `nalto_udp_<gate>` (e.g. nalto_udp_th22, nalto_udp_th22n,
nalto_udp_th12b) is written row by row from GateModel.next_z, so it is the
model and nothing else: for every input vector, the next Z for a current Z
of 0 and of 1; where both agree the row is `: ? : v`, where Z is kept the row
is `: ? : -` (hysteresis). On reset variants the RST=1 rows collapse to
`? .. 1 : ? : v`. The output of the UDP is Z itself (inverted b gates are
inverted in the table), so the module is one UDP instance plus specify.

Specify delays: the typ Liberty's cell_rise / cell_fall of each arc at
input slew 0.0966 ns and load 0.0234 pF (the second point of each of the
kit's axes, a table entry: no interpolation), in ns. Paths are `+=>` /
`-=>` by the arc's unateness; RST (clear/preset) gets its one measured delay
for both edges.

Yosys cannot parse UDPs: under `YOSYS` (which Yosys defines) the UDPs are
left out and each cell is an empty (* blackbox *) module with its ports, so
`read_verilog` loads the file too.

    python -m nalto.views.verilog [--lib TYP.lib] [--out FILE] [CELL ...]
"""
import sys
from itertools import product
from pathlib import Path

from nalto.logic.gates import parse_cell, parse_gate
from nalto.logic.model import GateModel
from nalto.paths import VIEWS, NaltoError

VERILOG_OUT = VIEWS / "verilog" / "nalto.v"
DELAY_SLEW_IDX, DELAY_LOAD_IDX = 1, 1


def udp_name(gate_name: str) -> str:
    return f"nalto_udp_{gate_name}"


def udp_rows(gate_name: str) -> list:
    """[(input chars, current-state char, next char)] of the gate's UDP."""
    m = GateModel(parse_gate(gate_name))
    ins = m.inputs
    rows = []
    g = m.gate
    if g.reset:
        v = 1 if g.reset == "d" else 0
        rows.append((["?"] * (len(ins) - 1) + ["1"], "?", str(v)))
        data_vecs = [bits + (0,) for bits in product((0, 1), repeat=len(ins) - 1)]
    else:
        data_vecs = list(product((0, 1), repeat=len(ins)))
    for bits in data_vecs:
        vec = dict(zip(ins, bits))
        n0, n1 = m.next_z(vec, 0), m.next_z(vec, 1)
        if n0 == n1:
            rows.append(([str(b) for b in bits], "?", str(n0)))
        elif n0 == 0 and n1 == 1:
            rows.append(([str(b) for b in bits], "?", "-"))
        else:                          # toggling: not an NCL gate, but write it
            rows.append(([str(b) for b in bits], "0", str(n0)))
            rows.append(([str(b) for b in bits], "1", str(n1)))
    return rows


def udp_text(gate_name: str, rows=None) -> str:
    m = GateModel(parse_gate(gate_name))
    ins = m.inputs
    rows = rows if rows is not None else udp_rows(gate_name)
    L = [f"primitive {udp_name(gate_name)} (Z, {', '.join(ins)});",
         "  output Z;", "  reg Z;", f"  input {', '.join(ins)};", "  table",
         f"  // {' '.join(ins)} : Z : Z+"]
    for lhs, cur, nxt in rows:
        L.append(f"     {' '.join(lhs)} : {cur} : {nxt};")
    L += ["  endtable", "endprimitive"]
    return "\n".join(L) + "\n"


def cell_delays(cell: str, lib_cell: dict) -> dict:
    """{pin: (rise ns, fall ns, unate)} from parse_lib()'s record of one cell."""
    model = GateModel(parse_cell(cell).gate)
    from nalto.views.char import unateness
    out = {}
    for p in model.inputs:
        r = lib_cell["arcs"].get((p, "cell_rise"))
        f = lib_cell["arcs"].get((p, "cell_fall"))
        if r is None and f is None:
            continue
        rv = r[DELAY_SLEW_IDX][DELAY_LOAD_IDX] if r else None
        fv = f[DELAY_SLEW_IDX][DELAY_LOAD_IDX] if f else None
        out[p] = (rv if rv is not None else fv, fv if fv is not None else rv,
                  unateness(model, p))
    return out


def module_text(cell: str, delays: dict = None) -> str:
    cn = parse_cell(cell)
    m = GateModel(cn.gate)
    ins = m.inputs
    L = ["`celldefine", "`ifdef YOSYS", "(* blackbox *)", "`endif",
         f"module {cell} (Z, {', '.join(ins)});", "  output Z;", f"  input {', '.join(ins)};",
         "`ifndef YOSYS", f"  {udp_name(cn.gate.name)} u0 (Z, {', '.join(ins)});"]
    if delays:
        L.append("  specify")
        for p in ins:
            if p not in delays:
                continue
            r, f, un = delays[p]
            pol = {"positive_unate": "+=>", "negative_unate": "-=>"}.get(un, "=>")
            L.append(f"    ({p} {pol} Z) = ({r:.4f}, {f:.4f});")
        L.append("  endspecify")
    L += ["`endif", "endmodule", "`endcelldefine"]
    return "\n".join(L) + "\n"


def verilog_text(cells, lib_cells: dict = None, udp_override: dict = None) -> str:
    """lib_cells: parse_lib() of the typ Liberty (None: no specify block).
    udp_override: {gate name: rows} to plant a fault (tests only)."""
    udp_override = udp_override or {}
    gates = []
    for c in cells:
        g = parse_cell(c).gate.name
        if g not in gates:
            gates.append(g)
    parts = ["// Nalto NCL threshold gates for IHP SG13G2: functional models with",
             "// hysteresis (UDPs from nalto.logic.model) and typ delays. Generated by",
             "// nalto.views.verilog; do not edit.",
             "`timescale 1ns/1ps", "", "`ifndef YOSYS"]
    for g in gates:
        parts.append(udp_text(g, udp_override.get(g)))
    parts += ["`endif", ""]
    for c in cells:
        d = None
        if lib_cells is not None:
            if c not in lib_cells:
                raise NaltoError(f"{c} is not in the typ Liberty")
            d = cell_delays(c, lib_cells[c])
        parts.append(module_text(c, d))
    return "\n".join(parts)


def main(argv=None) -> int:
    import argparse
    from nalto.flow.build import LIBRARY_CELLS
    from nalto.schematic.netlist import write_atomic
    from nalto.views.liberty import lib_path, parse_lib
    ap = argparse.ArgumentParser(prog="python -m nalto.views.verilog", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--lib", default=str(lib_path("typ")))
    ap.add_argument("--out", default=str(VERILOG_OUT))
    args = ap.parse_args(argv)
    try:
        lib = Path(args.lib)
        if not lib.is_file():
            raise NaltoError(f"typ Liberty not found: {lib}")
        write_atomic(Path(args.out), verilog_text(args.cells or LIBRARY_CELLS,
                                                  parse_lib(lib.read_text())))
        print(args.out)
    except NaltoError as exc:
        print(f"VERILOG ERROR: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
