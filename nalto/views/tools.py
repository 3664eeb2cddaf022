"""The digital tools read our views: OpenROAD (LEF), OpenSTA (Liberty),
Yosys (Liberty with -lib, Verilog). Each returns (ok, warning lines, log)."""
import os
import re
import subprocess
from pathlib import Path

from nalto.paths import RUN_DIR, require_tool, stdcell

_WARN = re.compile(r"(?i)\b(warning|error)\b")


def _run(cmd, cwd, timeout=300):
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    return p.returncode, p.stdout + p.stderr


def openroad_read_lef(lef, with_kit_cells=False, work=None):
    openroad = require_tool("openroad")
    work = Path(work or RUN_DIR / "views_tools")
    work.mkdir(parents=True, exist_ok=True)
    lines = [f"read_lef {stdcell('lef', 'sg13g2_tech.lef')}"]
    if with_kit_cells:
        lines.append(f"read_lef {stdcell('lef', 'sg13g2_stdcell.lef')}")
    lines.append(f"read_lef {Path(lef).resolve()}")
    tcl = work / ("lef_kit.tcl" if with_kit_cells else "lef.tcl")
    tcl.write_text("\n".join(lines) + "\n")
    rc, log = _run([openroad, "-no_init", "-exit", str(tcl)], work)
    warns = [ln for ln in log.splitlines() if _WARN.search(ln) or "[WARNING" in ln or "[ERROR" in ln]
    ok = rc == 0 and "created" in log and not warns
    return ok, warns, log


def sta_read(libs, script_extra="", work=None, name="sta.tcl"):
    sta = require_tool("sta")
    work = Path(work or RUN_DIR / "views_tools")
    work.mkdir(parents=True, exist_ok=True)
    lines = [f"read_liberty {Path(x).resolve()}" for x in libs]
    tcl = work / name
    tcl.write_text("\n".join(lines) + "\n" + script_extra + "\n")
    rc, log = _run([sta, "-no_init", "-exit", str(tcl)], work)
    warns = [ln for ln in log.splitlines() if _WARN.search(ln)]
    return rc == 0 and not warns, warns, log


def yosys_read(libs=(), verilog=None, work=None):
    yosys = require_tool("yosys")
    work = Path(work or RUN_DIR / "views_tools")
    work.mkdir(parents=True, exist_ok=True)
    cmds = [f"read_liberty -lib {Path(x).resolve()}" for x in libs]
    if verilog:
        cmds.append(f"read_verilog {Path(verilog).resolve()}")
    rc, log = _run([yosys, "-p", "; ".join(cmds)], work)
    warns = [ln for ln in log.splitlines() if _WARN.search(ln)]
    return rc == 0 and not warns, warns, log


def openroad_pin_access(lef, lib, cells, work=None):
    """Place one instance of every cell (inputs and Z to top-level ports) next
    to the kit cells and run OpenROAD's detailed-router pin access. Returns
    (ok, [DRT-0073 'No access point' lines], log)."""
    import math
    from nalto.logic.gates import parse_cell
    from nalto.logic.model import GateModel
    openroad = require_tool("openroad")
    work = Path(work or RUN_DIR / "views_tools")
    work.mkdir(parents=True, exist_ok=True)
    ports, body = [], []
    for k, c in enumerate(cells):
        conns = []
        for p in GateModel(parse_cell(c).gate).inputs + ["Z"]:
            net = f"p{k}_{p.lower()}"
            ports.append((net, "output" if p == "Z" else "input"))
            conns.append(f".{p}({net})")
        body.append(f"  {c} u{k} ({', '.join(conns)});")
    v = [f"module pa_top ({', '.join(n for n, _ in ports)});"]
    v += [f"  {d} {n};" for n, d in ports] + body + ["endmodule"]
    (work / "pa_top.v").write_text("\n".join(v) + "\n")
    side = max(30, 12 * math.ceil(math.sqrt(len(cells))))
    tcl = work / "pin_access.tcl"
    tcl.write_text("\n".join([
        f"read_lef {stdcell('lef', 'sg13g2_tech.lef')}",
        f"read_lef {stdcell('lef', 'sg13g2_stdcell.lef')}",
        f"read_lef {Path(lef).resolve()}",
        f"read_liberty {Path(lib).resolve()}",
        f"read_verilog {work / 'pa_top.v'}",
        "link_design pa_top",
        f"initialize_floorplan -die_area {{0 0 {side + 10} {side + 10}}} "
        f"-core_area {{5 5 {side + 5} {side + 5}}} -site CoreSite",
        f"source {Path(os.environ.get('FLOW_HOME', '/opt/orfs/flow'))}"
        "/platforms/ihp-sg13g2/make_tracks.tcl",
        "place_pins -hor_layers Metal3 -ver_layers Metal2",
        "global_placement -skip_initial_place -density 0.3",
        "detailed_placement",
        "set_routing_layers -signal Metal2-Metal5",
        "pin_access",
    ]) + "\n")
    rc, log = _run([openroad, "-no_init", "-exit", str(tcl)], work, timeout=600)
    bad = [ln for ln in log.splitlines() if "DRT-0073" in ln]
    return rc == 0 and "Complete pin access" in log and not bad, bad, log
