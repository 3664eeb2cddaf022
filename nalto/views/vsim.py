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

verilog_next_z runs a cell's module the other way round: along
model_sequence (the covering walk, then every vector applied at once from
NULL) it records the Verilog's Z at the end of every step and returns a
next_z backed by the table {(input vector, previous Z): Z} of that run, so
another check (nalto.flow.check on the extracted netlist) compares with the
Verilog itself; a pair the run never visited raises NaltoError.
"""
import random
import re
import subprocess
from itertools import product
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


# ------------------------------------------------- the Verilog as a next_z

_STEP_LINE = re.compile(r"^STEP (\d+) ([01]+) (\S+)$")


def _one_line(text: str, last: bool = False, limit: int = 300) -> str:
    """The first (or last) non-blank line of a tool's output, cut to `limit`
    characters, with the number of other lines."""
    lines = [ln.strip() for ln in str(text).splitlines() if ln.strip()]
    if not lines:
        return "(no output)"
    line = lines[-1] if last else lines[0]
    line = line if len(line) <= limit else line[:limit] + "..."
    return line + (f" (+{len(lines) - 1} other lines)" if len(lines) > 1 else "")


class NotInVerilogRun(NaltoError):
    """A (vector, previous Z) pair the Icarus run of the Verilog never
    reached: the Verilog gives no value to compare with."""


class VerilogNextZ:
    """next_z(inputs, z_prev) read from an Icarus run of one cell's module:
    a lookup in {(input vector tuple over `inputs`, z_prev): Z} as the
    Verilog gave it. A pair the run never visited raises NaltoError."""

    def __init__(self, cell, verilog, inputs, table, steps, z_init, work):
        self.cell = cell
        self.verilog = Path(verilog)
        self.inputs = list(inputs)
        self.table = dict(table)
        self.steps = steps          # steps read from the Icarus output
        self.z_init = z_init        # Z after the first step (all inputs 0, from power-up)
        self.work = Path(work)

    def __call__(self, inputs: dict, z_prev) -> int:
        try:
            vec = tuple(int(inputs[p]) for p in self.inputs)
        except KeyError as exc:
            raise NaltoError(f"{self.cell}: no value for input {exc.args[0]} "
                             f"(inputs {' '.join(self.inputs)})") from None
        key = (vec, int(z_prev))
        if key not in self.table:
            pins = " ".join(f"{p}={b}" for p, b in zip(self.inputs, vec))
            raise NotInVerilogRun(f"{self.cell}: the Icarus run of {self.verilog} never reached "
                             f"inputs {pins} with previous Z={int(z_prev)}; no Verilog value "
                             f"to compare with")
        return self.table[key]

    def walk(self, walk) -> list:
        """`walk` (make_walk's form: [(vector tuple, changed, z)] from NULL)
        with the same vectors and changed pins and z replaced by this
        table's Z, chained from z_init."""
        null = (0,) * len(self.inputs)
        if not walk or tuple(walk[0][0]) != null:
            raise NaltoError(f"{self.cell}: a walk must start at NULL")
        z = self(dict(zip(self.inputs, null)), self.z_init)
        out = [(tuple(walk[0][0]), list(walk[0][1]), z)]
        for vec, changed, _ in walk[1:]:
            z = self(dict(zip(self.inputs, vec)), z)
            out.append((tuple(vec), list(changed), z))
        return out


def model_sequence(cell: str) -> list:
    """The vectors the Verilog model is run through (each held STEP ns):
    NULL twice (power-up, then NULL with Z settled), the covering walk of
    nalto.char.bench.make_walk over GateModel after its NULL start, then every
    non-NULL vector applied at once from NULL and NULL again (the pairs
    nalto.char.bench.energy_vector looks up and the energy steps of the
    bench, which apply a vector at once)."""
    model = GateModel(parse_cell(cell).gate)
    n = len(model.inputs)
    null = (0,) * n
    walk = make_walk(model.inputs, model.next_z)
    seq = [null, null] + [tuple(v) for v, _, _ in walk[1:]]
    for vec in product((0, 1), repeat=n):
        if any(vec):
            seq += [vec, null]
    return seq


def model_testbench(cell: str, inputs, n_steps: int, vec_file: str) -> str:
    n = len(inputs)
    return f"""`timescale 1ns/1ps
module tb;
  reg [{n - 1}:0] v;
  reg [{n - 1}:0] mem [0:{n_steps - 1}];
  wire Z;
  integer k;
  {cell} dut (.Z(Z), {', '.join(f'.{p}(v[{n - 1 - i}])' for i, p in enumerate(inputs))});
  initial begin
    $readmemb("{vec_file}", mem);
    for (k = 0; k < {n_steps}; k = k + 1) begin
      v = mem[k];
      #{STEP_NS};
      $display("STEP %0d %b %b", k, v, Z);
    end
    $display("DONE %0d", {n_steps});
  end
endmodule
"""


def verilog_next_z(cell: str, verilog_file, work=None) -> VerilogNextZ:
    """Run `cell`'s module of verilog_file in Icarus (iverilog -g2005
    -gspecify, vvp -n) through model_sequence(cell), one input vector per
    STEP ns, and read Z at the end of every step. Returns the VerilogNextZ of
    the pairs visited (previous Z = Z at the end of the step before; the
    first step, from power-up, gives z_init). Raises NaltoError (one line)
    when a tool is missing, the file has no module `cell`, iverilog fails,
    vvp does not print its DONE line, a line of its output is not a step
    line, Z is x or z at the end of a step, or one pair gave two different Z
    (the Verilog then does not define next_z). The run folder is `work`
    (default RUN_DIR/verilog_sim/<cell>): vec.txt, tb.v, iverilog.log,
    vvp.log."""
    iverilog, vvp = require_tool("iverilog"), require_tool("vvp")
    src = Path(verilog_file).resolve()
    if not src.is_file():
        raise NaltoError(f"Verilog file not found: {src}")
    text = src.read_text(errors="replace")
    if not re.search(rf"^\s*module\s+{re.escape(cell)}\b", text, re.M):
        raise NaltoError(f"{src} has no module {cell}")
    model = GateModel(parse_cell(cell).gate)
    inputs = model.inputs
    seq = model_sequence(cell)
    work = Path(work or RUN_DIR / "verilog_sim" / cell)
    work.mkdir(parents=True, exist_ok=True)
    (work / "vec.txt").write_text("".join("".join(map(str, v)) + "\n" for v in seq))
    (work / "tb.v").write_text(model_testbench(cell, inputs, len(seq), "vec.txt"))
    p = subprocess.run([iverilog, "-g2005", "-gspecify", "-o", "sim.vvp", str(src), "tb.v"],
                       cwd=work, capture_output=True, text=True)
    (work / "iverilog.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise NaltoError(f"iverilog could not compile {cell} from {src}: "
                         f"{_one_line(p.stderr or p.stdout)}; log {work / 'iverilog.log'}")
    try:
        p = subprocess.run([vvp, "-n", "sim.vvp"], cwd=work, capture_output=True, text=True,
                           timeout=600)
    except subprocess.TimeoutExpired:
        raise NaltoError(f"vvp did not finish {cell} within 600 s (run folder {work})") from None
    (work / "vvp.log").write_text(p.stdout + p.stderr)
    lines = p.stdout.splitlines()
    if p.returncode != 0 or f"DONE {len(seq)}" not in lines:
        raise NaltoError(f"vvp did not finish {cell} (exit {p.returncode}, no 'DONE {len(seq)}'"
                         f" line): {_one_line(p.stderr or p.stdout, last=True)}; log {work / 'vvp.log'}")
    n = len(inputs)
    table, seen_at = {}, {}
    z_prev, z_init, steps = None, None, 0
    for ln in lines:
        if ln == f"DONE {len(seq)}":
            continue
        m = _STEP_LINE.match(ln)
        if not m or int(m.group(1)) != steps or len(m.group(2)) != n \
                or tuple(map(int, m.group(2))) != seq[steps]:
            raise NaltoError(f"unexpected vvp output for {cell}: '{ln[:200]}'; "
                             f"log {work / 'vvp.log'}")
        vec, z = seq[steps], m.group(3)
        if z not in ("0", "1"):
            pins = " ".join(f"{q}={b}" for q, b in zip(inputs, vec))
            raise NaltoError(f"{cell}: Verilog Z is {z} at the end of step {steps} "
                             f"(inputs {pins}); log {work / 'vvp.log'}")
        z = int(z)
        if z_prev is None:
            z_init = z
        else:
            key = (vec, z_prev)
            if key in table and table[key] != z:
                pins = " ".join(f"{q}={b}" for q, b in zip(inputs, vec))
                raise NaltoError(f"{cell}: Verilog Z for inputs {pins} with previous Z={z_prev} "
                                 f"is {table[key]} at step {seen_at[key]} and {z} at step "
                                 f"{steps}; log {work / 'vvp.log'}")
            table[key], seen_at[key] = z, steps
        z_prev = z
        steps += 1
    if steps != len(seq):
        raise NaltoError(f"vvp printed {steps} of {len(seq)} steps for {cell}; "
                         f"log {work / 'vvp.log'}")
    return VerilogNextZ(cell, src, inputs, table, steps, z_init, work)
