"""LVS: the kit's KLayout deck (run_lvs.py), and optionally Magic + netgen.

KLayout: run_lvs.py exits 0 even on a mismatch; the verdict is the log line
`Comparison mode: PASS` / `Comparison mode: FAIL`. A run without either line
is a failure, never a pass.

Netgen: it also exits 0 on a mismatch and prints `Circuits match uniquely.`
when only properties (W/L) differ, followed by `Property errors were found.`:
a pass needs the first line and not the second.

Usage:
    python -m nalto.verify.lvs <cell-or-gds> [<cdl>] [--topcell=NAME] [--run-dir=DIR]
    python -m nalto.verify.lvs --netgen <cell> [--gds=GDS] [--ref=SPICE]

A cell name reads build/gds/<cell>.gds and build/cdl/<cell>.cdl. With --netgen
the layout is extracted by Magic (`ext2spice lvs`) and compared to --ref (a
SPICE netlist with X device lines; default build/cdl/<cell>.spice).
Exits 0 on PASS, 1 on FAIL, 2 on errors.
"""
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from nalto.verify.kitrun import run_kit_script
from nalto.paths import (CDL_DIR, GDS_DIR, RUN_DIR, NaltoError, kit_path,
                         require_tool, tool_env)

PASS_RE = re.compile(r"Comparison mode: PASS")
FAIL_RE = re.compile(r"Comparison mode: FAIL")


@dataclass
class LvsResult:
    topcell: str
    passed: bool
    verdict: str          # the verdict line found in the log, or why there is none
    log: Path
    run_dir: Path
    seconds: float = 0.0
    tool: str = "klayout"

    def summary(self) -> str:
        return (f"LVS ({self.tool}) {self.topcell}: {'PASS' if self.passed else 'FAIL'} "
                f"({self.seconds:.1f} s)\n  verdict: {self.verdict}\n  log: {self.log}")


def parse_klayout_verdict(text: str):
    """(passed, verdict line). Absence of a verdict is a failure."""
    lines = text.splitlines()
    fails = [ln for ln in lines if FAIL_RE.search(ln)]
    passes = [ln for ln in lines if PASS_RE.search(ln)]
    if fails:
        return False, fails[-1].strip()
    if passes:
        return True, passes[-1].strip()
    return False, "no 'Comparison mode: PASS/FAIL' verdict in the log"


def run_lvs(gds, cdl, topcell: str = None, run_dir=None, timeout: float = 1800,
            extra_args=()) -> LvsResult:
    """Compare layout `gds` (top cell `topcell`) with the CDL netlist `cdl`.
    `extra_args` go to run_lvs.py as they are (e.g. --run_mode=deep for a block)."""
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    for p in (gds, cdl):
        if not p.is_file():
            raise NaltoError(f"LVS input not found: {p}")
    topcell = topcell or gds.stem
    run_dir = Path(run_dir or RUN_DIR / "lvs" / topcell).resolve()
    proc, log, seconds = run_kit_script(
        "lvs", [f"--layout={gds}", f"--netlist={cdl}", f"--topcell={topcell}",
                f"--run_dir={run_dir}"] + list(extra_args), run_dir, ("*.log", "*.lvsdb"), topcell, timeout)
    text = log.read_text(errors="replace")
    passed, verdict = parse_klayout_verdict(text)
    if proc.returncode != 0:
        passed = False
        verdict = f"run_lvs.py exited {proc.returncode}: {verdict}"
    return LvsResult(topcell=topcell, passed=passed, verdict=verdict, log=log,
                     run_dir=run_dir, seconds=seconds)


def parse_netgen_verdict(text: str):
    match = "Circuits match uniquely." in text
    prop_err = "Property errors were found." in text
    if match and not prop_err:
        return True, "Circuits match uniquely."
    if match and prop_err:
        return False, "Circuits match uniquely, but property errors were found."
    return False, "netgen did not report 'Circuits match uniquely.'"


def netgen_lvs(ext_spice, ref_spice, cell: str, ref_cell: str = None, run_dir=None,
               timeout: float = 600) -> LvsResult:
    """Netgen LVS of a Magic `ext2spice lvs` netlist against a SPICE reference
    whose devices are X lines (as Magic writes them)."""
    netgen = require_tool("netgen")
    run_dir = Path(run_dir or RUN_DIR / "netgen" / cell).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    setup = kit_path("libs.tech", "netgen", "ihp-sg13g2_setup.tcl")
    if not setup.is_file():
        raise NaltoError(f"kit netgen setup not found: {setup}")
    files = []
    for src, tag in ((Path(ext_spice), "layout"), (Path(ref_spice), "reference")):
        if not src.is_file():
            raise NaltoError(f"netgen input not found: {src}")
        # netgen refuses *.cdl and both files may share a name: copy them in
        dst = run_dir / f"{cell}.{tag}.spice"
        shutil.copyfile(src, dst)
        files.append(dst)
    out = run_dir / "netgen_comp.out"
    if out.exists():
        out.unlink()
    cmd = [netgen, "-batch", "lvs", f"{files[0].name} {cell}",
           f"{files[1].name} {ref_cell or cell}", str(setup), out.name]
    log = run_dir / "nalto_netgen.log"
    t0 = time.time()
    with open(log, "w") as fh:
        try:
            subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=run_dir,
                           env=tool_env(), timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            raise NaltoError(f"netgen LVS of {cell} timed out; log {log}") from exc
    text = log.read_text(errors="replace")
    if out.exists():
        text += out.read_text(errors="replace")
    passed, verdict = parse_netgen_verdict(text)
    return LvsResult(topcell=cell, passed=passed, verdict=verdict, log=out if out.exists() else log,
                     run_dir=run_dir, seconds=time.time() - t0, tool="netgen")


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m nalto.verify.lvs", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("target", help="cell name or GDS path")
    ap.add_argument("cdl", nargs="?", help="CDL netlist (default build/cdl/<cell>.cdl)")
    ap.add_argument("--topcell")
    ap.add_argument("--run-dir")
    ap.add_argument("--netgen", action="store_true", help="Magic extraction + netgen instead")
    ap.add_argument("--gds", help="with --netgen: layout (default build/gds/<cell>.gds)")
    ap.add_argument("--ref", help="with --netgen: reference SPICE (default build/cdl/<cell>.spice)")
    args = ap.parse_args(argv)
    try:
        if args.netgen:
            from nalto.verify.extract import extract
            cell = args.topcell or args.target
            gds = Path(args.gds) if args.gds else GDS_DIR / f"{cell}.gds"
            ref = Path(args.ref) if args.ref else CDL_DIR / f"{cell}.spice"
            run_dir = Path(args.run_dir) if args.run_dir else RUN_DIR / "netgen" / cell
            ext = extract(gds, cell, out=run_dir / f"{cell}.ext_lvs.spice", lvs=True)
            res = netgen_lvs(ext.path, ref, cell, run_dir=run_dir)
        else:
            p = Path(args.target)
            if p.suffix.lower() == ".gds" or p.is_file():
                gds, top = p, p.stem
            else:
                gds, top = GDS_DIR / f"{args.target}.gds", args.target
            top = args.topcell or top
            cdl = Path(args.cdl) if args.cdl else CDL_DIR / f"{top}.cdl"
            res = run_lvs(gds, cdl, top, args.run_dir)
    except NaltoError as exc:
        print(f"LVS ERROR: {exc}", file=sys.stderr)
        return 2
    print(res.summary())
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
