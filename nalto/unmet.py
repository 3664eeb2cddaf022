"""The unmet list: every item of brief.yaml that has no recorded pass.

    python -m nalto.unmet              print the list, write reports/unmet.md
    python -m nalto.unmet --release    the same; refuse (exit 1) while it holds a row,
                                       else pack the views into build/release/

The evidence is what the checks record in the build folder (build/):
build/cells/<cell>.json and build/gds (layout),
build/checks/<cell>.json (kit DRC, LVS, extracted simulation) and
build/results/<kind>/<name>.json (nalto.results: pin access, views, style
comparison, benches, blocks, damage). A result about a cell counts only
while the cell's GDS has the digest recorded with it. The two-core CI time
is read from reports/ci_time.json (`make ci-time`) and counts only while the sources it was measured on are the
current ones. No list of missing cells kept in the sources is read.

The list is empty only when every item of the brief has passed. A cell that
is not laid out is one row: every other check of that cell waits on it."""
import argparse
import hashlib
import json
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from nalto.paths import BUILD, REPORTS, ROOT, NaltoError
from nalto.runinfo import NOT_SOURCES, run_line
from nalto.results import gds_digest, load, results_dir

BRIEF = ROOT / "brief.yaml"
REPORT = REPORTS / "unmet.md"
CI_TIME = REPORTS / "ci_time.json"


@dataclass(frozen=True)
class Row:
    subject: str
    item: str
    reason: str


def load_brief(path=BRIEF) -> dict:
    import yaml
    path = Path(path)
    if not path.is_file():
        raise NaltoError(f"{path} is missing: the brief is the list of what the library promises")
    return yaml.safe_load(path.read_text())


def library_cells(brief) -> list:
    lib = brief["library"]
    return [f"nalto_{g}_{s}_{lib['drive']}" for g in lib["gates"] for s in lib["styles"]]


def _json(path: Path):
    return json.loads(path.read_text()) if path.is_file() else None


# ------------------------------------------------------------------ evidence

class Evidence:
    """Reads the results of one build folder."""

    def __init__(self, build=None):
        self.build = Path(build or BUILD)
        self._digest = {}

    def digest(self, cell):
        if cell not in self._digest:
            self._digest[cell] = gds_digest(cell, self.build)
        return self._digest[cell]

    def result(self, kind, name, by, cell=None):
        """None when build/results/<kind>/<name>.json passed (and, for a
        cell, was made on its current layout); else the reason."""
        rec = load(kind, name, self.build)
        if rec is None:
            return f"no result recorded (run {by})"
        if cell is not None and rec.get("cells"):     # no cells: not made on a layout
            if cell not in rec["cells"]:
                return f"not in the recorded {kind} result (run {by})"
            if rec["cells"][cell] != self.digest(cell):
                return f"recorded for another layout of the cell (run {by})"
        if not rec["passed"]:
            return f"failed: {rec.get('reason') or 'see the log'}"
        return None

    def layout(self, cell):
        """(info, reason): the build record and None when the cell is laid out."""
        info = _json(self.build / "cells" / f"{cell}.json")
        if info is None or self.digest(cell) is None:
            return None, "not laid out: no layout recorded in build/cells (python -m nalto.flow.build)"
        if info.get("gds_sha") != self.digest(cell):
            return None, ("build/cells does not describe the GDS in build/gds: rebuild the cell "
                          "(python -m nalto.flow.build)")
        return info, None

    def metal1_only(self, cell):
        """None when the cell's GDS has no Metal2 and no Via1 shape."""
        from nalto.layout.cell import metal2_shapes
        counts = metal2_shapes(self.build / "gds" / f"{cell}.gds", cell)
        if not counts:
            return None
        info = _json(self.build / "cells" / f"{cell}.json") or {}
        nets = ", ".join(info.get("metal2_nets", [])) or "?"
        return ("wired in Metal2 (" + ", ".join(f"{v} {k} shapes" for k, v in counts.items())
                + f"; nets {nets})")

    def check(self, cell, name, by):
        """A check of nalto.flow.check, from build/checks/<cell>.json."""
        rec = _json(self.build / "checks" / f"{cell}.json")
        if rec is None:
            return f"no result recorded (run {by})"
        if rec.get("gds_sha") != self.digest(cell):
            return f"recorded for another layout of the cell (run {by})"
        c = rec["checks"].get(name) or rec["checks"].get("inputs")
        if c is None:
            return f"no result recorded (run {by})"
        if not c["passed"]:
            return f"failed: read {c['log']}"
        if name in SIM_CHECKS and c.get("model") != "verilog":
            return (f"compared with the {c.get('model') or 'Python'} gate model, not with the "
                    f"Verilog view (run {by})")
        return None


