"""NLDM characterization of one cell at one corner with ngspice, on the
Magic netlist with parasitic capacitance (build/ext/<cell>.spice).

What is measured
----------------
The arcs come from the GateModel only (never from the netlist): from the
reachable (input vector, Z) states, starting at NULL, every single input
flip that changes Z is an arc candidate for (pin, Z direction); RST is only
timed on its asserting (rising) edge. For each (pin, Z direction) the
candidate with the fewest asserted inputs before the flip is kept (ties: the
first in vector order); its pre-state is written into the cache so that a
re-simulation uses the same side inputs.

One ngspice run per input slew and load group holds one DUT instance per
output load (each with its own supply and input sources); the loads are split
in two groups (0.001..0.0648 pF and 0.108..0.3 pF) so that the small loads
run with a third of the settle time. Every instance walks
the same timeline: from NULL, setup flips (fast ramps) bring it to the
pre-state of an arc, then the measured flip ramps with the run's slew. Each
step lasts ramp + settle (for a setup flip that keeps Z, a fixed third of
the large-load settle time, whatever the load group: only internal nodes
move, and they must be at rest before the next measured edge, whose energy
would otherwise include theirs); the settle time is checked (Z must be within 5 % of
its model rail at the end of every step in every instance) and doubled
automatically when too short.

Slew: 20-80 % of VDD, like the kit's Liberty (linear ramp of slew/0.6).
Delay: 50 % of the input to 50 % of Z. Transition: 20-80 % time of Z.
Internal energy: supply energy of the instance over the step, less the
static current before the edge times the step, less C_load*VDD*dV(Z) on a
Z rise (the energy the supply put into the load, which a tool counts as
switching power). Pin capacitance: the
charge the input source delivers over the edge divided by VDD, mean over the
slews at the smallest load (rise and fall separately).
Leakage: for every reachable state (vector, Z), the DC operating point of
an instance walked into that state (see run_leakage), supply current times
VDD.

ngspice runs with OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive so that parallel
runs do not fight for cores.
"""
import hashlib
import json
import os
import re
import shutil
import subprocess
import time
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from nalto.char.bench import CORNERS, _pwl, _sanitize_body, get_corner, read_subckt
from nalto.logic.gates import parse_cell
from nalto.logic.model import GateModel
from nalto.paths import BUILD, EXT_DIR, RUN_DIR, NaltoError, kit_path, require_tool, tool_env

CHAR_VERSION = 5            # bump when the method changes (invalidates caches)
CACHE_DIR = BUILD / "char"

# Axes as in the kit's TIMING_DELAY_7x7ds1 template (ns, pF).
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
SLEW_LO, SLEW_HI = 0.2, 0.8                 # slew thresholds (fraction of VDD)
SETUP_RAMP = SLEWS[0] / (SLEW_HI - SLEW_LO) * 1e-9
SETTLE = {"typ": 3e-9, "slow": 6e-9}         # first try; doubled when too short
QUIET = 1 / 3                               # settle share of a setup flip that keeps Z
# Loads split into runs by settle time: (load indices, share of SETTLE).
LOAD_GROUPS = (((0, 1, 2, 3), 1 / 3), ((4, 5, 6), 1.0))
MAX_STEP = 10e-12                           # see toolchain.md: <1 ps delay error
LEAK_MAX_STEP = 0.5e-9


@dataclass(frozen=True)
class ArcPlan:
    pin: str
    pin_dir: str            # 'rise' / 'fall' of the pin
    z_dir: str              # 'rise' / 'fall' of Z
    pre: tuple              # input vector before the flip (over model.inputs)
    z_pre: int


def _nz(model, vec, z):
    return int(model.next_z(dict(zip(model.inputs, vec)), z))


def _flip(vec, i):
    return tuple(b ^ (1 if j == i else 0) for j, b in enumerate(vec))


def start_state(model):
    null = (0,) * len(model.inputs)
    z = _nz(model, null, _nz(model, null, 0))
    return (null, z)


