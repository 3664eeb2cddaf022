"""LVS: the kit's KLayout deck (run_lvs.py), and optionally Magic + netgen.

KLayout: run_lvs.py exits 0 even on a mismatch; the verdict is the log line
`Comparison mode: PASS` / `Comparison mode: FAIL`. A run without either line
is a failure, never a pass.

A cell compared alone has its pins matched by name. Nets of a top circuit
that are not its pins are paired by topology: on a check sheet whose X line
bound a cell with A and Z swapped in its .SUBCKT line, the layout's net A_1
was paired with the schematic's Z_1 and the kit said PASS. The project's
LVS is stricter: it reads the run's .lvsdb and fails the run if a labelled
top-level net is paired with a schematic net of another name
(`name_mismatches`).

Netgen: it also exits 0 on a mismatch and prints `Circuits match uniquely.`
when only properties (W/L) differ, followed by `Property errors were found.`:
a pass needs the first line and not the second. The kit's Netgen set-up
allows 1 % on W and L of the MOS devices, which would let a 5 nm step on a
W of 500 nm or more through; the project runs a copy of it that holds
sg13_lv_nmos and sg13_lv_pmos to the KLayout deck's tolerance instead
(NETGEN_STRICT: stricter, never looser).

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
from functools import lru_cache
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
    name_mismatches: tuple = ()   # (layout net, schematic net) pairs of the top circuit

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


def lvsdb_of(run_dir: Path) -> Path:
    dbs = sorted(Path(run_dir).glob("*.lvsdb"))
    if len(dbs) != 1:
        raise NaltoError(f"kit LVS in {run_dir}: expected one .lvsdb, found {len(dbs)}")
    return dbs[0]


def read_xref(lvsdb: Path):
    """(LayoutVsSchematic, its cross-reference) of a kit LVS database."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as exc:
        raise NaltoError(f"cannot read {lvsdb}: {exc}") from exc
    xref = lvs.xref()
    if xref is None:
        raise NaltoError(f"{lvsdb} holds no compare result")
    return lvs, xref


def circuit_pair(xref, name: str):
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        if (a or b).name.lower() == name.lower():
            return cp
    raise NaltoError(f"the LVS database has no circuit {name}")


def net_name_mismatches(xref, cp) -> list:
    """(layout name, schematic name) of every net pair of circuit pair `cp`
    whose two nets both carry a name and the names differ (case ignored).
    Unnamed nets (no label; KLayout calls them $<n>) are not compared."""
    out = []
    for np_ in xref.each_net_pair(cp):
        a, b = np_.first(), np_.second()
        if a is None or b is None or not a.name or not b.name or "$" in (a.name[0], b.name[0]):
            continue
        if a.name.lower() != b.name.lower():
            out.append((a.name, b.name))
    return sorted(out)


def mismatch_findings(xref, cp, limit: int = 3) -> list:
    """Short words on why circuit pair `cp` does not match: the device pairs
    KLayout paired with differing parameters (W, L), devices or nets left
    without a partner."""
    import klayout.db as db
    ok = (db.NetlistCrossReference.Match,)
    out = []
    for dp in xref.each_device_pair(cp):
        if dp.status() in ok:
            continue
        a, b = dp.first(), dp.second()
        if a is not None and b is not None:
            diffs = [f"{p} {a.parameter(p):.4g}/{b.parameter(p):.4g} um" for p in ("W", "L")
                     if abs(a.parameter(p) - b.parameter(p)) > 1e-9]
            out.append(f"{a.device_class().name} {' '.join(diffs) or 'paired with a warning'} "
                       f"(layout/schematic)")
        else:
            out.append(f"device {(a or b).expanded_name()} only in the "
                       f"{'layout' if a else 'schematic'}")
    for np_ in xref.each_net_pair(cp):
        if np_.status() in ok + (db.NetlistCrossReference.MatchWithWarning,):
            continue
        a, b = np_.first(), np_.second()
        status = str(np_.status()).rsplit(".", 1)[-1]
        out.append(f"net {(a or b).expanded_name()} "
                   + (status if a is not None and b is not None else
                      f"only in the {'layout' if a else 'schematic'}"))
    return out[:limit] + ([f"{len(out) - limit} more"] if len(out) > limit else [])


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
    names = ()
    if passed:
        _, xref = read_xref(lvsdb_of(run_dir))
        names = tuple(net_name_mismatches(xref, circuit_pair(xref, topcell)))
        if names:
            passed = False
            verdict = (f"{verdict}; but labelled nets are paired with schematic nets of other "
                       f"names: " + ", ".join(f"{a}<->{b}" for a, b in names[:6]))
    return LvsResult(topcell=topcell, passed=passed, verdict=verdict, log=log,
                     run_dir=run_dir, seconds=seconds, name_mismatches=names)


