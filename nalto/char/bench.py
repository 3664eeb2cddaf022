"""ngspice functional + timing bench for one cell netlist (extracted or schematic).

The walk
--------
Inputs change one at a time. Starting from NULL (all inputs 0) the walk covers
every reachable (input vector, Z) state and every single-input flip out of it
(a covering walk over the model's state graph): so every DATA vector that sets
Z from NULL, every flip while Z holds, and the way back to NULL. It ends at
NULL, then runs two energy operations: the smallest input set that raises Z is
applied at once and removed at once (DATA then NULL) twice; the second one is
the `energy per op` (supply energy of the DUT's VDD, load included, over that
whole DATA+NULL window).

Checks
------
- At the end of every step V(Z) must be > 0.9 VDD (model 1) or < 0.1 VDD
  (model 0).
- In a step where the model keeps Z, V(Z) must never cross VDD/2 (no glitch).

Held nodes
----------
A node left floating by a missing hold/keeper transistor keeps its charge for
hundreds of ns in ngspice, so a plain walk passes a broken cell. This bench
*stresses* instead of waiting: late in every walk step (after the outputs
settled) each stressed net inside the cell is pushed towards VDD/2 by a
current source of `stress_i` (default 3 uA, I = stress_i*tanh((V-VDD/2)/50mV),
so it is constant until the node nears mid-rail). 3 uA is far below what a hold
stack or keeper delivers: a driven node moves by tens of mV (3 uA x its
driver's on-resistance); a floating one (a few fF) reaches mid-rail within
about a ns and Z then fails the 0.1/0.9 VDD check. Checked on a schematic
TH22: the static one passes, the one without hold transistors fails every
hold step at typ and slow (tests/test_bench.py); without the stress it passes. Stressed nets: by default every net inside the cell that
drives a transistor gate (ports excluded); `stress_nets` names them instead.
The stress is off while delays and energy are measured (it only runs after
`settle` in each step and never in the energy operations).

Timing: TPLH/TPHL from the 50% crossing of the last input edge at the DUT pin
to the 50% crossing of Z, for each step where the model changes Z. Inputs are
PWL ramps with the given 10-90% slew, or (driver='buf') those ramps through a
kit sg13g2_buf_1 on its own supply; load 10 fF on Z. Corners: 'typ' mos_tt
1.20 V 25 C, 'slow' mos_ss 1.08 V 125 C. Transient max step 10 ps.

Usage:
    python -m nalto.char.bench <cell> [--spice=FILE] [--gate=G] [--corner=typ|slow]
           [--driver=pwl|buf] [--slew=PS] [--out=Z]

<cell>'s netlist defaults to build/ext/<cell>.spice; the model is the NCL gate
of the cell name (nalto.logic.model.GateModel) unless --gate names one of the
NCL gates or one of and2 or2 nand2 nor2 inv buf. RST (reset variants) is
walked like an input. Prints TPLH/TPHL/energy; exits 1 on a functional failure.
"""
import math
import re
import subprocess
import sys
import time
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from nalto.paths import (EXT_DIR, RUN_DIR, NaltoError, require_tool, stdcell, tool_env,
                         write_spiceinit)


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str
    vdd: float
    temp: float


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25.0),
    "slow": Corner("slow", "mos_ss", 1.08, 125.0),
}


def get_corner(corner) -> Corner:
    if isinstance(corner, Corner):
        return corner
    try:
        return CORNERS[corner]
    except (KeyError, TypeError):
        raise NaltoError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})") from None


@dataclass
class Step:
    index: int
    t0: float               # input edge start
    t1: float               # end of step (next edge start)
    vector: dict
    changed: list           # input pins that change at t0
    expected: int
    kind: str = "walk"      # init / walk / energy


@dataclass
class Mismatch:
    step: int
    vector: dict
    expected: int
    got: str                # '0', '1', 'X' (between thresholds) or 'glitch'
    v_z: float
    nets: dict = field(default_factory=dict)    # watched net -> (V at start, V at end)

    def __iter__(self):     # (step, expected, got) unpacking
        return iter((self.step, self.expected, self.got))


@dataclass
class Arc:
    step: int
    pin: str
    direction: str          # 'rise' / 'fall' of Z
    delay: float