def reachable(model):
    start = start_state(model)
    seen, q = {start}, deque([start])
    while q:
        v, z = q.popleft()
        for i in range(len(model.inputs)):
            v2 = _flip(v, i)
            s = (v2, _nz(model, v2, z))
            if s not in seen:
                seen.add(s)
                q.append(s)
    return sorted(seen)


def plan_arcs(model) -> list:
    """One ArcPlan per (pin, Z direction), see the module docstring."""
    ins = model.inputs
    cands = {}
    for v, z in reachable(model):
        for i, p in enumerate(ins):
            v2 = _flip(v, i)
            z2 = _nz(model, v2, z)
            if z2 == z:
                continue
            pin_dir = "rise" if v2[i] else "fall"
            if p == "RST" and pin_dir == "fall":
                continue            # reset release: not a timing arc
            if p != "RST" and "RST" in ins and v[ins.index("RST")]:
                continue
            key = (p, "rise" if z2 else "fall")
            rank = (sum(v), v)
            if key not in cands or rank < cands[key][0]:
                cands[key] = (rank, ArcPlan(p, pin_dir, key[1], v, z))
    order = {p: k for k, p in enumerate(ins)}
    return [c[1] for _, c in sorted(cands.items(),
                                    key=lambda kv: (order[kv[0][0]], kv[0][1] == "fall"))]


def unateness(model, pin) -> str:
    """positive_unate / negative_unate / non_unate of Z in `pin` over all
    reachable flips."""
    i = model.inputs.index(pin)
    pos = neg = False
    for v, z in reachable(model):
        v2 = _flip(v, i)
        z2 = _nz(model, v2, z)
        if z2 == z:
            continue
        if (v2[i] == 1) == (z2 == 1):
            pos = True
        else:
            neg = True
    if pos and not neg:
        return "positive_unate"
    if neg and not pos:
        return "negative_unate"
    return "non_unate"


def _path(model, cur, goal):
    """Shortest single-flip path (pin indices) from state cur to state goal."""
    prev, q = {cur: None}, deque([cur])
    while q:
        s = q.popleft()
        if s == goal:
            out = []
            while prev[s] is not None:
                s, i = prev[s]
                out.append(i)
            return out[::-1]
        for i in range(len(model.inputs)):
            v2 = _flip(s[0], i)
            t = (v2, _nz(model, v2, s[1]))
            if t not in prev:
                prev[t] = (s, i)
                q.append(t)
    raise NaltoError(f"state {goal} unreachable")


def timeline(model, arcs):
    """[(vector, changed index, arc index or None, expected z)], first = NULL."""
    cur = start_state(model)
    steps = [(cur[0], None, None, cur[1])]
    for k, a in enumerate(arcs):
        for i in _path(model, cur, (a.pre, a.z_pre)):
            v2 = _flip(cur[0], i)
            cur = (v2, _nz(model, v2, cur[1]))
            steps.append((cur[0], i, None, cur[1]))
        i = model.inputs.index(a.pin)
        v2 = _flip(cur[0], i)
        cur = (v2, _nz(model, v2, cur[1]))
        steps.append((cur[0], i, k, cur[1]))
    return steps


# ----------------------------------------------------------------- netlist

def netlist_key(spice: Path, corner) -> str:
    """Hash of what the tables depend on: the netlist body, corner, axes, method."""
    c = get_corner(corner)
    h = hashlib.sha256()
    h.update(canonical_netlist(spice).encode())
    h.update(json.dumps([CHAR_VERSION, c.lib, c.vdd, c.temp, SLEWS, LOADS,
                         SLEW_LO, SLEW_HI, MAX_STEP, QUIET, SETTLE[c.name], LOAD_GROUPS]).encode())
    return h.hexdigest()[:16]


def canonical_netlist(spice: Path) -> str:
    """The netlist as a sorted multiset of element lines without element
    names (capacitor nodes sorted): Magic writes its coupling capacitors in
    a different order on every run, so the raw text cannot be hashed."""
    name, ports, body, others = read_subckt(spice)
    lines = []
    for ln in others + body:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0][0] in "Cc" and len(tok) >= 4:
            lines.append("C " + " ".join(sorted(tok[1:3])) + " " + " ".join(tok[3:]))
        elif tok[0].startswith("."):
            lines.append(" ".join(tok))
        else:
            lines.append(tok[0][0].upper() + " " + " ".join(tok[1:]))
    return f"{name} {' '.join(sorted(ports))}\n" + "\n".join(sorted(lines)) + "\n"