CELL_KIND = {   # brief check -> (results kind, results name) for nalto.results records
    "pin_access": ("pin_access", "{cell}"),
    "lef": ("views", "lef"), "liberty_typ": ("views", "liberty_typ"),
    "liberty_slow": ("views", "liberty_slow"), "verilog": ("views", "verilog"),
    "compare_typ": ("compare", "{cell}_typ"), "compare_slow": ("compare", "{cell}_slow"),
    "allcells_block": ("blocks", "allcells"),
    "liberty_arc_typ": ("liberty_arc", "{cell}_typ"), "liberty_arc_slow": ("liberty_arc", "{cell}_slow"),
    "kit_xor": ("kitxor", "{cell}"),
}
FLOW_CHECKS = ("drc", "drc_abutment", "lvs", "sim_typ", "sim_slow")
SIM_CHECKS = ("sim_typ", "sim_slow")     # the extracted walk: compared with the Verilog view


def cell_rows(ev: Evidence, cell: str, checks: dict, waiting: int = 0) -> list:
    """Rows of one cell over its checks ({name: {what, by}})."""
    info, why = ev.layout(cell)
    if info is None:
        more = len(checks) - 1 + waiting
        return [Row(cell, "layout", why + (f"; {more} more checks wait on it" if more else ""))]
    out = []
    for name, spec in checks.items():
        by = spec["by"]
        if name == "layout":
            continue
        if name == "metal1_only":
            reason = ev.metal1_only(cell)
        elif name in FLOW_CHECKS:
            reason = ev.check(cell, name, by)
        elif name in CELL_KIND:
            kind, pattern = CELL_KIND[name]
            reason = ev.result(kind, pattern.format(cell=cell), by, cell=cell)
        else:
            raise NaltoError(f"brief.yaml: unknown cell check '{name}'")
        if reason:
            out.append(Row(cell, name, reason))
    return out


# ------------------------------------------------------------------ brief parts

def _fault_cells(fault, lib_cells):
    cells = fault["cells"]
    return lib_cells if cells == "library" else ["views"] if cells == "views" else list(cells)


def fault_rows(ev: Evidence, fault: dict, lib_cells, laid_out) -> list:
    """Rows of one planted fault. Its records: build/results/damage/<damage>/
    <cell>.<check>.json per check that must catch it and per check the copy
    must pass (`passes`: e.g. kit DRC of an LVS-only damage), <cell>.na.json where
    the cell has nothing the damage can hit. A generic fault on a cell that
    is not laid out is counted in that cell's layout row; a generic fault
    with no record on any cell (not yet in the damage harness) is one row."""
    out = []
    generic = fault["cells"] == "library"
    folder = results_dir(ev.build) / "damage" / fault["damage"]
    if generic and laid_out and not any(folder.glob("*.json")):
        return [Row("library", f"fault {fault['damage']}",
                    f"no result on any of the {len(laid_out)} laid-out cells: not planted "
                    f"(run python -m nalto.verify.damage and make test)")]
    for cell in _fault_cells(fault, lib_cells):
        if cell != "views" and cell not in laid_out:
            if not generic:
                out.append(Row(cell, f"fault {fault['damage']}",
                               "not planted: the cell is not laid out"))
            continue
        kind = f"damage/{fault['damage']}"
        bound = None if cell == "views" else cell
        if ev.result(kind, f"{cell}.na", "", cell=bound) is None:    # nothing to hit
            continue
        for check in fault["checks"] + fault.get("passes", []):
            reason = ev.result(kind, f"{cell}.{check.replace(':', '_')}",
                               "python -m nalto.verify.damage and make test", cell=bound)
            if reason:
                how = "by" if check in fault["checks"] else "passes"
                out.append(Row(cell, f"fault {fault['damage']} {how} {check}", reason))
    return out


def source_digest(root=ROOT) -> str:
    """sha256 over every tracked file but NOT_SOURCES: the CI time holds
    for these sources only."""
    try:
        files = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True,
                               check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError) as exc:
        raise NaltoError(f"git ls-files failed in {root}: {exc}") from exc
    h = hashlib.sha256()
    for f in sorted(f for f in files if f and not f.startswith(NOT_SOURCES)):
        p = Path(root) / f
        h.update(f.encode() + b"\0" + (p.read_bytes() if p.is_file() else b"") + b"\0")
    return h.hexdigest()[:16]


