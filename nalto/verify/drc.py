"""KLayout DRC with the kit's own deck (run_drc.py), every rule on except density.

A run that crashed or left no result database is an error (NaltoError), never
a pass; the verdict counts the items of every *.lyrdb the run wrote.

Usage:
    python -m nalto.verify.drc <cell-or-gds> [--topcell=NAME] [--run-dir=DIR]

<cell-or-gds> is a path to a .gds file (top cell = file stem unless --topcell)
or a cell name, read from build/gds/<cell>.gds. Exits 0 when clean, 1 on
violations, 2 on errors.
"""
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from nalto.verify.kitrun import run_kit_script
from nalto.paths import GDS_DIR, RUN_DIR, NaltoError


@dataclass
class DrcResult:
    gds: Path
    topcell: str
    total: int
    per_rule: dict = field(default_factory=dict)   # rule name -> item count
    lyrdbs: list = field(default_factory=list)
    log: Path = None
    run_dir: Path = None
    seconds: float = 0.0

    @property
    def passed(self) -> bool:
        return self.total == 0

    def summary(self) -> str:
        head = (f"DRC {self.topcell}: {'CLEAN' if self.passed else 'FAIL'} "
                f"({self.total} violation{'s' if self.total != 1 else ''}, "
                f"{self.seconds:.1f} s)")
        lines = [head] + [f"  {rule}: {n}" for rule, n in sorted(self.per_rule.items())]
        lines.append(f"  log: {self.log}")
        lines += [f"  lyrdb: {p}" for p in self.lyrdbs]
        return "\n".join(lines)


def _strip_quotes(text: str) -> str:
    text = (text or "").strip()
    # nested categories are written as 'outer'.'inner'
    return ".".join(part.strip("'") for part in text.split("'.'")) if text else "?"


def parse_lyrdb(path: Path):
    """(top cell, Counter rule -> items) of one KLayout report database."""
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise NaltoError(f"unreadable DRC result database {path}: {exc}") from exc
    if root.tag != "report-database":
        raise NaltoError(f"{path} is not a KLayout report database")
    top = (root.findtext("top-cell") or "").strip()
    counts = Counter()
    items = root.find("items")
    if items is not None:
        for item in items.findall("item"):
            counts[_strip_quotes(item.findtext("category"))] += 1
    return top, counts


def run_drc(gds, topcell: str = None, run_dir=None, timeout: float = 900) -> DrcResult:
    """Run the kit DRC deck on `gds` (top cell `topcell`, default the file stem)."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise NaltoError(f"GDS not found: {gds}")
    topcell = topcell or gds.stem
    run_dir = Path(run_dir or RUN_DIR / "drc" / topcell).resolve()
    proc, log, seconds = run_kit_script(
        "drc", [f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
                "--no_density", "--mp=1", "--density_thr=1"], run_dir, ("*.lyrdb", "*.log"), topcell, timeout)
    text = log.read_text(errors="replace")
    lyrdbs = sorted(run_dir.glob("*.lyrdb"))
    if "Traceback (most recent call last)" in text or proc.returncode not in (0, 1):
        raise NaltoError(f"DRC run of {topcell} crashed (exit {proc.returncode}); log {log}")
    if not lyrdbs:
        raise NaltoError(f"DRC run of {topcell} wrote no .lyrdb (exit {proc.returncode}); log {log}")
    per_rule = Counter()
    for db in lyrdbs:
        top, counts = parse_lyrdb(db)
        if top and top != topcell:
            raise NaltoError(f"{db} reports top cell {top}, expected {topcell}")
        per_rule.update(counts)
    total = sum(per_rule.values())
    if proc.returncode == 1 and total == 0:
        # the kit script failed without writing any violation: not a pass
        raise NaltoError(f"DRC run of {topcell} failed (exit 1) with no violation "
                         f"recorded; log {log}")
    return DrcResult(gds=gds, topcell=topcell, total=total, per_rule=dict(per_rule),
                     lyrdbs=lyrdbs, log=log, run_dir=run_dir, seconds=seconds)


def resolve_gds(arg: str):
    """A .gds path or a cell name (build/gds/<cell>.gds) -> (path, top cell)."""
    p = Path(arg)
    if p.suffix.lower() in (".gds", ".gds2", ".oas") or p.is_file():
        return p, p.stem
    return GDS_DIR / f"{arg}.gds", arg


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m nalto.verify.drc", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("target", help="cell name or GDS path")
    ap.add_argument("--topcell")
    ap.add_argument("--run-dir")
    args = ap.parse_args(argv)
    try:
        gds, top = resolve_gds(args.target)
        res = run_drc(gds, args.topcell or top, args.run_dir)
    except NaltoError as exc:
        print(f"DRC ERROR: {exc}", file=sys.stderr)
        return 2
    print(res.summary())
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