@dataclass
class BenchResult:
    cell: str
    corner: str
    passed: bool
    mismatches: list = field(default_factory=list)
    tplh: list = field(default_factory=list)        # seconds
    tphl: list = field(default_factory=list)
    arcs: list = field(default_factory=list)
    energy_per_op: float = None                     # joules
    steps: list = field(default_factory=list)
    log: Path = None
    deck: Path = None
    stressed: list = field(default_factory=list)
    seconds: float = 0.0

    def summary(self) -> str:
        def ps(xs):
            return ", ".join(f"{x * 1e12:.1f}" for x in xs) or "-"
        lines = [f"bench {self.cell} @ {self.corner}: {'PASS' if self.passed else 'FAIL'} "
                 f"({len(self.steps)} steps, {len(self.mismatches)} mismatches, "
                 f"{self.seconds:.1f} s)"]
        if self.tplh:
            lines.append(f"  TPLH ps: max {max(self.tplh) * 1e12:.1f}  [{ps(self.tplh)}]")
        if self.tphl:
            lines.append(f"  TPHL ps: max {max(self.tphl) * 1e12:.1f}  [{ps(self.tphl)}]")
        if self.energy_per_op is not None:
            lines.append(f"  energy/op: {self.energy_per_op * 1e15:.2f} fJ")
        lines.append(f"  stressed nets: {' '.join(self.stressed) or '-'}")
        for m in self.mismatches[:20]:
            lines.append(f"  MISMATCH step {m.step} {m.vector}: expected {m.expected}, "
                         f"got {m.got} (V(Z)={m.v_z:.3f})")
        lines.append(f"  log: {self.log}")
        return "\n".join(lines)


# ----------------------------------------------------------------- the walk

def make_walk(inputs, next_z: Callable):
    """[(vector tuple, changed pin indices, expected z)] from NULL back to NULL,
    covering every reachable (vector, z) state and single-input flip."""
    n = len(inputs)

    def nz(vec, z):
        return int(next_z(dict(zip(inputs, vec)), z))

    null = (0,) * n
    z = nz(null, 0)
    z = nz(null, z)
    start = (null, z)
    walk = [(null, [], z)]

    def succ(state, i):
        vec, zz = state
        v2 = tuple(b ^ (1 if j == i else 0) for j, b in enumerate(vec))
        return (v2, nz(v2, zz))

    covered = set()
    cur = start

    def bfs(goal):
        """Shortest flip path from cur to a state satisfying goal(state)."""
        prev = {cur: None}
        q = deque([cur])
        while q:
            s = q.popleft()
            if goal(s):
                path = []
                while prev[s] is not None:
                    s0, i = prev[s]
                    path.append(i)
                    s = s0
                return path[::-1]
            for i in range(n):
                t = succ(s, i)
                if t not in prev:
                    prev[t] = (s, i)
                    q.append(t)
        return None

    def take(i):
        nonlocal cur
        covered.add((cur, i))
        cur = succ(cur, i)
        walk.append((cur[0], [i], cur[1]))

    while True:
        path = bfs(lambda s: any((s, i) not in covered for i in range(n)))
        if path is None:
            break
        for i in path:
            take(i)
        i = next(i for i in range(n) if (cur, i) not in covered)
        take(i)
    for i in bfs(lambda s: s[0] == null) or []:
        take(i)
    return walk


def energy_vector(inputs, next_z, z_null):
    """Smallest input set that moves Z away from its NULL value, or None."""
    n = len(inputs)
    best = None
    for code in range(1, 2 ** n):
        vec = tuple((code >> (n - 1 - j)) & 1 for j in range(n))
        if int(next_z(dict(zip(inputs, vec)), z_null)) != z_null:
            if best is None or sum(vec) < sum(best):
                best = vec
    return best


# ----------------------------------------------------------------- netlists