# ---------------------------------------------------------------- W/L tolerance

# KLayout's compare of a device's primary parameters (W and L of a MOS) when
# the deck gives the class no compare delegate: relative 1e-6. The damage
# harness measures it on every run (schematic copies at 0.5 and 2 times it,
# both signs, for W and for L).
KLAYOUT_DEFAULT_RELATIVE = 1e-6
LVS_DECK = ("libs.tech", "klayout", "tech", "lvs", "sg13g2.lvs")
_INCLUDE = re.compile(r"^\s*#\s*%include\s+(\S+)")
_CLASS = re.compile(r"^\s*class\s+(\w+)\s*<\s*RBA::(\w+)")
_MOS4 = re.compile(r"\bmos[34]\(\s*['\"]([^'\"]+)['\"]")
_EQUAL = re.compile(r"EqualDeviceParameters::new\(\s*parameter_id\(\s*'(\w+)'\s*\)\s*,"
                    r"\s*([0-9.eE+-]+)\s*,\s*([0-9.eE+-]+)\s*\)")
_TOLERANCE = re.compile(r"^\s*tolerance\(\s*['\"]([^'\"]+)['\"]\s*,\s*['\"](\w+)['\"]\s*,"
                        r"\s*([0-9.eE+-]+)\s*(?:,\s*([0-9.eE+-]+)\s*)?\)")
_HAND_OVER = re.compile(r"^\s*self\.equal_parameters\s*=\s*\w+\s*$")
_TOL_WORDS = re.compile(r"EqualDeviceParameters|equal_parameters|\btolerance\s*\(")


def deck_lines(deck: Path = None) -> list:
    """[(file, line no, text)] of the LVS deck the project runs, its
    `# %include` files read in place (as KLayout reads them)."""
    deck = Path(deck or kit_path(*LVS_DECK))
    if not deck.is_file():
        raise NaltoError(f"kit LVS deck not found: {deck}")
    out, seen = [], set()

    def read(path: Path):
        if path in seen:
            return
        seen.add(path)
        if not path.is_file():
            raise NaltoError(f"LVS deck {deck}: included file not found: {path}")
        for n, ln in enumerate(path.read_text(errors="replace").splitlines(), 1):
            m = _INCLUDE.match(ln)
            if m:
                read(path.parent / m.group(1))
            else:
                out.append((path, n, ln))
    read(deck)
    return out


@lru_cache(maxsize=None)
def deck_tolerances(deck: Path = None) -> dict:
    """What the deck says about device parameter tolerances:
    {'mos_classes': [...], 'statements': [{class, base, param, absolute, relative, where}]}.
    A line that sets a tolerance in a form not parsed here is an error."""
    lines = deck_lines(deck)
    mos, stmts, klass = [], [], None
    for path, n, ln in lines:
        code = ln.split("#", 1)[0] if not ln.lstrip().startswith("#") else ""
        if not code.strip():
            continue
        m = _CLASS.match(code)
        if m:
            klass = (m.group(1), m.group(2))
        mos += [c for c in _MOS4.findall(code) if c not in mos]
        where = f"{path.name}:{n}"
        found = False
        for param, ab, rel in _EQUAL.findall(code):
            stmts.append({"class": klass[0] if klass else "?", "base": klass[1] if klass else "?",
                          "param": param.lower(), "absolute": float(ab), "relative": float(rel),
                          "where": where})
            found = True
        t = _TOLERANCE.match(code)
        if t:
            stmts.append({"class": t.group(1), "base": "", "param": t.group(2).lower(),
                          "absolute": float(t.group(3)), "relative": float(t.group(4) or 0),
                          "where": where})
            found = True
        # the one unparsed form allowed: a class hands its parsed comparer over
        if not found and _TOL_WORDS.search(code) and not _HAND_OVER.match(code):
            raise NaltoError(f"LVS deck {where}: a tolerance statement not understood: "
                             f"{ln.strip()[:100]}")
    if not mos:
        raise NaltoError("LVS deck: no mos4(...) device extraction found")
    return {"mos_classes": mos, "statements": stmts}