def _dut(spice: Path, cell: str, run_dir: Path):
    name, ports, body, others = read_subckt(spice, cell)
    body, _ = _sanitize_body(body, ports)
    f = run_dir / "dut.spice"
    f.write_text("\n".join(others) + "\n" + f".subckt {name} {' '.join(ports)}\n"
                 + "\n".join(body) + "\n.ends\n")
    return name, ports, f


def _child_cpu():
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _run_ngspice(deck_lines, run_dir: Path, timeout=3600):
    ngspice = require_tool("ngspice")
    deck = run_dir / "char.cir"
    deck.write_text("\n".join(deck_lines) + "\n")
    spiceinit = kit_path("libs.tech", "ngspice", ".spiceinit")
    shutil.copyfile(spiceinit, run_dir / ".spiceinit")
    env = {**tool_env(), "OMP_NUM_THREADS": "1", "OMP_WAIT_POLICY": "passive"}
    log = run_dir / "ngspice.log"
    with open(log, "w") as fh:
        try:
            proc = subprocess.run([ngspice, "-b", deck.name], stdout=fh, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, cwd=run_dir, env=env, timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            raise NaltoError(f"ngspice timed out; log {log}") from exc
    data = run_dir / "wave.txt"
    if proc.returncode != 0 or not data.is_file():
        raise NaltoError(f"ngspice failed (exit {proc.returncode}); log {log}")
    import numpy as np
    arr = np.loadtxt(data, skiprows=1)
    return arr, log


# ----------------------------------------------------------------- one slew

def _crossing(tt, sig, level, ta, tb, rising):
    import numpy as np
    i0, i1 = np.searchsorted(tt, ta), np.searchsorted(tt, tb)
    for i in range(max(i0, 1), min(i1 + 1, len(tt))):
        a, b = sig[i - 1], sig[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return tt[i - 1] + (level - a) * (tt[i] - tt[i - 1]) / (b - a)
    return None


def run_slew(cell, spice, corner, slew_ns, loads=LOADS, run_dir=None, settle=None):
    """Simulate every arc at one input slew and all loads. Returns
    {'arcs': [{'delay': [..per load], 'trans': [..], 'energy': [..]}],
     'cap': {pin: {'rise': C, 'fall': C}} at the smallest load, 'seconds': s,
     'settle': s}."""
    import numpy as np
    c = get_corner(corner)
    model = GateModel(parse_cell(cell).gate)
    arcs = plan_arcs(model)
    steps = timeline(model, arcs)
    ins = model.inputs
    run_dir = Path(run_dir or RUN_DIR / "char" / f"{cell}_{c.name}_s{slew_ns:g}").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    name, ports, dut = _dut(spice, cell, run_dir)
    for p in ins + ["Z", "VDD", "VSS"]:
        if p not in ports:
            raise NaltoError(f"{spice}: subckt {name} has no port {p} (ports {ports})")
    ramp = slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)
    settle = settle or SETTLE[c.name]
    vd = c.vdd
    t0, cpu0 = time.time(), _child_cpu()
    for attempt in range(4):
        # step times
        times, t, zprev = [], 0.0, None
        for k, (vec, chg, arc, z) in enumerate(steps):
            r = 0.0 if chg is None else (ramp if arc is not None else SETUP_RAMP)
            quiet = arc is None and k and z == zprev     # setup flip, Z holds
            dur = (SETTLE[c.name] * QUIET + r) if quiet else (settle + r)
            zprev = z
            times.append((t, t + dur, r))
            t += dur
        tstop = t
        deck = [f"* nalto char {cell} {c.name} slew {slew_ns} ns",
                f".lib cornerMOSlv.lib {c.lib}", f".include {dut}", f".temp {c.temp}"]
        saves = []
        for j, load in enumerate(loads):
            for p in ins:
                pts, v = [(0.0, 0.0)], 0.0
                for (vec, chg, arc, z), (ta, tb, r) in zip(steps, times):
                    nv = vd * vec[ins.index(p)]
                    if nv != v:
                        pts += [(ta, v), (ta + r, nv)]
                        v = nv
                deck.append(f"V{p}_{j} {p.lower()}_{j} 0 " + _pwl(pts))
            deck.append(f"Vdd_{j} vdd_{j} 0 DC {vd}")
            net = {"VDD": f"vdd_{j}", "VSS": "0", "Z": f"z_{j}",
                   **{p: f"{p.lower()}_{j}" for p in ins}}
            deck.append(f"X{j} {' '.join(net[p] if p in net else f'nc_{p}_{j}' for p in ports)} {name}")
            deck.append(f"C{j} z_{j} 0 {load * 1e-12:.4e}")
            saves += [f"v(z_{j})", f"i(vdd_{j})"] + [f"i(v{p.lower()}_{j})" for p in ins]
        data = run_dir / "wave.txt"
        if data.exists():
            data.unlink()
        deck += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
                 f"save {' '.join(saves)}",
                 f"tran {MAX_STEP:.3e} {tstop:.6e} 0 {MAX_STEP:.3e}",
                 f"wrdata wave.txt {' '.join(saves)}", "quit", ".endc", ".end"]
        arr, log = _run_ngspice(deck, run_dir)
        tt = arr[:, 0]
        if tt[-1] < tstop * 0.999:
            raise NaltoError(f"ngspice stopped early; log {log}")
        ncol = 2 + len(ins)
        late = []
        for j in range(len(loads)):
            vz = arr[:, 1 + j * ncol]
            for (vec, chg, arc, z), (ta, tb, r) in zip(steps, times):
                v_end = float(np.interp(tb - 1e-12, tt, vz))
                if abs(v_end - z * vd) > 0.05 * vd:
                    late.append((j, vec, z, v_end))
        if not late:
            break
        settle *= 2
    else:
        j, vec, z, v = late[0]
        raise NaltoError(f"{cell} {c.name} slew {slew_ns} ns: Z does not reach {z} "
                         f"(V={v:.3f}) at load {loads[j]} pF after vector {vec}; log {log}")

    out = {"arcs": [{"delay": [], "trans": [], "energy": []} for _ in arcs],
           "cap": {}, "settle": settle}
    integrate = getattr(np, "trapezoid", None) or getattr(np, "trapz")
    qsum = {}
    for j, load in enumerate(loads):
        base = 1 + j * ncol
        vz, idd = arr[:, base], arr[:, base + 1]
        iin = {p: arr[:, base + 2 + k] for k, p in enumerate(ins)}
        for (vec, chg, arc, z), (ta, tb, r) in zip(steps, times):
            if chg is None:
                continue
            p = ins[chg]
            i0, i1 = np.searchsorted(tt, ta), np.searchsorted(tt, tb)
            if j == 0 and arc is not None:
                q = -float(integrate(iin[p][i0:i1 + 1], tt[i0:i1 + 1]))
                d = "rise" if vec[chg] else "fall"
                qsum.setdefault((p, d), []).append(abs(q) / vd)
            if arc is None:
                continue
            rising = z == 1
            tin = ta + r / 2
            tz = _crossing(tt, vz, 0.5 * vd, ta, tb, rising)
            lo = _crossing(tt, vz, SLEW_LO * vd, ta, tb, rising)
            hi = _crossing(tt, vz, SLEW_HI * vd, ta, tb, rising)
            if None in (tz, lo, hi):
                raise NaltoError(f"{cell}: arc {arcs[arc]} at load {load}: Z did not switch; log {log}")
            b0 = max(np.searchsorted(tt, ta - 0.2e-9), 0)
            i_static = float(np.mean(idd[b0:i0 + 1])) if i0 > b0 else float(idd[i0])
            e = -float(integrate(idd[i0:i1 + 1] - i_static, tt[i0:i1 + 1])) * vd
            if rising:      # energy the supply put into the load during the step
                dv = float(np.interp(tb, tt, vz) - np.interp(ta, tt, vz))
                e -= load * 1e-12 * vd * dv
            a = out["arcs"][arc]
            a["delay"].append(float(tz - tin))
            a["trans"].append(float(abs(hi - lo)))
            a["energy"].append(e)
    out["cap"] = {f"{p}:{d}": float(np.mean(v)) for (p, d), v in qsum.items()}
    out["seconds"] = time.time() - t0
    out["cpu"] = _child_cpu() - cpu0
    return out


