"""Icarus proof of the Verilog view against nalto.logic.model.GateModel.

For a cell, the input sequence is
1. the covering walk of nalto.char.bench.make_walk: from NULL, every
   reachable (input vector, Z) state and every single-input flip out of it
   (so every (state, next input vector) pair that one input change can
   give), back to NULL;
2. random NCL walks (seeded): DATA wavefronts raise a random non-empty set of
   data inputs one at a time in random order, NULL wavefronts lower them one
   at a time in random order, sometimes cut short (random hold patterns:
   some inputs raised, some lowered, before completing), and on reset
   variants RST pulses at random moments.
Inputs change one at a time, one step every STEP ns; Z is compared with the
model at the end of every step. Only single-input changes are used: when two
inputs change in the same instant the result depends on their order, in the
circuit as in a UDP, so the model does not define it.

The testbench prints `MISMATCH <step> <inputs> exp <z> got <z>` lines and
`DONE <steps>`; run_icarus returns the mismatches (empty: passed).
"""
import random
import subprocess
from pathlib import Path

from nalto.char.bench import make_walk
from nalto.logic.gates import parse_cell
from nalto.logic.model import GateModel
from nalto.paths import RUN_DIR, NaltoError, require_tool

STEP_NS = 10


def random_walk(model: GateModel, steps: int, seed: int = 1) -> list:
    """[(vector tuple)] of single-input changes from NULL (not including NULL)."""
    rng = random.Random(seed)
    ins = model.inputs
    data = [i for i, p in enumerate(ins) if p != "RST"]
    rst = ins.index("RST") if "RST" in ins else None
    vec = [0] * len(ins)
    out = []

    def flip(i):
        vec[i] ^= 1
        out.append(tuple(vec))
    while len(out) < steps:
        if rst is not None and rng.random() < 0.15:
            flip(rst)                       # RST on (maybe mid-wavefront) ...
            for _ in range(rng.randrange(3)):
                flip(rng.choice(data))      # ... inputs move under reset ...
            flip(rst)                       # ... RST off
            continue
        lo = [i for i in data if not vec[i]]
        want = rng.sample(lo, rng.randint(1, len(lo))) if lo else []
        cut = rng.random() < 0.3
        for k, i in enumerate(want):        # DATA wavefront
            if cut and k == len(want) // 2 and k:
                break
            flip(i)
        hi = [i for i in data if vec[i]]
        rng.shuffle(hi)
        cut = rng.random() < 0.3
        for k, i in enumerate(hi):          # NULL wavefront
            if cut and k == len(hi) // 2 and k:
                break
            flip(i)
    return out[:steps]


def sequence(cell: str, n_random: int = 2000, seed: int = 1) -> list:
    """[(vector tuple, expected Z)] starting at NULL."""
    model = GateModel(parse_cell(cell).gate)
    walk = make_walk(model.inputs, model.next_z)
    vecs = [v for v, _, _ in walk] + random_walk(model, n_random, seed)
    # make every step a single flip (the random walk starts from NULL, as the walk ends)
    out, z = [], 0
    for v in vecs:
        z = int(model.next_z(dict(zip(model.inputs, v)), z))
        out.append((v, z))
    return out


def testbench(cell: str, n_steps: int, vec_file: str) -> str:
    model = GateModel(parse_cell(cell).gate)
    ins = model.inputs
    n = len(ins)
    return f"""`timescale 1ns/1ps
module tb;
  reg [{n - 1}:0] v;
  reg exp;
  reg [{n}:0] mem [0:{n_steps - 1}];
  wire Z;
  integer k, bad;
  {cell} dut (.Z(Z), {', '.join(f'.{p}(v[{n - 1 - i}])' for i, p in enumerate(ins))});
  initial begin
    $readmemb("{vec_file}", mem);
    bad = 0;
    for (k = 0; k < {n_steps}; k = k + 1) begin
      {{v, exp}} = mem[k];
      #{STEP_NS};
      if (Z !== exp) begin
        bad = bad + 1;
        $display("MISMATCH %0d %b exp %b got %b", k, v, exp, Z);
      end
    end
    $display("DONE %0d", {n_steps});
    $finish;
  end
endmodule
"""


def run_icarus(verilog_file, cell: str, seq=None, work=None, specify=True) -> list:
    """Simulate `cell` of verilog_file through seq (default: sequence(cell));
    return the mismatch lines; raise NaltoError if the simulation did not run."""
    iverilog, vvp = require_tool("iverilog"), require_tool("vvp")
    seq = seq if seq is not None else sequence(cell)
    work = Path(work or RUN_DIR / "icarus" / cell)
    work.mkdir(parents=True, exist_ok=True)
    (work / "vec.txt").write_text("".join("".join(map(str, v)) + str(z) + "\n" for v, z in seq))
    (work / "tb.v").write_text(testbench(cell, len(seq), "vec.txt"))
    cmd = [iverilog, "-g2005", "-o", "sim.vvp", str(Path(verilog_file).resolve()), "tb.v"]
    if specify:
        cmd.insert(1, "-gspecify")
    p = subprocess.run(cmd, cwd=work, capture_output=True, text=True)
    if p.returncode != 0:
        raise NaltoError(f"iverilog failed on {cell}: {p.stderr.strip() or p.stdout.strip()}")
    p = subprocess.run([vvp, "-n", "sim.vvp"], cwd=work, capture_output=True, text=True, timeout=600)
    out = p.stdout
    if p.returncode != 0 or f"DONE {len(seq)}" not in out:
        raise NaltoError(f"vvp did not finish for {cell}: {out[-500:]} {p.stderr[-500:]}")
    return [ln for ln in out.splitlines() if ln.startswith("MISMATCH")]
