"""Magic extraction with the kit magicrc.

Parasitic mode (default): `ext2spice subcircuit top on`, `cthresh 0`,
`rthresh 0`, optionally `extresist` for R; LVS mode: plain `ext2spice lvs`
(for netgen). ` **FLOATING` comments are stripped so ngspice reads the file.
Each run works in its own temporary folder under build/runs so that parallel
runs never collide; only the final netlist is written to `out`.

Usage:
    python -m nalto.verify.extract <cell-or-gds> [--cell=NAME] [--out=SPICE] [--resist] [--lvs]

Prints the netlist path and the port order of its .subckt line.
"""
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from nalto.paths import EXT_DIR, GDS_DIR, RUN_DIR, NaltoError, kit_path, require_tool, tool_env
from nalto.schematic.netlist import write_atomic


@dataclass
class ExtractResult:
    path: Path
    ports: list           # port order of the .subckt line
    log: Path


def subckt_ports(text: str, cell: str):
    """Port list of `.subckt cell ...` (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            return [t for t in tok[2:] if "=" not in t]
    raise NaltoError(f"no .subckt {cell} line in the extracted netlist")


def _script(gds: Path, cell: str, out_name: str, resist: bool, lvs: bool) -> str:
    lines = [
        "crashbackups stop",
        "drc off",
        f"gds read {{{gds}}}",
        f"load {cell}",
        "select top cell",
        "extract style ngspice()",
    ]
    if lvs:
        lines += ["extract all", "ext2spice lvs"]
    else:
        if resist:
            lines += ["extract do resistance"]
        lines += ["extract all"]
        if resist:
            lines += ["ext2sim labels on", "ext2sim", "extresist tolerance 10", "extresist all"]
        lines += ["ext2spice subcircuit top on", "ext2spice cthresh 0", "ext2spice rthresh 0"]
        if resist:
            lines += ["ext2spice extresist on"]
    lines += [f"ext2spice -o {out_name}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def extract(gds, cell: str, out=None, resist: bool = False, lvs: bool = False,
            timeout: float = 600) -> ExtractResult:
    """Extract `cell` from `gds` into `out` (default build/ext/<cell>.spice)."""
    magic = require_tool("magic")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise NaltoError(f"GDS not found: {gds}")
    rc = kit_path("libs.tech", "magic", "ihp-sg13g2.magicrc")
    if not rc.is_file():
        raise NaltoError(f"kit magicrc not found: {rc}")
    out = Path(out) if out else EXT_DIR / f"{cell}.spice"
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f"extract_{cell}_", dir=RUN_DIR))
    (work / "extract.tcl").write_text(_script(gds, cell, "out.spice", resist, lvs))
    log = work / "magic.log"
    with open(log, "w") as fh:
        try:
            proc = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"],
                                  stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  cwd=work, env=tool_env(), timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            raise NaltoError(f"Magic extraction of {cell} timed out; log {log}") from exc
    text = log.read_text(errors="replace")
    spice = work / "out.spice"
    if proc.returncode != 0 or not spice.is_file():
        raise NaltoError(f"Magic extraction of {cell} failed (exit {proc.returncode}); log {log}")
    if re.search(rf"(?i)cell {re.escape(cell)} .*(not found|does not exist)", text) or \
            f"Couldn't find cell {cell}" in text:
        raise NaltoError(f"cell {cell} not found in {gds}; log {log}")
    net = spice.read_text().replace(" **FLOATING", "")
    ports = subckt_ports(net, cell)
    if not re.search(r"(?im)^[XM]\S*\s", net):
        raise NaltoError(f"Magic extracted no device from {cell}; log {log}")
    write_atomic(out, net)
    keep_log = out.with_name(out.name + ".log")
    shutil.copyfile(log, keep_log)
    shutil.rmtree(work, ignore_errors=True)
    return ExtractResult(path=out, ports=ports, log=keep_log)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m nalto.verify.extract", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("target", help="cell name (build/gds/<cell>.gds) or GDS path")
    ap.add_argument("--cell", help="top cell (default: cell name or GDS file stem)")
    ap.add_argument("--out")
    ap.add_argument("--resist", action="store_true", help="also extract resistance (extresist)")
    ap.add_argument("--lvs", action="store_true", help="plain `ext2spice lvs` netlist")
    args = ap.parse_args(argv)
    p = Path(args.target)
    if p.suffix.lower() == ".gds" or p.is_file():
        gds, cell = p, args.cell or p.stem
    else:
        gds, cell = GDS_DIR / f"{args.target}.gds", args.cell or args.target
    try:
        res = extract(gds, cell, args.out, resist=args.resist, lvs=args.lvs)
    except NaltoError as exc:
        print(f"EXTRACT ERROR: {exc}", file=sys.stderr)
        return 2
    print(f"{res.path}\nports: {' '.join(res.ports)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
