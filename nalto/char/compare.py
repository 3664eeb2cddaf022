"""Style comparison on Magic-extracted netlists, with the kit's Boolean cells
beside: reports/style_comparison.md and reports/img/style_<corner>.png.

    python -m nalto.char.compare [--check] [--jobs N] [--cells CELL ...]
                                 [--corners typ slow] [--reuse] [--out FILE]

For every library cell (gate x st/nst/sst), every dyn reference and the kit
cells sg13g2_and2_1/or2_1/or3_1/and3_1/and4_1:
1. build the cell (nalto.flow.build.build_cell; a cell that does not lay out
   today is listed in the report as missing, with the reason) or copy the kit
   cell out of the kit GDS into build/kit, and extract it with Magic
   (parasitic C) into build/ext/;
2. at each corner (typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C) run
   the walk of nalto.char.bench (every reachable input state and single-input
   change, driver kit sg13g2_buf_1, 10 fF on Z, held nodes stressed except in
   dyn cells): Z must follow the model after every step and never move in a
   hold step; TPLH/TPHL are every data arc of the walk (the arcs caused by RST
   are left out);
3. at each corner run the ngspice decks of nalto.char.compare.aux_bench:
   one instance per DATA vector applied at once from NULL and removed at once
   (DUT supply energy over the second DATA+NULL cycle = energy per operation);
   then one instance per reachable held state with RST = 0, reached by
   single-input changes in a transient and held, and a DC operating point
   with a nodeset on every node at its voltage at the end of that transient
   (leakage = VDD x supply current; Z must stay at the held value); a state
   that solve loses is relaxed for 10 ms at DC inputs and solved again.
Preparation and benches run in parallel (--jobs, default the CPU count), with
a progress line; the wall time is printed, written to build/compare/ and put
on the report's last line, which --check ignores.

--cells limits the run (and then writes build/compare/style_comparison.md
unless --out is given); --reuse skips building a cell whose build/cells json
and GDS exist. --check regenerates everything and exits 1 if the committed
report differs (apart from the wall-time line)."""
import argparse
import difflib
import json
import os
import re
import subprocess
import sys
import time
from collections import deque
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path
from statistics import mean

from nalto.paths import (BUILD, EXT_DIR, REPORTS, RUN_DIR, NaltoError, cpus, stdcell, tool_env,
                         write_spiceinit)
from nalto.runinfo import run_line

REPORT = REPORTS / "style_comparison.md"
IMG_DIR = REPORTS / "img"
OUT_DIR = BUILD / "compare"
WALL_MARK = "<!-- wall time: not part of the staleness check -->"

STYLE_ORDER = ("st", "nst", "sst", "dyn", "kit")
LIB_STYLES = ("st", "nst", "sst")

# kit cell placed beside the NCL gate whose set function it computes
KIT_BESIDE = {"th12": "sg13g2_or2_1", "th13": "sg13g2_or3_1", "th33": "sg13g2_and3_1",
              "th44": "sg13g2_and4_1", "th22": "sg13g2_and2_1"}
KIT_GATE = {"sg13g2_or2_1": "or2", "sg13g2_or3_1": "or3", "sg13g2_and3_1": "and3",
            "sg13g2_and4_1": "and4", "sg13g2_and2_1": "and2"}

# Simple gates that nalto.char.bench.SIMPLE does not know.
EXTRA_SIMPLE = {
    "or3": (["A", "B", "C"], lambda v, z: v["A"] | v["B"] | v["C"]),
    "and3": (["A", "B", "C"], lambda v, z: v["A"] & v["B"] & v["C"]),
    "and4": (["A", "B", "C", "D"], lambda v, z: v["A"] & v["B"] & v["C"] & v["D"]),
}

LOAD = 10e-15      # F on every output, as in the NCL gate-styles chapter's Table 5

# The NCL gate-styles chapter, section 4, Table 5 (its 90 nm process), averages:
# printed in the context section only.
CONTEXT_HEADING = "## Context: published 90 nm gains (not measured here)"
PUBLISHED = {"tplh_gain": "9 %", "tphl_gain": "32.5 %", "energy_increase": "2.2 %",
             "extra_transistors": "2.3"}


def model(gate: str):
    """(input pins, next_z) for an NCL gate or a simple gate name."""
    if gate in EXTRA_SIMPLE:
        return EXTRA_SIMPLE[gate]
    from nalto.char.bench import model_for
    return model_for(gate)


# ------------------------------------------------------------------ units

@dataclass(frozen=True)
class Unit:
    name: str          # cell name
    gate: str          # NCL gate the row belongs to (kit: the NCL gate beside)
    style: str         # st nst sst dyn kit
    model: str         # gate name for the model
    output: str        # output pin


def nalto_unit(cell: str) -> Unit:
    from nalto.logic.gates import parse_cell
    c = parse_cell(cell)
    return Unit(cell, c.gate.name, c.style, c.gate.name, "Z")


def kit_unit(kit: str) -> Unit:
    gate = next(g for g, k in KIT_BESIDE.items() if k == kit)
    return Unit(kit, gate, "kit", KIT_GATE[kit], "X")


def all_units(cells=None):
    from nalto.logic.gates import library_cells
    if cells:
        out = []
        for c in cells:
            out.append(kit_unit(c) if c in KIT_GATE else nalto_unit(c))
        return out
    units = [nalto_unit(c) for c in library_cells() + library_cells(("dyn",))]
    units += [kit_unit(k) for k in KIT_BESIDE.values()]
    return units


def _kit_area(name: str) -> float:
    text = stdcell("lef", "sg13g2_stdcell.lef").read_text()
    i = text.index(f"MACRO {name}\n")
    tok = text[i:text.index("END", i)].split("SIZE", 1)[1].split(";")[0].split()
    return round(float(tok[0]) * float(tok[2]), 4)


