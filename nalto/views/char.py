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

Slew: 20-80 % of VDD, like the kit's Liberty (linear ramp of slew/0.6).
Delay: 50 % of the input to 50 % of Z. Transition: 20-80 % time of Z.
Internal energy: supply energy of the instance over the step, less the
leakage of the arc's pre-state (from run_leakage) over the step, less
C_load*VDD*dV(Z) on a Z rise (the energy the supply put into the load, which
a tool counts as switching power). Pin capacitance: the charge the input
source delivers over the edge divided by VDD, mean over the slews at the
smallest load (rise and fall separately). Leakage: see run_leakage.

Runs
----
Per cell and corner: the leakage run, then one run per output load (7),
each with one DUT instance that walks every input slew in turn (events()):
for each slew, for each arc, single-input setup flips (SETUP_RAMP_PS ramps)
bring it from where it is to the arc's pre-state, then the measured flip
ramps with that slew. One instance per run because the instances of a run
share its time points, so each would pay for the others' edges.

A step lasts until Z is within SETTLED (0.5 %) of its rail, then REST_PS
more so that internal nodes come to rest before the next edge. The Z part
is sized from measured transitions: at the two smallest loads it is the ramp
plus SETTLE0_PS; at every further load it is the time Z took at the two
previous loads, extrapolated linearly in load, times MARGIN. Every step is
checked (a switching step must bring Z within SETTLED of its model rail
before its rest, every step must leave Z within 5 % of it at its end); a
run that fails is repeated with the Z parts doubled, at most 3 times.

Solver: one thread (`set num_threads=1` in the run's .spiceinit: ngspice
sets two OpenMP threads itself whatever OMP_NUM_THREADS says), fixed
options SOLVER and MAX_STEP. The time steps come from
the truncation-error control: the default chgtol (1e-14 C, more than a cell
node holds) switches it off, 1e-15 with trtol 0.1 makes it resolve the
edges, and the 0.5 ns cap only bounds the quiet stretches; crossings are
read on a monotone cubic (PCHIP) through the time points. How close the
tables come to an independent simulation is checked by `make test`: one
bench re-simulation per cell and corner (nalto.char.bench, its own deck and
measurement) must agree with the table within 10 % on every shared arc
(tests/test_views.py, test_liberty_agrees_with_bench).