_SAFE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def _joined_lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def read_subckt(path: Path, cell: str = None):
    """(name, ports, body lines, other lines) of subckt `cell` (default: the
    last .subckt of the file)."""
    lines = _joined_lines(Path(path).read_text().replace(" **FLOATING", ""))
    blocks, cur = [], None
    for ln in lines:
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt":
            cur = [ln]
        elif cur is not None:
            cur.append(ln)
            if tok and tok[0].lower() == ".ends":
                blocks.append(cur)
                cur = None
    if not blocks:
        raise NaltoError(f"{path}: no .subckt")
    pick = None
    for b in blocks:
        if cell is None or b[0].split()[1] == cell:
            pick = b
    if pick is None:
        raise NaltoError(f"{path}: no .subckt {cell}")
    name = pick[0].split()[1]
    ports = [t for t in pick[0].split()[2:] if "=" not in t]
    others = [ln for b in blocks if b is not pick for ln in b]
    return name, ports, pick[1:-1], others


def _device_gates(body):
    """Gate nets of the MOS devices of a subckt body (X or M lines)."""
    gates = set()
    for ln in body:
        tok = ln.split()
        if len(tok) >= 6 and tok[0][0] in "XxMm" and "mos" in tok[5].lower():
            gates.add(tok[2])
    return gates


def _node_slots(tok):
    """Indices of the node tokens of an element line."""
    kind = tok[0][0].upper()
    if kind == "X":
        plain = [i for i, t in enumerate(tok) if i > 0 and "=" not in t]
        return plain[:-1]               # the last plain token is the subckt name
    if kind == "M":
        return [1, 2, 3, 4]
    if kind in "CRLDVIBE":
        return [1, 2]
    return []


def _sanitize_body(body, ports):
    """Rename nets that ngspice expressions cannot name (Magic's a_45_160#,
    X.t1 ...). Returns (new body, mapping old -> new)."""
    keep = set(ports) | {"0"}
    mapping = {}
    lines = [ln.split() for ln in body]
    used = {tok[i] for tok in lines if tok and not tok[0].startswith("*")
            for i in _node_slots(tok) if i < len(tok)}
    new_body = []
    for ln, tok in zip(body, lines):
        if not tok or tok[0].startswith("*") or tok[0].startswith("."):
            new_body.append(ln)
            continue
        for i in _node_slots(tok):
            t = tok[i]
            if t in keep or _SAFE.match(t):
                continue
            if t not in mapping:
                base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", t)
                cand, k = base, 1
                while cand in used or cand in mapping.values():
                    cand, k = f"{base}_{k}", k + 1
                mapping[t] = cand
            tok[i] = mapping[t]
        new_body.append(" ".join(tok))
    return new_body, mapping


def _pwl(points):
    return pwl_text([f"{t:.6e} {v:.4f}" for t, v in points])


def pwl_text(parts):
    """PWL(...) source text from formatted "time value" pairs, continued over lines."""
    lines, cur = [], "PWL("
    for p in parts:
        if len(cur) > 70:
            lines.append(cur)
            cur = "+ "
        cur += p + " "
    lines.append(cur.rstrip() + ")")
    return "\n".join(lines)


def _wave(levels, vdd, ramp):
    """PWL points for a list of (time, level) changes starting at level 0."""
    pts = [(0.0, 0.0)]
    v = 0.0
    for t, lvl in levels:
        nv = vdd * lvl
        if nv == v:
            continue
        pts.append((t, v))
        pts.append((t + ramp, nv))
        v = nv
    return pts


# ----------------------------------------------------------------- the bench