def prepare(unit: Unit, reuse: bool = False) -> dict:
    """Build (or copy from the kit) and extract; facts for the report."""
    from nalto.verify.extract import extract
    t0 = time.monotonic()
    row = {"cell": unit.name, "ok": False, "error": None}
    try:
        if unit.style == "kit":
            from nalto.verify.kitcells import kit_cell_gds, kit_spice
            gds = kit_cell_gds(unit.name)
            row["area_um2"] = _kit_area(unit.name)
            row["transistors"] = sum(1 for ln in kit_spice(unit.name).splitlines()
                                     if ln[:1] in "XxMm")
        else:
            from nalto.flow.build import CELL_INFO_DIR, LIBRARY_CELLS, build_cell
            if unit.style != "dyn" and unit.name not in LIBRARY_CELLS:
                # measured by the layout survey: no placement routes yet, so it
                # is not rebuilt here (each failing search costs minutes)
                raise NaltoError("not in the library yet: no placement routes "
                                 "(python -m nalto.layout.survey, reports/cells.md)")
            info_path = CELL_INFO_DIR / f"{unit.name}.json"
            info = None
            if reuse and info_path.is_file():
                info = json.loads(info_path.read_text())
                if not Path(info["gds"]).is_file():
                    info = None
            if info is None:
                info = build_cell(unit.name, png=False)
            gds = Path(info["gds"])
            row["area_um2"] = info["area_um2"]
            row["transistors"] = info["transistors"]
        ext = extract(gds, unit.name, out=EXT_DIR / f"{unit.name}.spice")
        row.update(ok=True, spice=str(ext.path), ports=ext.ports)
    except Exception as exc:                     # reported, never hidden
        msg = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        row["error"] = f"{type(exc).__name__}: {msg}"
    row["seconds"] = round(time.monotonic() - t0, 1)
    return row


# ------------------------------------------------------------------ aux deck

def reachable_states(inputs, next_z):
    """{(vector, z): path of flipped input indices from the NULL start state}."""
    n = len(inputs)
    nz = lambda vec, z: int(next_z(dict(zip(inputs, vec)), z))  # noqa: E731
    null = (0,) * n
    z = nz(null, nz(null, 0))
    start = (null, z)
    paths = {start: []}
    q = deque([start])
    while q:
        s = q.popleft()
        for i in range(n):
            v2 = tuple(b ^ (j == i) for j, b in enumerate(s[0]))
            t = (v2, nz(v2, s[1]))
            if t not in paths:
                paths[t] = paths[s] + [i]
                q.append(t)
    return start, paths


def aux_bench(spice, ports, inputs, next_z, corner, cell, output="Z", load=10e-15,
              slew=50e-12, run_dir=None, timeout=1800, dynamic=False) -> dict:
    """Energy per DATA vector and leakage per held state (three ngspice runs: energy,
    the transient that reaches each held state, the DC solve in those states; two
    more for the states that solve loses, see _leakage)."""
    import numpy as np

    from nalto.char.bench import _node_slots, _sanitize_body, get_corner, read_subckt
    c = get_corner(corner)
    name, file_ports, body, others = read_subckt(Path(spice), cell)
    body, _ = _sanitize_body(body, file_ports)
    inner = sorted({tok[i] for tok in map(str.split, body) if tok and tok[0][0] in "XxMm"
                    for i in _node_slots(tok)} - set(file_ports) - {"0"})
    run_dir = Path(run_dir or RUN_DIR / "compare" / f"{name}_{c.name}").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "dut.spice").write_text("\n".join(others) + "\n" + "\n".join(
        [f".subckt {name}__aux {' '.join(file_ports)}"] + body + [".ends"]) + "\n")

    start, paths = reachable_states(inputs, next_z)
    z_null = start[1]
    rst0 = lambda vec: all(b == 0 for p, b in zip(inputs, vec) if p == "RST")  # noqa: E731
    nullv = (0,) * len(inputs)
    data_vecs = [v for (v, z) in paths if rst0(v) and v != nullv
                 and int(next_z(dict(zip(inputs, v)), z_null)) != z_null]
    data_vecs = sorted(set(data_vecs))
    held = sorted(s for s in paths if rst0(s[0]))

    step = 4e-9 if c.name == "typ" else 8e-9
    ramp = slew / 0.8
    t_start = 1e-9
    e_times = [t_start + k * step for k in range(4)]          # DATA NULL DATA NULL
    e_window = (e_times[2], e_times[2] + 2 * step)
    # levels per input {pin: [(t, level)]} of each instance
    e_levels = [{p: [(t, b if k % 2 == 0 else 0) for k, t in enumerate(e_times)]
                 for p, b in zip(inputs, v)} for v in data_vecs]
    # a held state is reached from NULL by its single-input changes, one per
    # step, and held at least a step: the state a real circuit reaches
    h_levels = []
    for s in held:
        vec, lv = [0] * len(inputs), {p: [] for p in inputs}
        for j, i in enumerate(paths[s]):
            vec[i] ^= 1
            lv[inputs[i]].append((t_start + j * step, vec[i]))
        h_levels.append(lv)
    h_stop = t_start + max(len(paths[s]) for s in held) * step + 1e-9

    vd = c.vdd
    deck = dict(name=name, ports=file_ports, inputs=inputs, output=output, c=c, load=load,
                ramp=ramp, run_dir=run_dir, timeout=timeout)
    probes = [x for k in range(len(data_vecs)) for x in (f"v(z{k})", f"i(v_vdd{k})")]
    arr, _ = _tran("aux", e_levels, e_window[1] + 1e-9, 10e-12, probes, [], **deck)
    # the held instances only seed the DC solve below: a coarser step will do
    ends = [x for k in range(len(held)) for x in
            [f"v(z{k})[last]"] + [f"v(xdut{k}.{n.lower()})[last]" for n in inner]]
    _, vals = _tran("hold", h_levels, h_stop, 100e-12, [], ends, **deck)
    tt = arr[:, 0]
    integrate = getattr(np, "trapezoid", None) or getattr(np, "trapz")
    energies, bad, reached = [], [], []
    floating = [] if dynamic else None
    i0, i1 = np.searchsorted(tt, e_window[0]), np.searchsorted(tt, e_window[1])
    for k, key in enumerate(data_vecs):
        vz, idd = arr[:, 1 + 2 * k], arr[:, 2 + 2 * k]
        energies.append(float(integrate(-idd[i0:i1 + 1] * vd, tt[i0:i1 + 1])))
        # the DATA must have moved Z in both cycles
        tz = e_times[2] + step - 20e-12
        vmid = float(np.interp(tz, tt, vz))
        if (vmid > 0.5 * vd) == bool(z_null):
            bad.append(f"energy vector {key}: Z did not switch")
    for k, (vec, z) in enumerate(held):
        vz = vals[f"v(z{k})[last]"]
        if _level(vz, vd) != z:      # dyn: lost on charge on the way
            msg = (f"held state {dict(zip(inputs, vec))} Z={z}: Z={vz:.2f} V at the end "
                   "of the transient that reaches it")
            (floating if floating is not None else bad).append(msg)
            continue
        reached.append(((vec, z), vz, {n.lower(): vals[f"v(xdut{k}.{n.lower()})[last]"]
                                       for n in inner}))
    leaks = _leakage(name, file_ports, inputs, reached, output, c, run_dir, timeout, bad,
                     floating)
    return {"energy": energies, "leakage": leaks, "n_data": len(data_vecs),
            "n_held": len(held), "aux_errors": bad, "floating": floating or [],
            "log": str(run_dir / "aux.log")}


