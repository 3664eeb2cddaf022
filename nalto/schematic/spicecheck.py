"""Schematic-level ngspice check at the typical corner: one transient per
cell walks the model's state graph through every single-input transition
from every reachable state and compares Z after each step with the model.

A floating storage node keeps its charge for a long time in ngspice (see
toolchain.md), so after each step has settled every gate-driving net is
stressed by a small current pushing it away from the value the model says it
holds, and Z is sampled again at the end of the step. A driven node (static
network, sst keeper) barely moves; a floating node or an undersized keeper
loses it and Z goes wrong. dyn cells are not stressed: they keep their state
on charge by design."""
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from nalto.logic.gates import parse_cell
from nalto.logic.model import GateModel
from nalto.paths import RUN_DIR, NaltoError, cpus, require_tool, tool_env, write_spiceinit
from nalto.schematic.netlist import Subckt

VDD = 1.2
STEP = 4.0e-9            # per input vector: settle 1 ns, then 2.6 ns of stress
EDGE = 50e-12
STRESS = 6e-6            # A; the regular sst keeper must hold against it and the
                         # undersized test keeper must not (tests/test_schematic.py)
LOAD = 5e-15


def walk(model: GateModel) -> list:
    """Input vectors (tuples over model.inputs) from the start vector that
    cover every single-input transition from every reachable state."""
    n = len(model.inputs)
    start = tuple([0] * n)
    if model.gate.reset:
        start = start[:-1] + (1,)
    z0 = model.next_z(dict(zip(model.inputs, start)), 0)

    def nxt(state, i):
        z, v = state
        v2 = tuple(b ^ (k == i) for k, b in enumerate(v))
        return (model.next_z(dict(zip(model.inputs, v2)), z), v2)

    # all reachable states and their single-input edges
    states, todo = {(z0, start)}, [(z0, start)]
    while todo:
        s = todo.pop()
        for i in range(n):
            t = nxt(s, i)
            if t not in states:
                states.add(t)
                todo.append(t)
    left = {(s, i) for s in states for i in range(n)}
    seq, cur = [start], (z0, start)
    while left:
        free = [i for i in range(n) if (cur, i) in left]
        if free:
            left.discard((cur, free[0]))
            cur = nxt(cur, free[0])
            seq.append(cur[1])
            continue
        # shortest path to a state that still has an uncovered edge
        prev, frontier = {cur: None}, [cur]
        while frontier and not any(any((f, i) in left for i in range(n)) for f in frontier):
            new = []
            for f in frontier:
                for i in range(n):
                    t = nxt(f, i)
                    if t not in prev:
                        prev[t] = (f, i)
                        new.append(t)
            frontier = new
        goal = next(f for f in frontier if any((f, i) in left for i in range(n)))
        path = []
        while prev[goal] is not None:
            path.append(goal)
            goal = prev[goal][0]
        for s in reversed(path):
            left.discard((prev[s][0], prev[s][1]))
            seq.append(s[1])
        cur = path[0]
    return seq


def stressed_nets(sub: Subckt) -> list:
    gates = {m.g for m in sub.devices}
    return sorted(n for n in gates if n not in sub.pins) + ["Z"]


@dataclass
class Result:
    cell: str
    ok: bool
    errors: list = field(default_factory=list)
    steps: int = 0


def net_value(net: str, model: GateModel, vec: dict, z: int) -> int:
    """Value the model implies for a gate-driving net of our generators."""
    q = z ^ model.gate.inverted
    if net == "Z":
        return z
    if net == "q":
        return q
    if net == "zb":
        return 1 - q
    if net == "rstb":
        return 1 - vec["RST"]
    raise NaltoError(f"spicecheck: no expected value for net '{net}'")


