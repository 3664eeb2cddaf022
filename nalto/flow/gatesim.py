"""Gate-level simulation of the NCL adder in Icarus with views/verilog/nalto.v.

A four-phase handshaking testbench: after RST (inputs NULL, ki = 0) it waits
for ko = 1 (request for DATA), applies one of the 16 input pairs as a DATA
wavefront (rails rise one at a time, in a seeded random order), waits for
every output pair to become DATA, checks the sum and that no pair has both
rails high, lowers ki, waits for ko = 0, applies NULL (rails fall one at a
time), waits for every output to be NULL and raises ki. A watchdog fails a
stalled handshake. The bench prints `PASS <a> <b> <sum>` / `FAIL ...` and
`DONE <n>`.

    python -m nalto.flow.gatesim
"""
import random
import subprocess
import sys
from pathlib import Path

from nalto.paths import BUILD, VIEWS, NaltoError, require_tool

SIM_DIR = BUILD / "pnr" / "sim"


def testbench(top: str, seed: int = 8) -> str:
    rng = random.Random(seed)
    lines = [
        "`timescale 1ns/1ps",
        "module tb;",
        "  reg a0_t=0, a0_f=0, b0_t=0, b0_f=0, a1_t=0, a1_f=0, b1_t=0, b1_f=0;",
        "  reg ki=0, rst=1;",
        "  wire s0_t, s0_f, s1_t, s1_f, c1_t, c1_f, ko;",
        f"  {top} dut (.a0_t(a0_t), .a0_f(a0_f), .b0_t(b0_t), .b0_f(b0_f),",
        "    .a1_t(a1_t), .a1_f(a1_f), .b1_t(b1_t), .b1_f(b1_f), .ki(ki), .rst(rst),",
        "    .s0_t(s0_t), .s0_f(s0_f), .s1_t(s1_t), .s1_f(s1_f), .c1_t(c1_t), .c1_f(c1_f), .ko(ko));",
        "  integer fails = 0, n = 0, sum;",
        "  wire out_data = (s0_t|s0_f) & (s1_t|s1_f) & (c1_t|c1_f);",
        "  wire out_null = !(s0_t|s0_f|s1_t|s1_f|c1_t|c1_f);",
        "  wire illegal = (s0_t&s0_f) | (s1_t&s1_f) | (c1_t&c1_f);",
        "  always @(posedge illegal) begin fails = fails + 1; $display(\"FAIL illegal both rails at %0t\", $time); end",
        "  initial begin #200000; $display(\"FAIL watchdog: handshake stalled\"); $display(\"DONE %0d\", n); $finish; end",
        "  task wait_ko(input v); begin wait (ko === v); #1; end endtask",
        "  initial begin",
        "    #20 rst = 0; #5 ki = 1;",
    ]
    rails = ["a0", "b0", "a1", "b1"]
    for a in range(4):
        for b in range(4):
            bits = {"a0": a & 1, "a1": a >> 1, "b0": b & 1, "b1": b >> 1}
            up = [f"{r}_{'t' if bits[r] else 'f'}" for r in rails]
            rng.shuffle(up)
            down = list(up)
            rng.shuffle(down)
            lines.append(f"    wait_ko(1);  // pair a={a} b={b}")
            lines += [f"    #1 {r} = 1;" for r in up]
            lines += [
                "    wait (out_data === 1); #1;",
                "    sum = {c1_t, s1_t, s0_t};",
                f"    if (sum !== {a + b} || {{c1_f, s1_f, s0_f}} !== ~3'd{a + b}) begin fails = fails + 1;",
                f"      $display(\"FAIL {a} {b} got %0d\", sum); end",
                f"    else $display(\"PASS {a} {b} %0d\", sum);",
                "    n = n + 1;",
                "    #2 ki = 0;",
                "    wait_ko(0);",
            ]
            lines += [f"    #1 {r} = 0;" for r in down]
            lines += ["    wait (out_null === 1); #1;", "    #2 ki = 1;"]
    lines += ["    #10 $display(\"DONE %0d\", n);",
              "    if (fails) $display(\"FAIL total %0d\", fails);",
              "    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def run_sim(block, work: Path = SIM_DIR) -> dict:
    """Simulate `block` (a blocks.Block: the adder). Returns {passed, pairs, lines, log}."""
    iverilog, vvp = require_tool("iverilog"), require_tool("vvp")
    lib_v = VIEWS / "verilog" / "nalto.v"
    if not lib_v.is_file():
        raise NaltoError(f"missing Verilog view {lib_v}: run `make views`")
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{block.name}.v").write_text(block.verilog())
    (work / "tb.v").write_text(testbench(block.name))
    exe = work / "tb.vvp"
    p = subprocess.run([iverilog, "-g2005", "-o", str(exe), str(lib_v), str(work / f"{block.name}.v"),
                        str(work / "tb.v")], capture_output=True, text=True, cwd=work)
    if p.returncode:
        raise NaltoError(f"iverilog failed on {block.name}: {(p.stdout + p.stderr).strip()[:800]}")
    p = subprocess.run([vvp, "-n", str(exe)], capture_output=True, text=True, cwd=work, timeout=300)
    log = work / "sim.log"
    log.write_text(p.stdout + p.stderr)
    out = p.stdout.splitlines()
    passes = [ln for ln in out if ln.startswith("PASS")]
    fails = [ln for ln in out if ln.startswith("FAIL")]
    done = [ln for ln in out if ln.startswith("DONE")]
    ok = not fails and len(passes) == 16 and bool(done)
    return {"passed": ok, "pairs": len(passes), "fails": fails, "log": log}


def main(argv=None) -> int:
    from nalto.flow.blocks import adder2
    from nalto.flow.build import LIBRARY_CELLS
    try:
        res = run_sim(adder2(LIBRARY_CELLS))
    except NaltoError as exc:
        print(f"SIM ERROR: {exc}", file=sys.stderr)
        return 2
    print(f"adder gate-level sim: {'PASS' if res['passed'] else 'FAIL'}, "
          f"{res['pairs']}/16 pairs checked; log {res['log']}")
    for ln in res["fails"][:10]:
        print("  " + ln)
    return 0 if res["passed"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