def _tran(tag, levels, tstop, max_step, probes, ends, name, ports, inputs, output, c, load,
          ramp, run_dir, timeout):
    """One transient in run_dir/<tag>.cir, an instance per input levels in
    `levels`: (waves of `probes`, {end value of each of `ends`})."""
    import numpy as np

    from nalto.char.bench import _pwl, _wave
    vd = c.vdd
    lines = [f"* nalto compare {tag} {name} corner {c.name}: {c.lib} {c.vdd} V {c.temp} C",
             f".lib cornerMOSlv.lib {c.lib}", f".include {run_dir / 'dut.spice'}",
             f".include {stdcell('spice', 'sg13g2_stdcell.spice')}", f".temp {c.temp}",
             f"V_vdrv vdrv 0 DC {vd}"]
    for k, lv in enumerate(levels):
        lines.append(f"V_vdd{k} vdd{k} 0 DC {vd}")
        for p in inputs:
            lines.append(f"V_{k}_{p} s{k}_{p} 0 " + _pwl(_wave(lv[p], vd, ramp)))
            lines.append(f"Xdrv{k}_{p} p{k}_{p} s{k}_{p} vdrv 0 sg13g2_buf_1")
        lines.append(f"Xdut{k} {' '.join(_net(p, k, output) for p in ports)} {name}__aux")
        lines.append(f"Cload{k} z{k} 0 {load:.4e}")
    data = run_dir / f"{tag}.txt"
    if data.exists():
        data.unlink()
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              f"tran 10p {tstop:.6e} 0 {max_step:.0e}"]
    if probes:
        lines.append(f"wrdata {data.name} {' '.join(probes)}")
    lines += ["let last = length(time) - 1"] + [f"print {e}" for e in ends]
    lines += ["print time[last]", "quit", ".endc", ".end"]
    (run_dir / f"{tag}.cir").write_text("\n".join(lines) + "\n")
    write_spiceinit(run_dir)
    log = run_dir / f"{tag}.log"
    with open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", f"{tag}.cir"], stdout=fh,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=run_dir,
                              env=tool_env(), timeout=timeout)
    vals = _printed(log)
    if proc.returncode != 0 or (probes and not data.is_file()) or \
            any(e not in vals for e in ends + ["time[last]"]):
        raise NaltoError(f"{tag} bench of {name} failed (exit {proc.returncode}); log {log}")
    if vals["time[last]"] < tstop * 0.999:
        raise NaltoError(f"{tag} bench of {name} stopped early; log {log}")
    return (np.loadtxt(data, skiprows=1, ndmin=2) if probes else None), vals


def _net(p, k, output):
    """Net of port p of instance k in the aux and leakage decks."""
    return {"VDD": f"vdd{k}", "VSS": "0", output: f"z{k}"}.get(p, f"p{k}_{p}")


def _level(v, vd):
    """0 / 1 / None (between 0.1 and 0.9 VDD, as the walk's 'X')."""
    return 1 if v > 0.9 * vd else 0 if v < 0.1 * vd else None


def _printed(log) -> dict:
    """{name: value} of the `print` lines of an ngspice log (names lower case)."""
    vals = {}
    for ln in Path(log).read_text(errors="replace").splitlines():
        tok = ln.split("=")
        if len(tok) == 2:
            try:
                vals[tok[0].strip().lower()] = float(tok[1])
            except ValueError:
                pass
    return vals


def _leakage(name, file_ports, inputs, reached, output, c, run_dir, timeout, bad, floating):
    """DC leakage power per held state: one instance per state, inputs at DC,
    a `.nodeset` on every node at its voltage at the end of the transient that
    reached the state (a bistable cell has other DC solutions: the other state
    and the metastable point, which a nodeset on Z alone can land on); once the
    nodesets are released Z must still be at the held value (within 0.1 VDD of
    its rail). A state the solve loses is first let relax to DC (_relax) and
    solved again from there; only a state lost then too is reported. With
    `floating` a list (dyn cells, whose held node has no DC path), a state that
    DC loses goes there instead of `bad` and has no leakage value."""
    vd = c.vdd
    if not reached:
        return []
    run = dict(name=name, file_ports=file_ports, inputs=inputs, output=output, c=c,
               run_dir=run_dir, timeout=timeout)
    for old in [*run_dir.glob("relax.*"), *run_dir.glob("leak_relaxed.*")]:
        old.unlink()                    # a stale fallback deck would mislead
    vals = _held("leak", reached, ".nodeset", "op", **run)
    lost = [k for k, ((_, z), _, _) in enumerate(reached) if _level(vals[f"v(z{k})"], vd) != z]
    if lost:
        again = _held("leak_relaxed", _relax([reached[k] for k in lost], **run), ".nodeset",
                      "op", **run)
        for j, k in enumerate(lost):
            vals[f"v(z{k})"], vals[f"i(v_vdd{k})"] = again[f"v(z{j})"], again[f"i(v_vdd{j})"]
    leaks = []
    for k, ((vec, z), _, _) in enumerate(reached):
        vz = vals[f"v(z{k})"]
        if _level(vz, vd) != z:
            msg = (f"held state {dict(zip(inputs, vec))} Z={z}: DC Z={vz:.2f} V "
                   f"(also after {RELAX * 1e3:g} ms of relaxation)")
            (floating if floating is not None else bad).append(msg)
            continue
        leaks.append(-vals[f"i(v_vdd{k})"] * vd)
    return leaks