def deck(sub: Subckt, style: str, model: GateModel, seq: list):
    """Deck text and the expected Z per sample: list of (time, z, vector)."""
    body = sub.spice().splitlines()
    tend = STEP * len(seq)
    states, z = [], 0
    for v in seq:
        vec = dict(zip(model.inputs, v))
        z = model.next_z(vec, z)
        states.append((vec, z))
    extra = []
    if style != "dyn":
        for net in stressed_nets(sub):
            pts = [(0, 0)]
            for j, (vec, z) in enumerate(states):
                i = -STRESS if net_value(net, model, vec, z) else STRESS
                t0 = j * STEP
                pts += [(t0 + 1.0e-9, 0), (t0 + 1.1e-9, i), (t0 + 3.7e-9, i), (t0 + 3.8e-9, 0)]
            extra.append(f"Is_{net} VDD {net} PWL({_pwl(pts)})")   # + current into net
    body = body[:-1] + extra + body[-1:]
    lines = ["* nalto spicecheck " + sub.name,
             ".lib cornerMOSlv.lib mos_tt", *body,
             f"Vdd vdd 0 {VDD}", "Vss vss 0 0",
             f"X1 {' '.join(p.lower() if p in ('VDD', 'VSS') else p for p in sub.pins)} {sub.name}",
             f"Cl Z 0 {LOAD}"]
    for i, name in enumerate(model.inputs):
        pts = [(0, seq[0][i] * VDD)]
        for j, v in enumerate(seq[1:], 1):       # edges at the start of each step
            pts += [(j * STEP, seq[j - 1][i] * VDD), (j * STEP + EDGE, v[i] * VDD)]
        lines.append(f"V{name} {name} 0 PWL({_pwl(pts)})")
    samples = []
    for j, (vec, z) in enumerate(states):
        for ts in ((0.95e-9, 3.95e-9) if style != "dyn" else (3.95e-9,)):
            samples.append((j * STEP + ts, z, seq[j]))
    lines += [".option reltol=1e-3", f".tran 20p {tend:.4e} 0 50p",
              ".control", "set wr_singlescale", "run", "wrdata z.dat v(Z)", ".endc", ".end"]
    return "\n".join(lines) + "\n", samples


def _pwl(pts) -> str:
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in pts)


def run_cell(cell_name: str, sub: Subckt = None, workdir: Path = None) -> Result:
    from nalto.schematic.styles import build_subckt
    cell = parse_cell(cell_name)
    sub = sub or build_subckt(cell_name)
    model = GateModel(cell.gate)
    seq = walk(model)
    text, samples = deck(sub, cell.style, model, seq)
    work = Path(workdir or RUN_DIR / "spicecheck" / sub.name)
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work)
    (work / "deck.sp").write_text(text)
    (work / "z.dat").unlink(missing_ok=True)
    # one thread per run (we run cells in parallel) and no OpenMP spin-waiting:
    # with the default active wait two runs on two cores slow down 20x
    env = {**tool_env(), "OMP_NUM_THREADS": "1", "OMP_WAIT_POLICY": "passive"}
    proc = subprocess.run([require_tool("ngspice"), "-b", "deck.sp"], cwd=work, env=env,
                          capture_output=True, text=True, timeout=600)
    (work / "ngspice.log").write_text(proc.stdout + proc.stderr)
    if not (work / "z.dat").exists():
        return Result(sub.name, False, [f"ngspice failed, see {work / 'ngspice.log'}"])
    import numpy as np
    data = np.loadtxt(work / "z.dat")
    errs = []
    for t, want, v in samples:
        vz = float(np.interp(t, data[:, 0], data[:, 1]))
        if (vz > 0.9 * VDD) != bool(want) or 0.1 * VDD < vz < 0.9 * VDD:
            errs.append(f"t={t*1e9:.2f}ns inputs {''.join(map(str, v))}: "
                        f"Z={vz:.2f}V expected {want}")
    return Result(sub.name, not errs, errs[:10], len(seq))


def run_cells(cells, jobs: int = None) -> list:
    """Check cells in parallel (each ngspice run is one process)."""
    jobs = jobs or cpus()
    items = [c if isinstance(c, tuple) else (c, None) for c in cells]
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(lambda cs: run_cell(*cs), items))


def main(argv=None):
    import argparse
    from nalto.logic.gates import library_cells
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("-j", "--jobs", type=int)
    a = ap.parse_args(argv)
    res = run_cells(a.cells or library_cells(), a.jobs)
    for r in res:
        print(f"{r.cell:32s} {'PASS' if r.ok else 'FAIL'} {r.steps} steps", *r.errors[:3], sep="\n  " if not r.ok else " ")
    if not all(r.ok for r in res):
        raise SystemExit(1)


if __name__ == "__main__":
    main()