def figure_rows(ev: Evidence, figures: dict, root=ROOT, ci_time=CI_TIME) -> list:
    out = []
    spec = figures.get("ci_two_core_minutes")
    if spec:
        path = Path(ci_time)
        rec = _json(path)
        if rec is None:
            why = f"not measured: no {path.name} (run {spec['by']})"
        elif rec.get("sources") != source_digest(root):
            why = f"measured on other sources ({path.name} {rec.get('sources')}; run {spec['by']})"
        elif not rec.get("passed"):
            why = f"the two-core run failed ({rec.get('summary', '')})"
        elif rec.get("cores") != 2:
            why = f"measured on {rec.get('cores')} cores, not two"
        elif rec["seconds"] / 60 > spec["max"]:
            why = f"{rec['seconds'] / 60:.1f} min > {spec['max']} min"
        else:
            why = None
        if why:
            out.append(Row("CI", "ci_two_core_minutes", why))
    spec = figures.get("block_utilisation_pct")
    if spec:
        for b in spec["blocks"]:
            rec = load("blocks", b, ev.build)
            if rec is None:
                why = f"no result recorded (run {spec['by']})"
            elif rec.get("pad_sites", 0) != 0:
                why = (f"{rec.get('utilisation_pct')} % with {rec['pad_sites']} free site(s) beside "
                       f"every cell; target >= {spec['min']} % with none")
            elif (rec.get("utilisation_pct") or 0) < spec["min"]:
                why = f"{rec.get('utilisation_pct')} % < {spec['min']} %"
            elif not rec["passed"]:
                why = f"not signed off at that density: {rec.get('reason')}"
            else:
                why = None
            if why:
                out.append(Row(f"block {b}", "block_utilisation_pct", why))
    return out


def kit_rows(ev: Evidence, spec: dict) -> list:
    """The kit's cells in the style comparison: measured at the load brief.yaml names."""
    out = []
    for cell in spec["cells"]:
        for name, check in spec["checks"].items():
            corner = name.split("_", 1)[1]
            rec = load("compare", f"{cell}_{corner}", ev.build)
            reason = ev.result("compare", f"{cell}_{corner}", check["by"])
            if reason is None and rec.get("load_ff") != spec["load_ff"]:
                reason = f"measured at {rec.get('load_ff')} fF, not {spec['load_ff']} fF"
            if reason:
                out.append(Row(cell, name, reason))
    return out


def bench_reason(ev: Evidence, bench: str, name: str, spec: dict):
    """None when the bench record passed and carries the measurements the
    brief asks of it (ring: DATA-to-DATA time over `intervals` and the rate;
    tree: ceil(log4 n) levels)."""
    reason = ev.result("bench", name, spec["by"])
    if reason:
        return reason
    rec = load("bench", name, ev.build)
    if "intervals" in spec:
        if (rec.get("intervals") or 0) < spec["intervals"] or not rec.get("tdd_ps") \
                or not rec.get("rate_mhz"):
            return (f"no DATA-to-DATA time over {spec['intervals']} intervals and rate recorded "
                    f"(intervals {rec.get('intervals')}, tdd_ps {rec.get('tdd_ps')}, "
                    f"rate_mhz {rec.get('rate_mhz')})")
    if spec.get("log4_levels"):
        n, levels = rec.get("inputs"), rec.get("levels")
        if not n or levels is None:
            return "no tree size and levels recorded"
        want = 0
        while 4 ** want < n:
            want += 1
        if levels != want:
            return f"{levels} levels over {n} inputs; ceil(log4 {n}) = {want}"
    return None


def promise_rows(ev: Evidence, promises: dict) -> list:
    out = []
    for name, spec in promises.items():
        kind, rec_name = spec["record"].rsplit("/", 1)
        reason = ev.result(kind, rec_name, spec["by"])
        if reason:
            out.append(Row(name, "promise", reason))
    return out


def next_release_cells(brief) -> list:
    nxt = brief.get("next_release") or {}
    drive = brief["library"]["drive"]
    return ([f"nalto_{g}_{s}_{drive}" for s in nxt.get("styles", [])
             for g in brief["library"]["gates"]] + list(nxt.get("cells", {})))