# s: long enough for leakage to settle an isolated node (th44 st slow: ~100 us)
# and to lose a held Z a cell cannot hold (hold0_cut TH22 st typ: 0.3 .. 0.6 ms)
RELAX = 10e-3


def _relax(states, **run):
    """The states after RELAX at DC inputs, from every node at its reached
    voltage (`.ic`, held in the initial solve, so no uic kick), gear (no
    ringing). A node isolated by off transistors keeps the transient's charge
    far from its DC value (th44 st slow, A=0 B=1 C=0 D=0: 0.45 V, DC 0.07 V);
    Newton released there jumps to the metastable point, the circuit does
    not: it relaxes to the stable state, or loses Z if it cannot hold it."""
    inner = list(states[0][2])
    ends = [f"v(z{k})[last]" for k in range(len(states))] + \
        [f"v(xdut{k}.{n})[last]" for k in range(len(states)) for n in inner]
    vals = _held("relax", states, ".ic", f"tran {RELAX / 100:.0e} {RELAX:.0e}", ends,
                 pre=[".option method=gear"], post=["let last = length(time) - 1"], **run)
    return [(s, vals[f"v(z{k})[last]"], {n: vals[f"v(xdut{k}.{n})[last]"] for n in inner})
            for k, (s, _, _) in enumerate(states)]


def _held(tag, states, init, analysis, ends=None, pre=(), post=(), *, name, file_ports,
          inputs, output, c, run_dir, timeout):
    """One ngspice run in run_dir/<tag>.cir, an instance per held state
    ((vec, z), v_z, {inner node: volts}) with its inputs at DC and `init`
    (.nodeset / .ic) on every node: {printed name: value} of `ends` (default
    V(Z) and the supply current of each instance)."""
    vd = c.vdd
    lines = [f"* nalto compare {tag} {name} corner {c.name}", f".lib cornerMOSlv.lib {c.lib}",
             f".include {run_dir / 'dut.spice'}", f".temp {c.temp}", *pre]
    for k, ((vec, z), vz0, volts) in enumerate(states):
        lines.append(f"V_vdd{k} vdd{k} 0 DC {vd}")
        levels = dict(zip(inputs, vec))
        lines += [f"V_{k}_{p} {_net(p, k, output)} 0 DC {vd * levels[p]}" for p in inputs]
        lines.append(f"Xdut{k} {' '.join(_net(p, k, output) for p in file_ports)} {name}__aux")
        lines.append(f"{init} v(z{k})={vz0:.6f}")
        lines += [f"{init} v(xdut{k}.{n})={v:.6f}" for n, v in volts.items()]
    ends = ends or [x for k in range(len(states)) for x in (f"v(z{k})", f"i(v_vdd{k})")]
    lines += [".control", analysis, *post] + [f"print {e}" for e in ends]
    lines += ["quit", ".endc", ".end"]
    (run_dir / f"{tag}.cir").write_text("\n".join(lines) + "\n")
    log = run_dir / f"{tag}.log"
    with open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", f"{tag}.cir"], stdout=fh,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=run_dir,
                              env=tool_env(), timeout=timeout)
    vals = _printed(log)
    if proc.returncode != 0 or any(e.lower() not in vals for e in ends):
        raise NaltoError(f"{tag} deck of {name} failed (exit {proc.returncode}); log {log}")
    return vals


def bench_unit(unit: Unit, prep: dict, corner: str) -> dict:
    """Walk bench and aux bench of one prepared unit at one corner."""
    from nalto.char.bench import run_bench
    t0 = time.monotonic()
    inputs, nz = model(unit.model)
    row = {"cell": unit.name, "corner": corner, "ok": False, "error": None}
    try:
        dyn = unit.style == "dyn"
        b = run_bench(prep["spice"], prep["ports"], inputs, nz, corner=corner, cell=unit.name,
                      output=unit.output, driver="buf", stress=not dyn, watch=("zb",), load=LOAD,
                      run_dir=RUN_DIR / "compare" / f"{unit.name}_{corner}" / "walk")
        data_arcs = [a for a in b.arcs if a.pin != "RST" and not b.steps[a.step].vector.get("RST")]
        # a dyn cell holds Z as charge on zb only: a hold step that loses it
        # (charge sharing with the stacks) is that style's property, kept apart
        lost = [m for m in b.mismatches if dyn and b.steps[m.step].kind == "walk"
                and b.steps[m.step - 1].expected == m.expected]
        wrong = [m for m in b.mismatches if m not in lost]
        row.update(passed=not wrong, mismatches=len(wrong),
                   first_mismatches=[f"step {m.step} {m.vector}: expected {m.expected}, got {m.got}"
                                     for m in wrong[:3]],
                   charge_lost=[{"step": m.step, "vector": m.vector, "held": m.expected,
                                 "got": m.got, "v_z": m.v_z, "zb": m.nets.get("zb")}
                                for m in lost],
                   tplh=[a.delay for a in data_arcs if a.direction == "rise"],
                   tphl=[a.delay for a in data_arcs if a.direction == "fall"],
                   walk_steps=len(b.steps), walk_log=str(b.log), load_ff=round(LOAD * 1e15, 3))
        row.update(aux_bench(prep["spice"], prep["ports"], inputs, nz, corner, unit.name,
                             output=unit.output, dynamic=unit.style == "dyn", load=LOAD,
                             run_dir=RUN_DIR / "compare" / f"{unit.name}_{corner}" / "aux"))
        row["ok"] = True
    except Exception as exc:
        row["error"] = f"{type(exc).__name__}: {str(exc).strip().splitlines()[0] if str(exc).strip() else ''}"
    row["seconds"] = round(time.monotonic() - t0, 1)
    return row