LIBRARY_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")     # the devices Nalto's cells use


def mos_tolerance(deck: Path = None, classes=LIBRARY_MOS) -> dict:
    """{'w': {...}, 'l': {...}}: the relative and absolute tolerance on W and L
    of the MOS classes `classes`, from the deck where it sets one, else
    KLayout's own (KLAYOUT_DEFAULT_RELATIVE). Classes the deck does not
    extract, or classes with different tolerances, are an error."""
    info = deck_tolerances(deck)
    known = {c.lower() for c in info["mos_classes"]}
    missing = [c for c in classes if c.lower() not in known]
    if missing:
        raise NaltoError(f"LVS deck: no mos4 extraction for {missing}")
    out = {}
    for param in ("w", "l"):
        per = {}
        for c in classes:
            got = {(s["absolute"], s["relative"]) for s in info["statements"]
                   if s["param"] == param and s["class"].lower() == c.lower()}
            if len(got) > 1:
                raise NaltoError(f"LVS deck: {len(got)} {param.upper()} tolerances for {c}: {got}")
            per[c] = got.pop() if got else None
        if len(set(per.values())) != 1:
            raise NaltoError(f"LVS deck: the MOS classes disagree on the {param.upper()} "
                             f"tolerance: {per}")
        val = per[classes[0]]
        if val is None:
            out[param] = {"absolute": 0.0, "relative": KLAYOUT_DEFAULT_RELATIVE,
                          "source": "KLayout's own compare (the deck sets none for MOS)"}
        else:
            out[param] = {"absolute": val[0], "relative": val[1], "source": "the deck"}
    return out


def parse_netgen_verdict(text: str):
    match = "Circuits match uniquely." in text
    prop_err = "Property errors were found." in text
    if match and not prop_err:
        return True, "Circuits match uniquely."
    if match and prop_err:
        return False, "Circuits match uniquely, but property errors were found."
    return False, "netgen did not report 'Circuits match uniquely.'"


# appended to a copy of the kit's Netgen set-up: W and L of the library's
# MOS devices held to relative {tol} (the KLayout deck's, see mos_tolerance)
NETGEN_STRICT = """
# nalto: W and L of the library's MOS devices held to relative {tol}
foreach dev {{{devs}}} {{
    foreach c {{1 2}} {{
        if {{[lsearch [set cells$c] $dev] >= 0}} {{
            property "-circuit$c $dev" tolerance {{w {tol}}} {{l {tol}}}
        }}
    }}
}}
"""


def netgen_setup(run_dir: Path) -> Path:
    """The kit's Netgen set-up with NETGEN_STRICT appended, in run_dir."""
    kit = kit_path("libs.tech", "netgen", "ihp-sg13g2_setup.tcl")
    if not kit.is_file():
        raise NaltoError(f"kit netgen setup not found: {kit}")
    tol = mos_tolerance()
    if tol["w"]["relative"] != tol["l"]["relative"] or tol["w"]["absolute"] or tol["l"]["absolute"]:
        raise NaltoError(f"the LVS deck's MOS tolerance has a form the Netgen set-up "
                         f"does not take: {tol}")
    out = Path(run_dir) / "nalto_netgen_setup.tcl"
    out.write_text(kit.read_text() + NETGEN_STRICT.format(
        tol=tol["w"]["relative"], devs=" ".join(LIBRARY_MOS)))
    return out


def netgen_lvs(ext_spice, ref_spice, cell: str, ref_cell: str = None, run_dir=None,
               timeout: float = 600) -> LvsResult:
    """Netgen LVS of a Magic `ext2spice lvs` netlist against a SPICE reference
    whose devices are X lines (as Magic writes them)."""
    netgen = require_tool("netgen")
    run_dir = Path(run_dir or RUN_DIR / "netgen" / cell).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    setup = netgen_setup(run_dir)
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