Determinism: the same netlist_key gives the same record on every run and
machine load. Magic writes its coupling capacitors in another order on every
extraction, so the DUT goes into each deck in the canonical order of
canonical_netlist, elements named by position; every time is a whole
picosecond; a deck holds nothing but what the key covers (no paths); ngspice
runs one thread with fixed options, and every limit is a count (the
subprocess timeout is a safety net that fails). Every number of the record
is rounded to SIG_DIGITS (4) significant digits: the method is within a few
0.1 % of the reference, so a fifth digit would be noise.
"""
import hashlib
import json
import math
import shutil
import subprocess
import tempfile
import time
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from nalto.char.bench import _sanitize_body, get_corner, pwl_text, read_subckt
from nalto.logic.gates import parse_cell
from nalto.logic.model import GateModel
from nalto.paths import (BUILD, EXT_DIR, RUN_DIR, NaltoError, cpus, require_tool, tool_env,
                         write_spiceinit)

CHAR_VERSION = 6            # bump when the method changes (invalidates caches)
CACHE_DIR = BUILD / "char"
SIG_DIGITS = 4

# Axes as in the kit's TIMING_DELAY_7x7ds1 template (ns, pF).
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
SLEW_LO, SLEW_HI = 0.2, 0.8                 # slew thresholds (fraction of VDD)
SETUP_RAMP_PS = 31                          # setup flips: the fastest slew's ramp
REST_PS = {"typ": 1000, "slow": 2000}       # after Z settled: internal nodes
SETTLE0_PS = {"typ": 1500, "slow": 2500}    # Z part (after the ramp) at the two smallest loads
SETTLED = 0.005                             # Z within 0.5 % of its rail: switching done
MARGIN = 1.25                               # on the extrapolated Z time
TRIES = 4                                   # first run and three doublings
SOLVER = "reltol=1e-3 chgtol=1e-15 trtol=0.1"
TSTEP, MAX_STEP = 10e-12, 0.5e-9
LEAK_HOLD = 1e-3                            # leakage: hold after the walk (s)
LEAK_SOLVER = "method=gear abstol=1e-15"
GRID_PS = 10                                # step lengths: whole multiples


@dataclass(frozen=True)
class ArcPlan:
    pin: str
    pin_dir: str            # 'rise' / 'fall' of the pin
    z_dir: str              # 'rise' / 'fall' of Z
    pre: tuple              # input vector before the flip (over model.inputs)
    z_pre: int


@dataclass(frozen=True)
class Event:
    """One step of a run: input `pin` (an index) ramps at its start."""
    vec: tuple              # input vector after the step
    pin: int                # None for the start (NULL)
    arc: int                # index into plan_arcs, or None for a setup step
    slew: int               # index into SLEWS for a measured step, else None
    z: int                  # model Z after the step
    z_before: int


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


def events(model, arcs) -> list:
    """The steps of every run: the NULL start, then for every slew, for every
    arc, the setup flips from the current state to the arc's pre-state and
    the measured flip."""
    cur = start_state(model)
    out = [Event(cur[0], None, None, None, cur[1], cur[1])]
    for s in range(len(SLEWS)):
        for k, a in enumerate(arcs):
            for i in _path(model, cur, (a.pre, a.z_pre)):
                v2 = _flip(cur[0], i)
                nxt = (v2, _nz(model, v2, cur[1]))
                out.append(Event(v2, i, None, None, nxt[1], cur[1]))
                cur = nxt
            i = model.inputs.index(a.pin)
            v2 = _flip(cur[0], i)
            nxt = (v2, _nz(model, v2, cur[1]))
            out.append(Event(v2, i, k, s, nxt[1], cur[1]))
            cur = nxt
    return out


# ----------------------------------------------------------------- netlist

def netlist_key(spice: Path, corner) -> str:
    """Hash of what the tables depend on: the netlist body, corner, axes, method."""
    c = get_corner(corner)
    h = hashlib.sha256()
    h.update(canonical_netlist(spice).encode())
    h.update(json.dumps([CHAR_VERSION, c.lib, c.vdd, c.temp, SLEWS, LOADS, SLEW_LO, SLEW_HI,
                         SETUP_RAMP_PS, REST_PS[c.name], SETTLE0_PS[c.name], SETTLED, MARGIN,
                         GRID_PS, SOLVER, TSTEP, MAX_STEP, LEAK_HOLD, LEAK_SOLVER,
                         SIG_DIGITS]).encode())
    return h.hexdigest()[:16]


def _canonical(spice: Path):
    """(name, sorted ports, sorted element lines without names): capacitor
    nodes sorted, everything else as Magic wrote it."""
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
    return name, sorted(ports), sorted(lines), others


def canonical_netlist(spice: Path) -> str:
    """The netlist as a sorted multiset of element lines without element
    names (capacitor nodes sorted): Magic writes its coupling capacitors in
    a different order on every run, so the raw text cannot be hashed."""
    name, ports, lines, _ = _canonical(spice)
    return f"{name} {' '.join(ports)}\n" + "\n".join(lines) + "\n"


def dut_subckt(spice: Path, cell: str):
    """(name, ports, text) of the DUT as a .subckt in canonical order: ports
    sorted, element lines sorted, named by kind and position. The same
    netlist_key gives the same text whatever order Magic wrote."""
    name, ports, lines, others = _canonical(spice)
    if name != cell:
        raise NaltoError(f"{spice}: last subckt is {name}, not {cell}")
    if others or any(ln.startswith(".") for ln in lines):
        raise NaltoError(f"{spice}: expected one flat .subckt {cell}")
    count, body = {}, []
    for ln in lines:
        kind, rest = ln.split(" ", 1)
        count[kind] = count.get(kind, 0) + 1
        body.append(f"{kind}{count[kind] - 1} {rest}")
    body, _ = _sanitize_body(body, ports)
    text = f".subckt {name} {' '.join(ports)}\n" + "\n".join(body) + "\n.ends\n"
    return name, ports, text


def _child_cpu():
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _ngspice(deck_lines, run_dir: Path, timeout=1800):
    """Run one deck in run_dir (its own .spiceinit: the kit's, one thread).
    The timeout is a safety net only: reaching it is a failure."""
    ngspice = require_tool("ngspice")
    data = run_dir / "wave.txt"
    data.unlink(missing_ok=True)            # a rerun must not read the last run's waves
    (run_dir / "deck.cir").write_text("\n".join(deck_lines) + "\n")
    write_spiceinit(run_dir)
    env = {**tool_env(), "OMP_NUM_THREADS": "1", "OMP_WAIT_POLICY": "passive"}
    log = run_dir / "ngspice.log"
    with open(log, "w") as fh:
        try:
            proc = subprocess.run([ngspice, "-b", "deck.cir"], stdout=fh, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, cwd=run_dir, env=env, timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            raise NaltoError(f"ngspice timed out; log {log}") from exc
    if proc.returncode != 0 or not data.is_file():
        raise NaltoError(f"ngspice failed (exit {proc.returncode}); log {log}")
    import numpy as np
    return np.loadtxt(data, skiprows=1, ndmin=2), log


def _pwl(points_ps):
    """PWL source text from [(time ps, volts)], times as exact picoseconds."""
    return pwl_text([f"{t}e-12 {v:g}" for t, v in points_ps])


def _control(saves, tstop, solver_max_step):
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
            f"save {' '.join(saves)}",
            f"tran {TSTEP:.3e} {tstop:.6e} 0 {solver_max_step:.3e}",
            f"wrdata wave.txt {' '.join(saves)}", "quit", ".endc", ".end"]


# ----------------------------------------------------------------- waveforms

def _crossing(tt, sig, level, ta, tb, rising):
    """First crossing of `level` in [ta, tb], on the monotone cubic (PCHIP,
    Fritsch-Carlson slopes) through the time points; None if none."""
    import numpy as np
    i0, i1 = np.searchsorted(tt, ta), np.searchsorted(tt, tb)
    for i in range(max(i0, 1), min(i1 + 1, len(tt))):
        a, b = sig[i - 1], sig[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            break
    else:
        return None
    t0, h = tt[i - 1], tt[i] - tt[i - 1]
    m0, m1 = _pchip_slope(tt, sig, i - 1) * h, _pchip_slope(tt, sig, i) * h

    def f(u):           # cubic Hermite on [t(i-1), t(i)] minus the level
        return ((2 * u ** 3 - 3 * u ** 2 + 1) * a + (u ** 3 - 2 * u ** 2 + u) * m0
                + (3 * u ** 2 - 2 * u ** 3) * b + (u ** 3 - u ** 2) * m1 - level)
    lo, hi, flo = 0.0, 1.0, f(0.0)
    for _ in range(50):          # bisection: the cubic is monotone on the interval
        mid = (lo + hi) / 2
        fm = f(mid)
        if (fm < 0) == (flo < 0):
            lo, flo = mid, fm
        else:
            hi = mid
    return float(t0 + (lo + hi) / 2 * h)


def _pchip_slope(tt, y, k):
    n = len(tt)
    if k == 0 or k == n - 1:
        j0, j1 = max(k - 1, 0), min(k + 1, n - 1)
        return (y[j1] - y[j0]) / (tt[j1] - tt[j0])
    h0, h1 = tt[k] - tt[k - 1], tt[k + 1] - tt[k]
    d0, d1 = (y[k] - y[k - 1]) / h0, (y[k + 1] - y[k]) / h1
    if d0 * d1 <= 0:
        return 0.0
    w1, w2 = 2 * h1 + h0, h1 + 2 * h0
    return (w1 + w2) / (w1 / d0 + w2 / d1)


def _integral(tt, y, ta, tb):
    """Trapezoid integral of the piecewise-linear y over [ta, tb]."""
    import numpy as np
    inner = (tt > ta) & (tt < tb)
    t = np.concatenate(([ta], tt[inner], [tb]))
    v = np.concatenate(([np.interp(ta, tt, y)], y[inner], [np.interp(tb, tt, y)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


# ----------------------------------------------------------------- one load

class _Short(NaltoError):
    """A step was too short for Z: the run is repeated with longer steps."""


def _ramp_ps(ev):
    if ev.pin is None:
        return 0
    return SETUP_RAMP_PS if ev.slew is None else round(SLEWS[ev.slew] / (SLEW_HI - SLEW_LO) * 1000)


def _grid(ps):
    return int(math.ceil(ps / GRID_PS - 1e-9)) * GRID_PS


def step_lengths(evs, zpart_ps, corner):
    """Length (ps) of every step: the Z part (switching steps) or the ramp,
    then the rest."""
    rest = REST_PS[get_corner(corner).name]
    return [_grid(max(_ramp_ps(ev), zpart_ps[k]) + rest) for k, ev in enumerate(evs)]


def run_load(cell, spice, corner, load, zpart_ps, run_dir, i_static):
    """One ngspice run: one DUT instance into `load` pF walks events().
    zpart_ps: per step, the time (ps) Z may take to settle (0 when Z holds);
    i_static: {arc: static current (A) the supply gives the arc's pre-state}.
    Returns {'delay'|'trans'|'energy': {(arc, slew): value},
    'cap': {(pin, dir): [C per measured edge]}, 'tz': [s per step or None]};
    raises _Short when a step was too short for Z."""
    c = get_corner(corner)
    model = GateModel(parse_cell(cell).gate)
    evs = events(model, plan_arcs(model))
    ins = model.inputs
    name, ports, subckt = dut_subckt(spice, cell)
    for p in ins + ["Z", "VDD", "VSS"]:
        if p not in ports:
            raise NaltoError(f"{spice}: subckt {name} has no port {p} (ports {ports})")
    vd = c.vdd
    lengths = step_lengths(evs, zpart_ps, c.name)
    starts = [sum(lengths[:k]) for k in range(len(evs))]
    tstop_ps = starts[-1] + lengths[-1]
    deck = [f"* nalto char {cell} {c.name} load {load:g} pF", f".lib cornerMOSlv.lib {c.lib}",
            f".temp {c.temp}", f".options {SOLVER}", subckt.rstrip()]
    for i, p in enumerate(ins):
        pts, v = [(0, 0.0)], 0.0
        for ev, ta in zip(evs, starts):
            if ev.pin == i:
                nv = vd * ev.vec[i]
                pts += [(ta, v), (ta + _ramp_ps(ev), nv)]
                v = nv
        deck.append(f"V{p} in_{p.lower()} 0 " + _pwl(pts))
    net = {"VDD": "vdd", "VSS": "0", "Z": "z", **{p: f"in_{p.lower()}" for p in ins}}
    deck += [f"Vdd vdd 0 DC {vd}",
             f"Xdut {' '.join(net.get(p, f'nc_{p}') for p in ports)} {name}",
             f"Cload z 0 {load:g}p"]
    saves = ["v(z)", "i(vdd)"] + [f"i(v{p.lower()})" for p in ins]
    deck += _control(saves, tstop_ps * 1e-12, MAX_STEP)
    (run_dir / "steps.json").write_text(json.dumps({"start_ps": starts, "length_ps": lengths}))
    arr, log = _ngspice(deck, run_dir)
    if arr[-1, 0] < tstop_ps * 1e-12 * 0.999:
        raise NaltoError(f"{cell} {c.name}: ngspice stopped early; log {log}")
    return _measure(cell, c, evs, starts, lengths, arr, load, i_static, log)


def _measure(cell, c, evs, starts, lengths, arr, load, i_static, log):
    """run_load's results from the waves: time, v(z), i(vdd), i(v<pin>)..."""
    import numpy as np
    ins = GateModel(parse_cell(cell).gate).inputs
    vd = c.vdd
    tt, vz, idd = arr[:, 0], arr[:, 1], arr[:, 2]
    iin = {p: arr[:, 3 + k] for k, p in enumerate(ins)}
    rest = REST_PS[c.name] * 1e-12
    out = {"delay": {}, "trans": {}, "energy": {}, "cap": {}, "tz": []}
    for k, ev in enumerate(evs):
        ta, tb = starts[k] * 1e-12, (starts[k] + lengths[k]) * 1e-12
        r = _ramp_ps(ev) * 1e-12
        v_end = float(np.interp(tb, tt, vz))
        if abs(v_end - ev.z * vd) > 0.05 * vd:
            raise _Short(f"{cell} {c.name} load {load} pF: Z={v_end:.3f} V at the end of step {k} "
                         f"(vector {ev.vec}, model Z={ev.z}); log {log}")
        if ev.z == ev.z_before:
            out["tz"].append(None)
            continue
        rising = ev.z == 1
        level = (1 - SETTLED) * vd if rising else SETTLED * vd
        tz = _crossing(tt, vz, level, ta, tb, rising)
        if tz is None or tz > tb - rest:
            raise _Short(f"{cell} {c.name} load {load} pF: Z not within {SETTLED * 100:g} % of its rail "
                         f"before the rest of step {k} (vector {ev.vec}); log {log}")
        out["tz"].append(tz - ta)
        if ev.arc is None:
            continue
        key = (ev.arc, ev.slew)
        t50 = _crossing(tt, vz, 0.5 * vd, ta, tb, rising)
        lo = _crossing(tt, vz, SLEW_LO * vd, ta, tb, rising)
        hi = _crossing(tt, vz, SLEW_HI * vd, ta, tb, rising)
        out["delay"][key] = t50 - (ta + r / 2)
        out["trans"][key] = abs(hi - lo)
        e = -_integral(tt, idd, ta, tb) * vd - i_static[ev.arc] * vd * (tb - ta)
        if rising:          # energy the supply put into the load during the step
            e -= load * 1e-12 * vd * (v_end - float(np.interp(ta, tt, vz)))
        out["energy"][key] = e
        p = ins[ev.pin]
        q = -_integral(tt, iin[p], ta, tb)
        out["cap"].setdefault((p, "rise" if ev.vec[ev.pin] else "fall"), []).append(abs(q) / vd)
    return out


def _zparts(evs, corner, prev=None, loads=None):
    """Z part (ps) per step: ramp + SETTLE0 at the two smallest loads;
    else from the Z times of the two previous loads (prev: two run_load
    results at loads[0], loads[1]), extrapolated to loads[2]."""
    settle0 = SETTLE0_PS[get_corner(corner).name]
    out = []
    for k, ev in enumerate(evs):
        if ev.z == ev.z_before:
            out.append(0)
        elif prev is None:
            out.append(_ramp_ps(ev) + settle0)
        else:
            (t0, t1), (l0, l1, l2) = (p["tz"][k] for p in prev), loads
            slope = max(0.0, (t1 - t0) / (l1 - l0))
            out.append(_grid(MARGIN * (t1 + slope * (l2 - l1)) * 1e12))
    return out


# ----------------------------------------------------------------- leakage

def run_leakage(cell, spice, corner, run_dir):
    """{state label: leakage W} for every reachable (vector, Z) state.

    One ngspice run with one DUT instance per state (own supply): each walks
    into its state by single-input flips from NULL (flip k of every walk at
    the same time, REST apart), then holds it for LEAK_HOLD (1 ms: floating
    stack nodes settle in microseconds; the time steps grow geometrically,
    so the hold costs a few dozen points). Gear integration: trapezoidal
    capacitor currents ring at large steps, Gear's settle to DC. Z is
    checked against the model right after the walk and at the end. Leakage
    = VDD x supply current at the end. A transient, not an operating point:
    a held state has two stable solutions, and a transient cannot leave the
    one it is in."""
    import numpy as np
    c = get_corner(corner)
    model = GateModel(parse_cell(cell).gate)
    ins = model.inputs
    states = reachable(model)
    name, ports, subckt = dut_subckt(spice, cell)
    vd = c.vdd
    paths = [_path(model, start_state(model), s) for s in states]
    step = SETUP_RAMP_PS + REST_PS[c.name]
    t_hold0 = REST_PS[c.name] + max(len(p) for p in paths) * step
    deck = [f"* nalto leakage {cell} {c.name}", f".lib cornerMOSlv.lib {c.lib}",
            f".temp {c.temp}", f".options {LEAK_SOLVER}", subckt.rstrip()]
    for j, path in enumerate(paths):
        vec = [0] * len(ins)
        waves = {p: [(0, 0.0)] for p in ins}
        for k, i in enumerate(path):            # flip k of every walk at the same time
            t = REST_PS[c.name] + k * step
            waves[ins[i]] += [(t, vd * vec[i]), (t + SETUP_RAMP_PS, vd * (1 - vec[i]))]
            vec[i] = 1 - vec[i]
        net = {"VDD": f"vdd_{j}", "VSS": "0", "Z": f"z_{j}", **{p: f"{p.lower()}_{j}" for p in ins}}
        deck += [f"V{p}_{j} {p.lower()}_{j} 0 " + _pwl(waves[p]) for p in ins]
        deck += [f"Vdd_{j} vdd_{j} 0 DC {vd}",
                 f"X{j} {' '.join(net.get(p, f'nc_{p}_{j}') for p in ports)} {name}"]
    saves = [f"v(z_{j})" for j in range(len(states))] + [f"i(vdd_{j})" for j in range(len(states))]
    tstop = t_hold0 * 1e-12 + LEAK_HOLD
    deck += _control(saves, tstop, LEAK_HOLD)
    arr, log = _ngspice(deck, run_dir)
    tt = arr[:, 0]
    if tt[-1] < tstop * 0.999:
        raise NaltoError(f"{cell} leakage: ngspice stopped early; log {log}")
    out = {}
    for j, (vec, z) in enumerate(states):
        for when in (t_hold0 * 1e-12 + REST_PS[c.name] * 1e-12, tt[-1]):
            v = float(np.interp(when, tt, arr[:, 1 + j]))
            if abs(v - z * vd) > 0.05 * vd:
                raise NaltoError(f"{cell} leakage: state {vec} Z={z} not held at "
                                 f"{when * 1e9:.1f} ns (V={v:.3f}); log {log}")
        out[state_label(ins, vec, z)] = -float(arr[-1, 1 + len(states) + j]) * vd
    return out


def state_label(ins, vec, z):
    return "".join(f"{p}={b} " for p, b in zip(ins, vec)) + f"Z={z}"


# ----------------------------------------------------------------- one cell

def _sig(x):
    return float(f"{x:.{SIG_DIGITS}g}")


def characterize(cell, corner, spice, run_root=None):
    """(cache record, ngspice CPU seconds) of one cell at one corner: the
    leakage run, then the seven load runs (each sized from the two before)."""
    c = get_corner(corner)
    cpu0 = _child_cpu()
    model = GateModel(parse_cell(cell).gate)
    arcs = plan_arcs(model)
    evs = events(model, arcs)
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    root = Path(run_root) if run_root else Path(tempfile.mkdtemp(prefix=f"char_{cell}_{c.name}_",
                                                                   dir=RUN_DIR))
    leak_dir = root / "leakage"
    leak_dir.mkdir(parents=True, exist_ok=True)
    leak = run_leakage(cell, spice, c.name, leak_dir)
    # an arc's energy leaves out the leakage of its pre-state over the step
    i_static = {k: leak[state_label(model.inputs, a.pre, a.z_pre)] / c.vdd
                for k, a in enumerate(arcs)}
    results = []
    for j, load in enumerate(LOADS):
        run_dir = root / f"load{j}"
        run_dir.mkdir(parents=True, exist_ok=True)
        zpart = _zparts(evs, c.name) if j < 2 else \
            _zparts(evs, c.name, results[j - 2:j], LOADS[j - 2:j + 1])
        for attempt in range(TRIES):
            try:
                results.append(run_load(cell, spice, c.name, load, zpart, run_dir, i_static))
                break
            except _Short as exc:
                if attempt == TRIES - 1:
                    raise NaltoError(f"still too short after {TRIES - 1} doublings: {exc}") from None
                zpart = [2 * z for z in zpart]
    rec = {"cell": cell, "corner": c.name, "key": netlist_key(spice, c.name),
           "slews": list(SLEWS), "loads": list(LOADS), "vdd": c.vdd, "temp": c.temp,
           "arcs": [], "cap": {}, "leakage": {k: _sig(v) for k, v in leak.items()}}
    for k, a in enumerate(arcs):
        rec["arcs"].append({
            "pin": a.pin, "pin_dir": a.pin_dir, "z_dir": a.z_dir,
            "pre": list(a.pre), "z_pre": a.z_pre, "unate": unateness(model, a.pin),
            **{q: [[_sig(r[q][(k, s)]) for r in results] for s in range(len(SLEWS))]
               for q in ("delay", "trans", "energy")}})
    for (p, d), vals in sorted(results[0]["cap"].items()):
        rec["cap"][f"{p}:{d}"] = _sig(sum(vals) / len(vals))
    if run_root is None:
        shutil.rmtree(root, ignore_errors=True)
    return rec, _child_cpu() - cpu0


# ----------------------------------------------------------------- cache

def cache_path(cell, corner):
    return CACHE_DIR / f"{cell}_{get_corner(corner).name}.json"


def load_cache(cell, corner, spice):
    p = cache_path(cell, corner)
    if not p.is_file():
        return None
    rec = json.loads(p.read_text()).get("record")
    if rec is None or rec.get("key") != netlist_key(spice, corner):
        return None
    return rec


def _cost(cell):
    """Relative cost of a cell's characterization (for the order of the pool)."""
    model = GateModel(parse_cell(cell).gate)
    return len(events(model, plan_arcs(model))) * len(model.inputs)


def characterize_many(cells, corners=("typ", "slow"), jobs=None, ext_dir=EXT_DIR,
                      force=False, log=print):
    """Characterize (cell, corner) pairs in parallel, one process per pair
    (largest first; default: one worker per core this process may use),
    reusing build/char caches whose key matches; a progress line per
    finished pair. Returns {(cell, corner): record}; raises NaltoError
    listing every failure."""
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
    if out:
        log(f"characterization: {len(out)} cell-corners from build/char, {len(todo)} to simulate")
    if not todo:
        return out
    todo.sort(key=lambda t: -_cost(t[0]))
    jobs = jobs or cpus()
    failures, cpu_total, t_start = [], 0.0, time.time()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(characterize, cell, corner, spice): (cell, corner)
                for cell, corner, spice in todo}
        for done, fut in enumerate(as_completed(futs), 1):
            cell, corner = futs[fut]
            try:
                rec, cpu = fut.result()
            except NaltoError as exc:
                failures.append(f"{cell} {corner}: {exc}")
                log(f"[{done}/{len(todo)}] {cell} {corner}: FAILED: {exc}")
                continue
            cpu_total += cpu
            write_atomic(cache_path(cell, corner),
                         json.dumps({"record": rec, "cpu_seconds": round(cpu, 2)}, indent=1) + "\n")
            out[(cell, corner)] = rec
            log(f"[{done}/{len(todo)}] {cell} {corner}: {cpu:.1f} s of ngspice CPU "
                f"(elapsed {time.time() - t_start:.0f} s)")
    log(f"characterization: {len(todo) - len(failures)} cell-corners, {cpu_total:.0f} s of "
        f"ngspice CPU, {time.time() - t_start:.0f} s elapsed on {jobs} workers")
    if failures:
        raise NaltoError("characterization failed: " + "; ".join(failures))
    return out