# ------------------------------------------------------------------ the run

def run(units, corners=("typ", "slow"), jobs=None, reuse=False, quiet=False) -> dict:
    """Prepare and bench every unit at every corner, in parallel."""
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    os.environ.setdefault("OMP_WAIT_POLICY", "passive")
    t0 = time.monotonic()
    preps, benches = {}, {}
    total, done = len(units) * (1 + len(corners)), 0

    def say(msg):
        if not quiet:
            print(f"[{done}/{total}] {time.monotonic() - t0:6.0f} s  {msg}", flush=True)

    with ProcessPoolExecutor(max_workers=jobs or cpus()) as pool:
        order = sorted(units, key=lambda u: u.style != "kit")      # quick kit cells first
        pending = {pool.submit(prepare, u, reuse): ("prep", u, None) for u in order}
        while pending:
            finished, _ = wait(pending, return_when=FIRST_COMPLETED)
            for fut in finished:
                kind, u, corner = pending.pop(fut)
                res = fut.result()
                done += 1
                if kind == "prep":
                    preps[u.name] = res
                    if res["ok"]:
                        say(f"{u.name}: extracted ({res['seconds']} s)")
                        for c in corners:
                            pending[pool.submit(bench_unit, u, res, c)] = ("bench", u, c)
                    else:
                        total -= len(corners)
                        say(f"{u.name}: MISSING ({res['error'][:100]})")
                else:
                    benches[(u.name, corner)] = res
                    status = ("PASS" if res.get("passed") and not res.get("aux_errors") else
                              "FAIL") if res["ok"] else f"ERROR {res['error'][:100]}"
                    say(f"{u.name} @ {corner}: {status} ({res['seconds']} s)")
    wall = time.monotonic() - t0
    return {"units": units, "corners": list(corners), "preps": preps, "benches": benches,
            "wall_s": wall, "jobs": jobs or cpus()}


def record_results(results):
    """One nalto.results record per cell and corner, the kit's cells
    included (for nalto.unmet): measured (TPLH, TPHL, energy, averaged over
    every arc of the walk and every DATA vector) and the walk and
    energy/leakage deck agree with the model. A kit cell's record names no
    Nalto layout."""
    from nalto.results import record
    for u in results["units"]:
        prep = results["preps"].get(u.name) or {}
        for c in results["corners"]:
            b = results["benches"].get((u.name, c))
            if not prep.get("ok"):
                why = f"not measured: {prep.get('error') or 'not prepared'}"
            elif b is None or not b["ok"]:
                why = f"bench error: {(b or {}).get('error')}"
            elif not b["passed"] or b.get("aux_errors"):
                why = f"the walk or the energy/leakage deck disagrees with the model ({b.get('mismatches')} " \
                      f"walk mismatches, {len(b.get('aux_errors') or [])} deck errors)"
            elif not (b["tplh"] and b["tphl"] and b["energy"]):
                why = "no TPLH, TPHL or energy measured"
            else:
                why = None
            record("compare", f"{u.name}_{c}", why is None, why or "",
                   cells=[] if u.style == "kit" else [u.name], load_ff=(b or {}).get("load_ff"),
                   tplh_arcs=len((b or {}).get("tplh") or []),
                   tphl_arcs=len((b or {}).get("tphl") or []))


def record_context(text: str):
    """Record (for nalto.unmet) that the report prints the chapter's 90 nm
    averages beside the measured tables, every one of PUBLISHED."""
    from nalto.results import record
    part = text.split(CONTEXT_HEADING, 1)[1] if CONTEXT_HEADING in text else ""
    missing = [k for k, v in PUBLISHED.items() if v not in part]
    record("compare", "context_90nm", bool(part) and not missing,
           "no context section" if not part else f"not printed: {', '.join(missing)}")


# ------------------------------------------------------------------ report

def _m(xs, scale, fmt="{:.1f}"):
    if not xs:
        return "-"
    xs = [x * scale for x in xs]
    return f"{fmt.format(mean(xs))} ({fmt.format(min(xs))} .. {fmt.format(max(xs))})"


def summarize(results) -> dict:
    """{corner: {(gate, style): row}} with means in ps / fJ / nW."""
    out = {}
    for c in results["corners"]:
        rows = {}
        for u in results["units"]:
            p = results["preps"].get(u.name)
            b = results["benches"].get((u.name, c))
            r = {"unit": u, "prep": p, "bench": b}
            if p and p["ok"] and b and b["ok"]:
                r["functional"] = b["passed"] and not b["aux_errors"]
                r["tplh"] = mean(b["tplh"]) * 1e12 if b["tplh"] else None
                r["tphl"] = mean(b["tphl"]) * 1e12 if b["tphl"] else None
                r["delay"] = (mean([r["tplh"], r["tphl"]])
                              if r["tplh"] is not None and r["tphl"] is not None else None)
                r["energy"] = mean(b["energy"]) * 1e15 if b["energy"] else None
                r["leak"] = (mean(b["leakage"]) * 1e9 if b["leakage"] and u.style != "dyn"
                             else None)
            rows[(u.gate, u.style)] = r
        out[c] = rows
    return out


def _gate_order(units):
    from nalto.logic.gates import RELEASE_GATES
    gates = {u.gate for u in units}
    return [g for g in RELEASE_GATES if g in gates] + sorted(gates - set(RELEASE_GATES))


def _ratio(a, b):
    return f"{a / b:.2f}" if a is not None and b not in (None, 0) else "-"


def _best(cands):
    """(value, label) of the minimum; styles within 0.1 % of it tie ('st = nst')."""
    if not cands:
        return None
    v = min(x for x, _ in cands)
    tied = [st for x, st in cands if x <= v * 1.001 + 1e-12]
    tied.sort(key=LIB_STYLES.index)
    return v, " = ".join(tied)