def evaluate(brief=None, build=None, root=ROOT, ci_time=CI_TIME) -> list:
    """Every unmet item of the brief as a Row, in brief order; the evidence
    from the build folder `build` (default build/) and the CI time from
    `ci_time` (default reports/ci_time.json)."""
    brief = brief or load_brief()
    ev = Evidence(build)
    lib_cells = library_cells(brief)
    checks = brief["library"]["checks"]
    generic = [f for f in brief["faults"] if f["cells"] == "library"]
    rows = []
    for cell in lib_cells:
        rows += cell_rows(ev, cell, checks, waiting=sum(len(f["checks"]) for f in generic))
    laid_out = set(lib_cells) - {r.subject for r in rows if r.item == "layout"}
    refs = brief.get("references", {})
    if "kit" in refs:
        rows += kit_rows(ev, refs["kit"])
    if "dyn" in refs:
        dyn_checks = {k: checks[k] for k in refs["dyn"]["checks"]}
        for g in refs["dyn"]["gates"]:
            rows += cell_rows(ev, f"nalto_{g}_dyn_{brief['library']['drive']}", dyn_checks)
    if "weakkeeper" in refs:
        from nalto.schematic.styles import weakkeeper_cells
        for cell in weakkeeper_cells():
            for name, spec in refs["weakkeeper"]["checks"].items():
                reason = ev.result("weakkeeper", f"{cell}.{name}", spec["by"])
                if reason:
                    rows.append(Row(cell, name, reason))
    for bench, spec in brief.get("benches", {}).items():
        names = ([f"{bench}_{s}_{c}" for s in spec["styles"] for c in spec["corners"]]
                 if "styles" in spec else [bench])
        for name in names:
            reason = bench_reason(ev, bench, name, spec)
            if reason:
                rows.append(Row(name, "bench", reason))
    for block, spec in brief.get("blocks", {}).items():
        reason = ev.result("blocks", block, spec["by"])
        if reason:
            rows.append(Row(f"block {block}", "signoff", reason))
    for fault in brief.get("faults", []):
        rows += fault_rows(ev, fault, lib_cells, laid_out)
    rows += promise_rows(ev, brief.get("promises", {}))
    for cell in next_release_cells(brief):
        rows += [Row(r.subject, f"next release: {r.item}", r.reason)
                 for r in cell_rows(ev, cell, checks)]
    rows += figure_rows(ev, brief.get("figures", {}), root, ci_time)
    return rows


# ------------------------------------------------------------------ output

def markdown(rows) -> str:
    L = ["# Unmet items", "",
         "Generated by `python -m nalto.unmet` (printed last by `make test`) from the results "
         "recorded in `build/`, against `brief.yaml`. Every item of the brief without a recorded "
         "pass is one row; a cell that is not laid out is one row (its other checks wait on it). "
         "`make release` refuses while this list holds a row.", run_line("python -m nalto.unmet"), "",
         f"**{len(rows)} unmet items.**", ""]
    if rows:
        L += ["| subject | item | reason |", "|---|---|---|"]
        L += [f"| {r.subject} | {r.item} | {r.reason} |" for r in rows]
    return "\n".join(L) + "\n"


def grouped_lines(rows) -> list:
    """The rows grouped by item, then by reason: each reason once, with
    every subject it holds for."""
    items = {}
    for r in rows:
        items.setdefault(r.item, {}).setdefault(r.reason, []).append(r.subject)
    out = []
    for item, reasons in items.items():
        n = sum(len(s) for s in reasons.values())
        if len(reasons) == 1:
            (reason, subjects), = reasons.items()
            out += [f"  {item} ({n}): {reason}", f"      {' '.join(subjects)}"]
        else:
            out.append(f"  {item} ({n}):")
            for reason, subjects in reasons.items():
                out += ([f"      {subjects[0]}: {reason}"] if len(subjects) == 1 else
                        [f"      {reason}:", f"          {' '.join(subjects)}"])
    return out


def release(rows, build=None, table=REPORT) -> Path:
    """Pack the views, the brief and the reports into build/release/."""
    import tarfile
    if rows:
        raise NaltoError(f"release refused: {len(rows)} unmet items (see {table})")
    out = Path(build or BUILD) / "release" / "nalto-views.tar.gz"
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    with tarfile.open(tmp, "w:gz") as tar:
        for part in ("views", "reports", "brief.yaml"):
            tar.add(ROOT / part, arcname=f"nalto/{part}")
    tmp.replace(out)
    return out


def main(argv=None) -> int:
    from nalto.schematic.netlist import write_atomic
    ap = argparse.ArgumentParser(prog="python -m nalto.unmet", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--release", action="store_true", help="refuse while the list holds a row")
    ap.add_argument("--out", default=str(REPORT), help="markdown report (default reports/unmet.md)")
    args = ap.parse_args(argv)
    try:
        rows = evaluate()
        write_atomic(Path(args.out), markdown(rows))
        print(f"UNMET: {len(rows)} items of brief.yaml have no recorded pass"
              + (":" if rows else " (all built)"))
        for line in grouped_lines(rows):
            print(line)
        print(f"(table: {args.out})")
        if args.release:
            print(f"release: {release(rows, table=args.out)}")
    except NaltoError as exc:
        print(f"UNMET ERROR: {exc}" if not args.release or "release refused" not in str(exc)
              else str(exc), file=sys.stderr)
        return 1 if "release refused" in str(exc) else 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