def run_bench(subckt_file, ports, inputs, next_z: Callable, corner="typ", cell: str = None,
              output: str = "Z", vdd: str = "VDD", vss: str = "VSS", fixed: dict = None,
              load: float = 10e-15, slew: float = 50e-12, driver: str = "pwl",
              step_time: float = None, settle: float = None, stress: bool = True,
              stress_nets=None, stress_i: float = 3e-6, max_step: float = 10e-12,
              run_dir=None, timeout: float = 900, watch=(), walk=None,
              energy: bool = True) -> BenchResult:
    """Simulate the walk on `cell` (subckt in `subckt_file`, port order
    `ports`) and compare Z with next_z(inputs, z_prev) after every step.
    `watch`: internal nets (those the cell has) whose voltages at the start
    and end of a mismatching step go into the Mismatch. `walk`: another
    sequence than make_walk's, same form (starts at NULL); `energy`: False
    leaves out the energy steps."""
    c = get_corner(corner)
    if driver not in ("pwl", "buf"):
        raise NaltoError(f"unknown driver '{driver}' (pwl or buf)")
    ngspice = require_tool("ngspice")
    subckt_file = Path(subckt_file)
    if not subckt_file.is_file():
        raise NaltoError(f"netlist not found: {subckt_file}")
    name, file_ports, body, others = read_subckt(subckt_file, cell)
    ports = list(ports)
    if sorted(ports) != sorted(file_ports):
        raise NaltoError(f"{subckt_file}: .subckt {name} ports {file_ports} do not match {ports}")
    ports = file_ports                      # the file's order is the one that counts
    inputs = list(inputs)
    fixed = dict(fixed or {})
    for p in ports:
        if p not in inputs and p not in fixed and p not in (output, vdd, vss):
            raise NaltoError(f"port {p} of {name} is neither an input, the output, "
                             f"a supply nor fixed")
    for p in inputs + [output, vdd, vss] + list(fixed):
        if p not in ports:
            raise NaltoError(f"{name} has no port {p} (ports: {' '.join(ports)})")

    step_time = step_time or (4e-9 if c.name == "typ" else 8e-9)
    settle = settle or step_time / 4
    ramp = slew / 0.8                       # 10-90 % slew -> full ramp
    run_dir = Path(run_dir or RUN_DIR / "bench" / f"{name}_{c.name}").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    # derived subckt: safe net names, stress sources on an enable port
    body, mapping = _sanitize_body(body, ports)
    if stress:
        if stress_nets is None:
            targets = sorted(g for g in _device_gates(body)
                             if g not in ports and g not in ("0",))
        else:
            targets = []
            for nname in stress_nets:
                nn = mapping.get(nname, nname)
                if nn in ports or not any(nn in ln.split() for ln in body):
                    raise NaltoError(f"stress net {nname} is not an internal net of {name}")
                targets.append(nn)
    else:
        targets = []
    bench_name = f"{name}__bench"
    sub = [f".subckt {bench_name} {' '.join(ports)} nalto_stress_en"] + body
    for k, net in enumerate(targets):
        sub.append(f"Bstress{k} {net} {vss} I={stress_i:.4e}*tanh((V({net},{vss})"
                   f"-0.5*V({vdd},{vss}))/0.05)*V(nalto_stress_en,{vss})")
    sub.append(".ends")
    dut_file = run_dir / "dut.spice"
    dut_file.write_text("* derived from " + str(subckt_file) + "\n" + "\n".join(others) + "\n"
                        + "\n".join(sub) + "\n")

    # the sequence of steps
    walk = walk or make_walk(inputs, next_z)
    z_null = walk[0][2]
    steps, t = [], 0.0
    init_time = max(step_time, 2e-9)
    for k, (vec, changed, z) in enumerate(walk):
        dur = init_time if k == 0 else step_time
        steps.append(Step(k, t, t + dur, dict(zip(inputs, vec)), [inputs[i] for i in changed],
                          z, "init" if k == 0 else "walk"))
        t += dur
    ev = energy_vector(inputs, next_z, z_null) if energy else None
    energy_window = None
    if ev is not None:
        null = (0,) * len(inputs)
        zz = z_null
        for rep in range(2):
            w0 = t
            for vec in (ev, null):
                zz = int(next_z(dict(zip(inputs, vec)), zz))
                chg = [p for p, b in zip(inputs, ev) if b]
                steps.append(Step(len(steps), t, t + step_time, dict(zip(inputs, vec)), chg,
                                  zz, "energy"))
                t += step_time
            energy_window = (w0, t)
    tstop = t

    # sources
    vd = c.vdd
    src = []
    for p in inputs:
        levels = [(s.t0, s.vector[p]) for s in steps[1:]]
        node = f"s_{p}" if driver == "buf" else f"p_{p}"
        src.append(f"V_{p} {node} 0 " + _pwl(_wave(levels, vd, ramp)))
        if driver == "buf":
            src.append(f"Xdrv_{p} p_{p} s_{p} vdrv 0 sg13g2_buf_1")
    en_levels = []
    for s in steps:
        if s.kind == "walk" and stress:
            en_levels += [(s.t0 + settle, 1), (s.t1 - 0.1e-9 - 0.05e-9, 0)]
    src.append("V_stress nalto_stress_en 0 " + _pwl(_wave(en_levels, 1.0, 50e-12)))

    def net_of(p):
        if p == vdd:
            return "vdd"
        if p == vss:
            return "0"
        if p == output:
            return "z"
        if p in fixed:
            return "vdd" if fixed[p] else "0"
        return f"p_{p}"

    watched = [n for n in watch if any(mapping.get(n, n) in ln.split()[1:] for ln in body)]
    probes = ["v(z)"] + [f"v(p_{p})" for p in inputs] + ["i(v_vdd)"]
    probes += [f"v(xdut.{mapping.get(n, n).lower()})" for n in watched]
    data = run_dir / "wave.txt"
    if data.exists():
        data.unlink()
    deck = [
        f"* nalto bench {name} corner {c.name}: {c.lib} {c.vdd} V {c.temp} C",
        f".lib cornerMOSlv.lib {c.lib}",
        f".include {dut_file}",
    ]
    if driver == "buf":
        deck.append(f".include {stdcell('spice', 'sg13g2_stdcell.spice')}")
    deck += [
        f".temp {c.temp}",
        f"V_vdd vdd 0 DC {vd}",
        f"V_vdrv vdrv 0 DC {vd}",
        *src,
        f"Xdut {' '.join(net_of(p) for p in ports)} nalto_stress_en {bench_name}",
        f"Cload z 0 {load:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"tran {max_step:.3e} {tstop:.6e} 0 {max_step:.3e}",
        f"wrdata {data.name} {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]
    deck_path = run_dir / "bench.cir"
    deck_path.write_text("\n".join(deck) + "\n")
    write_spiceinit(run_dir)

    log = run_dir / "ngspice.log"
    t0 = time.time()
    with open(log, "w") as fh:
        try:
            proc = subprocess.run([ngspice, "-b", deck_path.name], stdout=fh,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  cwd=run_dir, env=tool_env(), timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            raise NaltoError(f"ngspice bench of {name} timed out; log {log}") from exc
    seconds = time.time() - t0
    if proc.returncode != 0 or not data.is_file():
        raise NaltoError(f"ngspice bench of {name} failed (exit {proc.returncode}); log {log}")

    import numpy as np
    arr = np.loadtxt(data, skiprows=1)
    if arr.ndim != 2 or arr.shape[1] != len(probes) + 1:
        raise NaltoError(f"unexpected ngspice output {data}; log {log}")
    tt = arr[:, 0]
    if tt[-1] < tstop * 0.999:
        raise NaltoError(f"ngspice stopped at {tt[-1]:.3e} s of {tstop:.3e} s; log {log}")
    vz = arr[:, 1]
    vin = {p: arr[:, 2 + k] for k, p in enumerate(inputs)}
    idd = arr[:, len(inputs) + 2]
    wave_of = {n: arr[:, len(inputs) + 3 + j] for j, n in enumerate(watched)}

    def at(sig, time_):
        return float(np.interp(time_, tt, sig))

    def crossing(sig, level, ta, tb, rising):
        """First time in [ta, tb] where sig crosses level in the direction."""
        i0, i1 = np.searchsorted(tt, ta), np.searchsorted(tt, tb)
        for i in range(max(i0, 1), min(i1 + 1, len(tt))):
            a, b = sig[i - 1], sig[i]
            if (rising and a < level <= b) or (not rising and a > level >= b):
                return tt[i - 1] + (level - a) * (tt[i] - tt[i - 1]) / (b - a)
        return None

    hi, lo, mid = 0.9 * vd, 0.1 * vd, 0.5 * vd
    res = BenchResult(cell=name, corner=c.name, passed=True, steps=steps, log=log,
                      deck=deck_path, stressed=[next((o for o, n in mapping.items() if n == x), x)
                                                for x in targets], seconds=seconds)
    prev_z, prev_ok = None, True
    for s in steps:
        n_before = len(res.mismatches)
        v_end = at(vz, s.t1 - 20e-12)
        got = "1" if v_end > hi else "0" if v_end < lo else "X"
        if got != str(s.expected):
            res.mismatches.append(Mismatch(s.index, s.vector, s.expected, got, v_end))
        elif prev_ok and prev_z is not None and s.expected == prev_z and s.kind != "init":
            # Z must not move: no crossing of VDD/2 during the step
            i0, i1 = np.searchsorted(tt, s.t0), np.searchsorted(tt, s.t1)
            seg = vz[i0:i1 + 1]
            bad = (seg.min() < mid) if s.expected else (seg.max() > mid)
            if bad:
                res.mismatches.append(Mismatch(s.index, s.vector, s.expected, "glitch",
                                               float(seg.min() if s.expected else seg.max())))
        elif prev_z is not None and s.expected != prev_z and s.changed:
            rising = s.expected == 1
            tz = crossing(vz, mid, s.t0, s.t1, rising)
            tins = []
            for p in s.changed:
                r = s.vector[p] == 1
                ti = crossing(vin[p], mid, s.t0, s.t1, r)
                if ti is not None:
                    tins.append((ti, p))
            if tz is not None and tins:
                ti, p = max(tins)
                d = tz - ti
                d = float(d)
                res.arcs.append(Arc(s.index, p, "rise" if rising else "fall", d))
                (res.tplh if rising else res.tphl).append(d)
        for m in res.mismatches[n_before:]:
            m.nets = {n: (at(w, s.t0), at(w, s.t1 - 20e-12)) for n, w in wave_of.items()}
        prev_z = s.expected
        prev_ok = len(res.mismatches) == n_before
    if energy_window is not None:
        i0, i1 = np.searchsorted(tt, energy_window[0]), np.searchsorted(tt, energy_window[1])
        # ngspice: current into the + terminal; the supply delivers -I
        p = -idd[i0:i1 + 1] * vd
        integrate = getattr(np, "trapezoid", None) or getattr(np, "trapz")
        res.energy_per_op = float(integrate(p, tt[i0:i1 + 1]))
    res.passed = not res.mismatches
    return res


# ----------------------------------------------------------------- CLI

SIMPLE = {
    "and2": (["A", "B"], lambda v, z: v["A"] & v["B"]),
    "or2": (["A", "B"], lambda v, z: v["A"] | v["B"]),
    "nand2": (["A", "B"], lambda v, z: 1 - (v["A"] & v["B"])),
    "nor2": (["A", "B"], lambda v, z: 1 - (v["A"] | v["B"])),
    "inv": (["A"], lambda v, z: 1 - v["A"]),
    "buf": (["A"], lambda v, z: v["A"]),
}


def model_for(gate: str):
    """(input pins, next_z) of a simple gate or an NCL gate name."""
    if gate in SIMPLE:
        return SIMPLE[gate]
    from nalto.logic.model import GateModel
    m = GateModel(gate)
    return m.inputs, m.next_z


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m nalto.char.bench", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("--spice", help="netlist (default build/ext/<cell>.spice)")
    ap.add_argument("--gate", help="model gate (default: from the cell name)")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--driver", default="pwl", choices=["pwl", "buf"])
    ap.add_argument("--slew", type=float, default=50.0, help="input 10-90%% slew, ps")
    ap.add_argument("--load", type=float, default=10.0, help="load on Z, fF")
    ap.add_argument("--out", default="Z", help="output pin name")
    args = ap.parse_args(argv)
    try:
        gate = args.gate
        if gate is None:
            from nalto.logic.gates import parse_cell
            gate = parse_cell(args.cell).gate.name
        inputs, nz = model_for(gate)
        spice = Path(args.spice) if args.spice else EXT_DIR / f"{args.cell}.spice"
        if not spice.is_file():
            raise NaltoError(f"netlist not found: {spice}")
        _, ports, _, _ = read_subckt(spice, args.cell)
        res = run_bench(spice, ports, inputs, nz, corner=args.corner, cell=args.cell,
                        output=args.out, driver=args.driver, slew=args.slew * 1e-12,
                        load=args.load * 1e-15)
    except NaltoError as exc:
        print(f"BENCH ERROR: {exc}", file=sys.stderr)
        return 2
    print(res.summary())
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