def _pick(rows, gate, key):
    return _best([(rows[(gate, s)][key], s) for s in LIB_STYLES
                  if (gate, s) in rows and rows[(gate, s)].get("functional")
                  and rows[(gate, s)].get(key) is not None])


def _leak(unit, b):
    if unit.style == "dyn":
        f = len(b.get("floating") or [])
        return f"n/a ({f} of {b['n_held']} states float)" if f else \
            _m(b["leakage"], 1e9, "{:.3f}")
    return _m(b["leakage"], 1e9, "{:.3f}")


def render(results) -> str:
    units = results["units"]
    summ = summarize(results)
    gates = _gate_order(units)
    L = [
        "# Style comparison: st, nst, sst (and dyn) on extracted netlists, beside the kit",
        "",
        "Generated by `python -m nalto.char.compare` (check: `--check`).",
        run_line("python -m nalto.char.compare"),
        "Every number below is "
        "simulated in SG13G2 on a netlist Magic extracted from our own layout (parasitic C, no R), "
        "or from the kit GDS for the `kit` rows.",
        "",
        "## Method",
        "",
        "- Bench: ngspice with the kit PSP models, inputs from 50 ps ramps through a kit "
        "`sg13g2_buf_1` (own supply), 10 fF on the output. Corners: typ = mos_tt 1.20 V 25 C, "
        "slow = mos_ss 1.08 V 125 C.",
        "- Walk (`nalto.char.bench`): every reachable (input vector, Z) state and every "
        "single-input change from NULL back to NULL; Z is compared with the gate model after each "
        "step and must not cross VDD/2 in a hold step; held internal nodes are stressed with a "
        "small current (not in dyn cells, which keep state on charge). `func` = PASS when the walk "
        "and the energy/leakage deck agree with the model everywhere (for dyn cells, apart from "
        "hold steps lost to charge sharing, listed in their own section).",
        "- TPLH / TPHL: every data arc of the walk that moves Z (the completing input's edge at "
        "the cell pin, 50 % to 50 %): mean (min .. max) in ps. For the NCL gates TPLH is the set "
        "by a DATA vector, TPHL the return to NULL (for th12b, with an inverted output, the "
        "reverse). Arcs caused by RST are left out.",
        "- Energy per operation: each DATA vector that sets the output is applied at once from "
        "NULL and removed at once; supply energy of the cell (10 fF load included) over the "
        "second DATA+NULL cycle: mean (min .. max) over the DATA vectors, fJ.",
        "- Leakage: VDD x supply current in every reachable held state with RST = 0, "
        "mean (min .. max) over the states, nW. Each state is reached from NULL by its "
        "single-input changes in a transient (through the same drivers, a step each, then "
        "held), and Z must be at the held value at its end; then a DC operating point with "
        "the inputs at their levels and a `.nodeset` on every node of the cell at its voltage "
        "at the end of that transient (a nodeset on Z alone lets a bistable cell land on its "
        "other state or its metastable point); Z must come out within 0.1 VDD of the held "
        "rail. A state that solve loses is relaxed from the same voltages for 10 ms at DC "
        "inputs (a node isolated by off transistors reaches its DC value by leakage; Newton "
        "released far from it can land on the metastable point) and solved again from there; "
        "only a state lost then too is a failure. In dyn cells a held node has no DC path, so leakage is not given for a dyn cell "
        "with such states (`n/a`, with the number of states whose Z the transient or the DC "
        "solution loses).",
        "- Area: our cell's width x 3.78 um row (build/cells), the kit's LEF SIZE; transistors "
        "from our schematic or the kit SPICE.",
        "- Kit cells sit beside the NCL gate whose set function they compute (TH12 ~ or2, "
        "TH13 ~ or3, TH33 ~ and3, TH44 ~ and4, TH22 ~ and2): a Boolean gate without hysteresis, "
        "so a lower bound on what the NCL gate costs.",
        "- Winner: among the library styles (st, nst, sst) that pass, the fastest (mean of the "
        "TPLH and TPHL means), the lowest energy, the smallest area, and the recommended style: "
        "the lowest delay x energy product.",
        "",
    ]
    missing = [u for u in units if not results["preps"].get(u.name, {}).get("ok")]
    if missing:
        L += ["## Cells missing today", "",
              "These cells did not lay out or extract; they have no numbers yet.", "",
              "| cell | reason |", "|---|---|"]
        for u in missing:
            err = (results["preps"].get(u.name) or {}).get("error") or "not run"
            err = _clean(err)[:160]
            L.append(f"| {u.name} | {err} |")
        L.append("")
    fails = [(u, c, results["benches"][(u.name, c)]) for u in units for c in results["corners"]
             if (u.name, c) in results["benches"] and results["benches"][(u.name, c)]["ok"]
             and (not results["benches"][(u.name, c)]["passed"]
                  or results["benches"][(u.name, c)]["aux_errors"])]
    if fails:
        L += ["## Functional failures", "",
              "Cells whose extracted netlist does not behave as the model (first mismatches; "
              "`got X` = Z between 0.1 and 0.9 VDD at the end of the step).", "",
              "| cell | corner | walk mismatches | first ones | energy/DC-hold errors |",
              "|---|---|---|---|---|"]
        for u, c, b in fails:
            L.append(f"| {u.name} | {c} | {b['mismatches']} | "
                     f"{'; '.join(b['first_mismatches'][:2]) or '-'} | "
                     f"{len(b['aux_errors'])}{': ' + b['aux_errors'][0] if b['aux_errors'] else ''} |")
        L.append("")
    lost = [(u, c, m) for u in units for c in results["corners"]
            for m in (results["benches"].get((u.name, c)) or {}).get("charge_lost") or []]
    if lost:
        L += ["## Dynamic references: holds lost to charge sharing", "",
              "The dyn cells are the speed reference only: they keep a held Z as charge on zb, "
              "with no hold network and no keeper. In a hold step an input edge that turns on a "
              "transistor of the set stack or of the reset chain joins zb to stack nodes that "
              "earlier steps left at the other rail, and the edge couples onto zb through the "
              "gate; nothing restores zb, so it drifts from step to step until Z leaves the "
              "0.1 / 0.9 VDD band. That is charge sharing, a property of the dynamic style, not a "
              "fault of the bench or of the layout (the library styles restore zb through their "
              "hold networks or keeper, and are walked with their held nodes stressed). These "
              "steps are not counted as walk mismatches.", "",
              "| cell | corner | walk step | inputs | Z held | V(Z) at the end | "
              "zb at the start -> end |", "|---|---|---|---|---|---|---|"]
        for u, c, m in lost:
            zb = f"{m['zb'][0]:.2f} -> {m['zb'][1]:.2f} V" if m["zb"] else "-"
            vec = " ".join(f"{k}={v}" for k, v in m["vector"].items())
            L.append(f"| {u.name} | {c} | {m['step']} | {vec} | {m['held']} | "
                     f"{m['v_z']:.2f} V ({m['got']}) | {zb} |")
        L.append("")
    for c in results["corners"]:
        rows = summ[c]
        L += [f"## Corner {c}", "",
              "| gate | style | cell | func | TPLH ps | TPHL ps | energy fJ | leakage nW | "
              "area um2 | transistors |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for g in gates:
            for s in STYLE_ORDER:
                r = rows.get((g, s))
                if r is None or not (r["prep"] and r["prep"]["ok"]):
                    continue
                b, p = r["bench"], r["prep"]
                if not (b and b["ok"]):
                    err = (b or {}).get("error", "not run") or "not run"
                    L.append(f"| {g} | {s} | {r['unit'].name} | ERROR: "
                             f"{_clean(err)[:80]} | | | | | "
                             f"{p['area_um2']:.2f} | {p['transistors']} |")
                    continue
                func = "PASS" if r["functional"] else \
                    f"FAIL ({b['mismatches']} walk, {len(b['aux_errors'])} aux)"
                if b.get("charge_lost"):
                    func += (" except" if r["functional"] else ",") + \
                        f" {len(b['charge_lost'])} hold steps lost to charge sharing"
                L.append(f"| {g} | {s} | {r['unit'].name} | {func} | {_m(b['tplh'], 1e12)} | "
                         f"{_m(b['tphl'], 1e12)} | {_m(b['energy'], 1e15, '{:.2f}')} | "
                         f"{_leak(r['unit'], b)} | {p['area_um2']:.2f} | "
                         f"{p['transistors']} |")
        L += ["", f"### Winner per gate ({c})", "",
              "| gate | fastest | lowest energy | smallest | recommended (min delay x energy) |",
              "|---|---|---|---|---|"]
        for g in gates:
            fast, low, small = _pick(rows, g, "delay"), _pick(rows, g, "energy"), None
            areas = [(rows[(g, s)]["prep"]["area_um2"], s) for s in LIB_STYLES
                     if (g, s) in rows and rows[(g, s)].get("functional")]
            small = _best(areas)
            edp = [(rows[(g, s)]["delay"] * rows[(g, s)]["energy"], s) for s in LIB_STYLES
                   if (g, s) in rows and rows[(g, s)].get("functional")
                   and rows[(g, s)].get("delay") is not None
                   and rows[(g, s)].get("energy") is not None]
            if not (fast or low or small):
                L.append(f"| {g} | - | - | - | no library style measured |")
                continue
            rec = "-"
            if edp:
                e, label = _best(edp)
                s = label.split(" = ")[0]
                r = rows[(g, s)]
                rec = (f"**{s}**: {r['delay']:.1f} ps x {r['energy']:.2f} fJ = {e / 1000:.2f} "
                       f"ps.pJ, {r['prep']['area_um2']:.2f} um2")
                others = [f"{s2} {e2 / 1000:.2f}" for e2, s2 in sorted(edp)
                          if s2 not in label.split(" = ")]
                if " = " in label:
                    rec += f" (tie {label}: the same numbers, st is the plain one)"
                if others:
                    rec += f" (vs {', '.join(others)})"
                elif len(edp) == 1:
                    rec += " (only style measured)"
            L.append(f"| {g} | {fast[1] + f' {fast[0]:.1f} ps' if fast else '-'} | "
                     f"{low[1] + f' {low[0]:.2f} fJ' if low else '-'} | "
                     f"{small[1] + f' {small[0]:.2f} um2' if small else '-'} | {rec} |")
        L += ["", f"### Ratios to st ({c})", "",
              "Ratio of means; < 1 means smaller (faster, cheaper) than st.", "",
              "| gate | nst/st TPLH | nst/st TPHL | nst/st energy | nst/st area | "
              "sst/st TPLH | sst/st TPHL | sst/st energy | sst/st area |",
              "|---|---|---|---|---|---|---|---|---|"]
        any_ratio = False
        for g in gates:
            st = rows.get((g, "st"))
            if not (st and st.get("functional")):
                continue
            cells = []
            for s in ("nst", "sst"):
                r = rows.get((g, s))
                ok = r is not None and r.get("functional")
                for k in ("tplh", "tphl", "energy"):
                    cells.append(_ratio(r[k], st[k]) if ok else "-")
                cells.append(_ratio(r["prep"]["area_um2"], st["prep"]["area_um2"]) if ok else "-")
            if any(x != "-" for x in cells):
                any_ratio = True
            L.append(f"| {g} | " + " | ".join(cells) + " |")
        if not any_ratio:
            L.append("")
            L.append("No gate has both st and another style measured yet.")
        L.append("")
    for c in results["corners"]:
        L += [f"![delay and energy per gate and style, {c}](img/style_{c}.png)", ""]
    L += [CONTEXT_HEADING, "",
          "The NCL gate-styles chapter (section 4, Table 5: its 90 nm process, typical corner, "
          "1.2 V, 27 C, 10 fF, minimum-sized transistors, averaged over all input combinations) "
          "reports "
          f"for the new static gates against the original static ones, on average: "
          f"{PUBLISHED['tplh_gain']} faster TPLH, {PUBLISHED['tphl_gain']} faster TPHL, "
          f"{PUBLISHED['energy_increase']} more energy, {PUBLISHED['extra_transistors']} more "
          "transistors per gate. A different process, sizing and layout: context only, "
          "not a target for the tables above.", ""]
    return "\n".join(L) + "\n"


def _clean(msg: str) -> str:
    """An error message without paths to this checkout or run times."""
    msg = msg.replace(str(BUILD), "build").replace("|", "/")
    return re.sub(r"\s*\([^()]*\b\d+(\.\d+)? s\)", "", msg)


def checked_part(text: str) -> str:
    from nalto.runinfo import strip_run
    return strip_run(text.split(WALL_MARK)[0])


def plot(results, img_dir=IMG_DIR):
    """One PNG per corner: mean delay and energy per gate and style."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    summ = summarize(results)
    gates = _gate_order(results["units"])
    colors = {"st": "#1f77b4", "nst": "#ff7f0e", "sst": "#2ca02c", "dyn": "#9467bd",
              "kit": "#7f7f7f"}
    paths = []
    img_dir.mkdir(parents=True, exist_ok=True)
    for c in results["corners"]:
        rows = summ[c]
        fig, axes = plt.subplots(2, 1, figsize=(10, 6), sharex=True)
        w = 0.8 / len(STYLE_ORDER)
        for k, s in enumerate(STYLE_ORDER):
            xs, d, e = [], [], []
            for i, g in enumerate(gates):
                r = rows.get((g, s))
                if r and r.get("functional") and r.get("delay") is not None:
                    xs.append(i + (k - 2) * w)
                    d.append(r["delay"])
                    e.append(r["energy"] or 0)
            if xs:
                axes[0].bar(xs, d, w, label=s, color=colors[s])
                axes[1].bar(xs, e, w, label=s, color=colors[s])
        axes[0].set_ylabel("mean (TPLH, TPHL) ps")
        axes[1].set_ylabel("energy / op fJ")
        axes[1].set_xticks(range(len(gates)))
        axes[1].set_xticklabels(gates, rotation=45)
        axes[0].legend(ncol=5, fontsize=8)
        axes[0].set_title(f"Nalto styles vs kit, extracted, {c} (functional cells only)")
        for ax in axes:
            ax.grid(axis="y", alpha=0.3)
        fig.tight_layout()
        out = img_dir / f"style_{c}.png"
        fig.savefig(out, dpi=70, metadata={"Software": None})
        plt.close(fig)
        paths.append(out)
    return paths


def _dump(results, path):
    out = {"corners": results["corners"], "wall_s": results["wall_s"], "jobs": results["jobs"],
           "units": [u.__dict__ for u in results["units"]], "preps": results["preps"],
           "benches": {f"{k[0]}@{k[1]}": v for k, v in results["benches"].items()}}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(out, indent=1) + "\n")


def load(path=None) -> dict:
    """The results of the last run, from build/compare/results.json."""
    d = json.loads(Path(path or OUT_DIR / "results.json").read_text())
    return {"corners": d["corners"], "wall_s": d["wall_s"], "jobs": d["jobs"],
            "units": [Unit(**u) for u in d["units"]], "preps": d["preps"],
            "benches": {tuple(k.rsplit("@", 1)): v for k, v in d["benches"].items()}}


def write_report(results, out: Path, img_dir: Path) -> str:
    text = render(results)
    full = text + (f"{WALL_MARK}\nWall time of this comparison: {results['wall_s']:.0f} s "
                   f"on {results['jobs']} parallel jobs.\n")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(full)
    plot(results, img_dir)
    return checked_part(full)       # what --check compares: no run line, no wall time


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nalto.char.compare", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--check", action="store_true",
                    help="regenerate and fail if the committed report differs")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--cells", nargs="+", help="only these cells (nalto or kit names)")
    ap.add_argument("--corners", nargs="+", default=["typ", "slow"], choices=["typ", "slow"])
    ap.add_argument("--reuse", action="store_true", help="do not rebuild cells already built")
    ap.add_argument("--out", help="report path")
    ap.add_argument("--render-only", action="store_true",
                    help="rewrite the report from build/compare/results.json, no simulation")
    args = ap.parse_args(argv)
    partial = bool(args.cells) or args.corners != ["typ", "slow"]
    out = Path(args.out) if args.out else (OUT_DIR / "style_comparison.md" if partial else REPORT)
    img_dir = IMG_DIR if out == REPORT else out.parent / "img"
    if args.check:
        if partial or args.out:  # --reuse is allowed: it checks against the cells built
            print("COMPARE ERROR: --check runs the whole comparison", file=sys.stderr)
            return 2
        out, img_dir = OUT_DIR / "style_comparison.md", OUT_DIR / "img"
    if args.render_only:
        write_report(load(), out, img_dir)
        print(f"wrote {out} from {OUT_DIR / 'results.json'}")
        return 0
    try:
        units = all_units(args.cells)
        results = run(units, args.corners, args.jobs, args.reuse)
    except NaltoError as exc:
        print(f"COMPARE ERROR: {exc}", file=sys.stderr)
        return 2
    _dump(results, OUT_DIR / "results.json")
    record_results(results)
    (OUT_DIR / "wall_time.txt").write_text(f"{results['wall_s']:.1f} s, {results['jobs']} jobs\n")
    text = write_report(results, out, img_dir)
    record_context(text)
    print(f"wrote {out}; wall time {results['wall_s']:.0f} s on {results['jobs']} jobs")
    if args.check:
        old = checked_part(REPORT.read_text()) if REPORT.is_file() else ""
        if old != text:
            sys.stdout.writelines(difflib.unified_diff(old.splitlines(True), text.splitlines(True),
                                                       str(REPORT), str(out)))
            print(f"{REPORT} is stale: run `python -m nalto.char.compare`", file=sys.stderr)
            return 1
        print(f"{REPORT} is up to date")
    return 0


if __name__ == "__main__":
    sys.exit(main())