# ----------------------------------------------------------------- leakage

def _flatten(body, ports, j, portmap):
    """Body lines of instance j inlined at the top level: element names get
    a suffix, internal nets the prefix i<j>_, ports map through portmap.
    Returns (lines, {top-level net: kind}) with kind 'port' or 'internal'."""
    from nalto.char.bench import _node_slots
    lines, nets = [], {}
    for ln in body:
        tok = ln.split()
        if not tok or tok[0].startswith("*") or tok[0].startswith("."):
            continue
        tok[0] = f"{tok[0]}_i{j}"
        for i in _node_slots(tok):
            t = tok[i]
            if t in portmap:
                tok[i] = portmap[t]
                nets[tok[i]] = "port"
            elif t == "0":
                continue
            else:
                tok[i] = f"i{j}_{t}"
                nets[tok[i]] = "internal"
        lines.append(" ".join(tok))
    return lines, nets


def run_leakage(cell, spice, corner, run_dir=None):
    """({state label: leakage W} for every reachable (vector, Z) state, seconds).

    Two ngspice runs with one inlined instance per state (own supply):
    1. a transient walks every instance into its state by single-input
       changes from NULL and holds it; the final voltage of every net is kept;
    2. a DC operating point with DC inputs and a `.nodeset` on every net from
       run 1, so Newton starts in the held state (a hold state has two
       stable solutions; internal stack nodes would take microseconds to
       settle in a transient). Z is checked against the model in both runs.
    Leakage = VDD x supply current of the operating point."""
    import numpy as np
    from nalto.char.bench import read_subckt
    c = get_corner(corner)
    model = GateModel(parse_cell(cell).gate)
    ins = model.inputs
    states = reachable(model)
    run_dir = Path(run_dir or RUN_DIR / "char" / f"{cell}_{c.name}_leak").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    name, ports, body, others = read_subckt(spice, cell)
    body, _ = _sanitize_body(body, ports)
    vd = c.vdd
    settle = SETTLE[c.name]
    paths = [_path(model, start_state(model), s) for s in states]
    step = settle + SETUP_RAMP
    t_hold0 = settle + max(len(p) for p in paths) * step
    tstop = t_hold0 + settle
    head = [f".lib cornerMOSlv.lib {c.lib}", *others, f".temp {c.temp}"]
    tran, op, allnets = [f"* nalto leakage walk {cell} {c.name}", *head], \
        [f"* nalto leakage {cell} {c.name}", *head], []
    for j, path in enumerate(paths):
        vec = [0] * len(ins)
        waves = {p: [(0.0, 0.0)] for p in ins}
        t = t_hold0 - len(path) * step          # every walk ends at t_hold0
        for i in path:
            waves[ins[i]] += [(t, vd * vec[i]), (t + SETUP_RAMP, vd * (1 - vec[i]))]
            vec[i] = 1 - vec[i]
            t += step
        portmap = {"VDD": f"vdd_{j}", "VSS": "0", "Z": f"z_{j}",
                   **{p: f"{p.lower()}_{j}" for p in ins}}
        for p in ports:
            portmap.setdefault(p, f"nc_{p}_{j}")
        lines, nets = _flatten(body, ports, j, portmap)
        allnets += [n for n in nets if n not in ("0",)]
        for p in ins:
            tran.append(f"V{p}_{j} {p.lower()}_{j} 0 " + _pwl(waves[p]))
            op.append(f"V{p}_{j} {p.lower()}_{j} 0 DC {vd * vec[ins.index(p)]}")
        for d in (tran, op):
            d.append(f"Vdd_{j} vdd_{j} 0 DC {vd}")
            d.extend(lines)
    allnets = sorted(set(allnets))
    tran += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"save {' '.join(f'v({n})' for n in allnets)}",
             f"tran {MAX_STEP:.3e} {tstop:.6e} 0 {LEAK_MAX_STEP:.3e}",
             f"wrdata wave.txt {' '.join(f'v({n})' for n in allnets)}", "quit", ".endc", ".end"]
    t0, cpu0 = time.time(), _child_cpu()
    arr, log = _run_ngspice(tran, run_dir)
    if arr[-1, 0] < tstop * 0.999:
        raise NaltoError(f"{cell} leakage: ngspice stopped early; log {log}")
    final = {n: float(arr[-1, 1 + k]) for k, n in enumerate(allnets)}
    for j, (vec, z) in enumerate(states):
        if abs(final[f"z_{j}"] - z * vd) > 0.05 * vd:
            raise NaltoError(f"{cell} leakage walk: state {vec} Z={z} not reached "
                             f"(V={final[f'z_{j}']:.3f}); log {log}")
    op += [f".nodeset v({n})={final[n]:.6f}" for n in allnets]
    probes = [f"v(z_{j})" for j in range(len(states))] + [f"i(vdd_{j})" for j in range(len(states))]
    op += [".control", "option numdgt=10", "op"] + [f"print {p}" for p in probes] + \
        ["quit", ".endc", ".end"]
    (run_dir / "leak.cir").write_text("\n".join(op) + "\n")
    env = {**tool_env(), "OMP_NUM_THREADS": "1", "OMP_WAIT_POLICY": "passive"}
    log = run_dir / "leak.log"
    with open(log, "w") as fh:
        proc = subprocess.run([require_tool("ngspice"), "-b", "leak.cir"], stdout=fh,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=run_dir,
                              env=env, timeout=600)
    vals = {}
    for ln in log.read_text(errors="replace").splitlines():
        m = re.match(r"^\s*([vi]\([\w.]+\))\s*=\s*(\S+)", ln)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    if proc.returncode != 0 or any(p not in vals for p in probes):
        raise NaltoError(f"{cell} leakage: ngspice op failed (exit {proc.returncode}); log {log}")
    out = {}
    for j, (vec, z) in enumerate(states):
        vz = vals[f"v(z_{j})"]
        if abs(vz - z * vd) > 0.05 * vd:
            raise NaltoError(f"{cell} leakage: state {vec} Z={z} not held at the operating "
                             f"point (V={vz:.3f}); log {log}")
        out[state_label(ins, vec, z)] = -vals[f"i(vdd_{j})"] * vd
    return out, _child_cpu() - cpu0


def state_label(ins, vec, z):
    return "".join(f"{p}={b} " for p, b in zip(ins, vec)) + f"Z={z}"


# ----------------------------------------------------------------- cache

def cache_path(cell, corner):
    return CACHE_DIR / f"{cell}_{get_corner(corner).name}.json"


def load_cache(cell, corner, spice):
    p = cache_path(cell, corner)
    if not p.is_file():
        return None
    data = json.loads(p.read_text())
    if data.get("key") != netlist_key(spice, corner):
        return None
    return data


def assemble(cell, corner, spice, rows, leak, cpu_seconds):
    """Cache record from the per-slew results (rows in SLEWS order)."""
    c = get_corner(corner)
    model = GateModel(parse_cell(cell).gate)
    arcs = plan_arcs(model)
    rec = {"cell": cell, "corner": c.name, "key": netlist_key(spice, corner),
           "slews": list(SLEWS), "loads": list(LOADS), "vdd": c.vdd, "temp": c.temp,
           "cpu_seconds": round(cpu_seconds, 1), "arcs": [], "cap": {}, "leakage": leak}
    for k, a in enumerate(arcs):
        rec["arcs"].append({
            "pin": a.pin, "pin_dir": a.pin_dir, "z_dir": a.z_dir,
            "pre": list(a.pre), "z_pre": a.z_pre,
            "unate": unateness(model, a.pin),
            "delay": [r["arcs"][k]["delay"] for r in rows],
            "trans": [r["arcs"][k]["trans"] for r in rows],
            "energy": [r["arcs"][k]["energy"] for r in rows],
        })
    keys = sorted({k for r in rows for k in r["cap"]})
    for k in keys:
        vals = [r["cap"][k] for r in rows if k in r["cap"]]
        rec["cap"][k] = sum(vals) / len(vals)
    return rec


def _merge_groups(parts):
    """One per-slew result from its load-group results (in LOAD_GROUPS order)."""
    row = {"arcs": [], "cap": parts[0]["cap"], "cpu": sum(p["cpu"] for p in parts)}
    for k in range(len(parts[0]["arcs"])):
        row["arcs"].append({q: sum((p["arcs"][k][q] for p in parts), [])
                            for q in ("delay", "trans", "energy")})
    return row


def characterize_many(cells, corners=("typ", "slow"), jobs=None, ext_dir=EXT_DIR,
                      force=False, log=print):
    """Characterize (cell, corner) pairs in parallel: one ngspice job per
    (slew, load group) and one leakage job per pair; reuses build/char
    caches whose key matches. Prints a progress line per finished job.
    Returns {(cell, corner): record}; raises NaltoError listing every failure."""
    from concurrent.futures import ProcessPoolExecutor, as_completed
    from nalto.schematic.netlist import write_atomic
    out, todo = {}, []
    for cell in cells:
        spice = Path(ext_dir) / f"{cell}.spice"
        if not spice.is_file():
            raise NaltoError(f"no extracted netlist {spice}")
        for corner in corners:
            rec = None if force else load_cache(cell, corner, spice)
            if rec is not None:
                out[(cell, corner)] = rec
            else:
                todo.append((cell, corner, spice))
    if not todo:
        return out
    jobs = jobs or os.cpu_count() or 1
    ng = len(LOAD_GROUPS)
    results = {(c, k): {"parts": {}, "leak": None, "sec": 0.0} for c, k, _ in todo}
    total = len(todo) * (len(SLEWS) * ng + 1)
    done, failures = 0, []
    t_start = time.time()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {}
        for cell, corner, spice in todo:
            futs[pool.submit(run_leakage, cell, spice, corner)] = (cell, corner, None)
            for k, s in enumerate(SLEWS):
                for gi, (idx, share) in enumerate(LOAD_GROUPS):
                    run_dir = RUN_DIR / "char" / f"{cell}_{corner}_s{s:g}_g{gi}"
                    f = pool.submit(run_slew, cell, spice, corner, s, [LOADS[i] for i in idx],
                                    run_dir, SETTLE[corner] * share)
                    futs[f] = (cell, corner, (k, gi))
        for fut in as_completed(futs):
            cell, corner, k = futs[fut]
            r = results[(cell, corner)]
            done += 1
            try:
                res = fut.result()
            except NaltoError as exc:
                failures.append(f"{cell} {corner}: {exc}")
                log(f"[{done}/{total}] {cell} {corner}: FAILED: {exc}")
                continue
            if k is None:
                r["leak"], sec = res
                what = "leakage"
            else:
                r["parts"][k] = res
                sec = res["cpu"]
                what = f"slew {SLEWS[k[0]]} ns, loads {LOADS[LOAD_GROUPS[k[1]][0][0]]}.." \
                       f"{LOADS[LOAD_GROUPS[k[1]][0][-1]]} pF"
            r["sec"] += sec
            log(f"[{done}/{total}] {cell} {corner} {what}: {sec:.1f} s CPU "
                f"(elapsed {time.time() - t_start:.0f} s)")
            if r["leak"] is not None and len(r["parts"]) == len(SLEWS) * ng:
                rows = [_merge_groups([r["parts"][(k2, g)] for g in range(ng)])
                        for k2 in range(len(SLEWS))]
                spice = Path(ext_dir) / f"{cell}.spice"
                rec = assemble(cell, corner, spice, rows, r["leak"], r["sec"])
                write_atomic(cache_path(cell, corner), json.dumps(rec, indent=1) + "\n")
                out[(cell, corner)] = rec
                log(f"    {cell} {corner}: characterized, {r['sec']:.1f} s of ngspice CPU")
    if failures:
        raise NaltoError("characterization failed: " + "; ".join(failures))
    return out


CORNER_NAMES = tuple(CORNERS)
