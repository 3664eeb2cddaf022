"""The full check of built cells: kit DRC alone and in an abutment array,
kit LVS against the independent schematic, Magic extraction with parasitic
C, and the extracted netlist simulated against the library's Verilog model
at the typical and slow corners.

The simulation (nalto.char.bench.run_bench, ngspice) walks the inputs along
the covering walk of the Python gate model (nalto.char.bench.make_walk over
nalto.logic.model.GateModel). The expected Z after every step, the energy
vector and the energy steps' expected Z come from the cell's module in the
Verilog view (default views/verilog/nalto.v): nalto.views.vsim.verilog_next_z
runs that module in Icarus along the same walk (then every input vector
applied at once from NULL, as the energy steps apply one) and returns the
table {(input vector, previous Z): Z} it gave. So the extracted netlist is
compared with the Verilog model itself; a (vector, previous Z) pair the
Icarus run never reached, or a Verilog that does not run, fails sim_typ and
sim_slow with the reason as the log. Each sim_<corner> entry records model "verilog",
the Verilog file and the number of Icarus steps read.

    python -m nalto.flow.check [CELL ...] [--jobs N]   (default: every library cell)

Results go to build/checks/<cell>.json; the command exits non-zero and names
the cell, the check and the log to read when anything fails."""
import argparse
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor, as_completed
from pathlib import Path

from nalto.paths import BUILD, CDL_DIR, GDS_DIR, RUN_DIR, NaltoError, cpus
from nalto.schematic.netlist import write_atomic
from nalto.views.verilog import VERILOG_OUT

CHECK_DIR = BUILD / "checks"
CORNERS = ("typ", "slow")
ABUT_NEIGHBOURS = None     # the abutment module's default kit neighbours


def check_cell(cell: str, corners=CORNERS, drc=None, verilog=VERILOG_OUT) -> dict:
    """All checks of one built cell. `drc`: the two DRC verdicts already
    found on a check sheet ({"drc": facts, "drc_abutment": facts}, see
    drc_many); without it the cell and its abutment array get a kit DRC
    run each. `verilog`: the Verilog file whose module of the cell the
    extracted netlist is compared with (default: the committed view)."""
    from nalto.char.bench import make_walk, model_for, run_bench
    from nalto.logic.gates import parse_cell
    from nalto.results import gds_digest
    from nalto.verify.abutment import build_abutment_array
    from nalto.verify.drc import run_drc
    from nalto.verify.extract import extract
    from nalto.verify.lvs import run_lvs
    from nalto.views.vsim import NotInVerilogRun, verilog_next_z

    gds, cdl = GDS_DIR / f"{cell}.gds", CDL_DIR / f"{cell}.cdl"
    for f in (gds, cdl):
        if not f.is_file():
            raise NaltoError(f"{f} is missing: run `make cell CELL={cell}` first")
    t0 = time.monotonic()
    # the layout these results hold for (nalto.unmet voids them when it changes)
    out = {"cell": cell, "gds_sha": gds_digest(cell), "checks": {}}

    def record(name, passed, log, **facts):
        out["checks"][name] = {"passed": bool(passed), "log": str(log), **facts}

    # the independent tool runs go side by side
    with ThreadPoolExecutor(max_workers=4) as pool:
        if drc is None:
            f_drc = pool.submit(run_drc, gds, cell, RUN_DIR / "drc" / cell)
            abut_gds, abut_top = build_abutment_array(gds, cell, GDS_DIR / f"abut_{cell}.gds")
            f_abut = pool.submit(run_drc, abut_gds, abut_top, RUN_DIR / "drc" / f"abut_{cell}")
        f_lvs = pool.submit(run_lvs, gds, cdl, cell, RUN_DIR / "lvs" / cell)
        f_ext = pool.submit(extract, gds, cell)
        if drc is None:
            drc = {name: _drc_facts(f.result()) for name, f in
                   (("drc", f_drc), ("drc_abutment", f_abut))}
        lvs, ext = f_lvs.result(), f_ext.result()
    for name in ("drc", "drc_abutment"):
        out["checks"][name] = drc[name]
    record("lvs", lvs.passed, lvs.log, seconds=round(lvs.seconds, 1), verdict=lvs.verdict)

    gate = parse_cell(cell).gate.name
    inputs, next_z = model_for(gate)
    verilog = Path(verilog).resolve()
    try:
        # the Verilog's Z along the Python model's walk: the expected Z of every step
        vmodel = verilog_next_z(cell, verilog, RUN_DIR / "verilog_sim" / cell)
        walk = vmodel.walk(make_walk(inputs, next_z))
        error = None
    except NaltoError as exc:
        vmodel, walk, error = None, None, exc

    def bench(c):
        try:
            return run_bench(ext.path, ext.ports, inputs, vmodel, corner=c, cell=cell,
                             driver="buf", walk=walk, run_dir=RUN_DIR / "bench" / f"{cell}_{c}")
        except NotInVerilogRun as exc:      # the Verilog gives no value to compare with
            return exc
    if error is None:
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            benches = dict(zip(corners, pool.map(bench, corners)))
    else:
        benches = {c: error for c in corners}
    for c, b in benches.items():
        if isinstance(b, NaltoError):
            record(f"sim_{c}", False, b, seconds=None, model="verilog", verilog=str(verilog),
                   verilog_steps=None, mismatches=None, tplh_ps=[], tphl_ps=[], energy_fj=None,
                   stressed=[])
            continue
        record(f"sim_{c}", b.passed, b.log, seconds=round(b.seconds, 1),
               model="verilog", verilog=str(verilog), verilog_steps=vmodel.steps,
               mismatches=len(b.mismatches),
               tplh_ps=[round(x * 1e12, 1) for x in b.tplh],
               tphl_ps=[round(x * 1e12, 1) for x in b.tphl],
               energy_fj=(None if b.energy_per_op is None
                          else round(b.energy_per_op * 1e15, 2)),
               stressed=b.stressed)
    out["extracted"] = str(ext.path)
    out["seconds"] = round(time.monotonic() - t0, 1)
    out["passed"] = all(c["passed"] for c in out["checks"].values())
    write_atomic(CHECK_DIR / f"{cell}.json", json.dumps(out, indent=1) + "\n")
    return out


def _drc_facts(res) -> dict:
    return {"passed": res.passed, "log": str(res.log), "seconds": round(res.seconds, 1),
            "violations": res.total, "per_rule": dict(res.per_rule)}


def drc_many(cells, jobs, log=print) -> dict:
    """Kit DRC of every cell alone and in its abutment array, on check
    sheets (nalto.verify.sheet): `jobs` sheets side by side, each holding
    its share of the layouts. {cell: {"drc": facts, "drc_abutment": facts}};
    a cell whose GDS is missing is left out (check_cell reports it)."""
    from nalto.verify.abutment import build_abutment_array
    from nalto.verify.sheet import drc_sheet
    targets = []
    for c in cells:
        gds = GDS_DIR / f"{c}.gds"
        if not gds.is_file():
            continue
        abut_gds, abut_top = build_abutment_array(gds, c, GDS_DIR / f"abut_{c}.gds")
        targets += [(c, "alone", gds), (abut_top, "abutment", abut_gds)]
    n = max(1, min(jobs, len(targets) // 2))
    chunks = [targets[i::n] for i in range(n)]
    t0 = time.monotonic()
    per = {}
    with ThreadPoolExecutor(max_workers=n) as pool:
        futs = [pool.submit(drc_sheet, ch, RUN_DIR / "drc" / f"sheet{i}") for i, ch in enumerate(chunks)]
        for i, f in enumerate(futs):
            per.update({k: (v, RUN_DIR / "drc" / f"sheet{i}" / "drc" / "nalto_drc.log")
                        for k, v in f.result().items()})
    seconds = round(time.monotonic() - t0, 1)
    log(f"kit DRC of {len(targets)} layouts on {n} sheets: {seconds} s")
    out = {}
    for c in cells:
        if (c, "alone") not in per:
            continue
        facts = {}
        for name, key in (("drc", (c, "alone")), ("drc_abutment", (f"abut_{c}", "abutment"))):
            counts, logf = per[key]
            total = sum(counts.values())
            facts[name] = {"passed": total == 0, "log": str(logf), "seconds": None,
                           "violations": total, "per_rule": dict(counts)}
        out[c] = facts
    return out


def _check_one(cell, drc=None):
    try:
        return check_cell(cell, drc=drc)
    except NaltoError as exc:        # a missing input: the cell fails, the run goes on
        return {"cell": cell, "seconds": 0.0, "passed": False,
                "checks": {"inputs": {"passed": False, "log": str(exc)}}}


def check_many(cells, jobs=None, log=print) -> dict:
    """check_cell on many cells at once: first the kit DRC of all of them
    on check sheets (drc_many, its wall time printed), then per cell LVS,
    extraction and the two simulations. Each cell runs its tool runs side by
    side, so one cell per two cores keeps them all busy. Prints a progress
    line per cell and the tool time spent per stage."""
    jobs = jobs or max(1, cpus() // 2)
    t0 = time.monotonic()
    drc = drc_many(cells, 2 * jobs, log=log)
    drc_wall = time.monotonic() - t0
    results = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(_check_one, c, drc.get(c)): c for c in cells}
        for fut in as_completed(futs):
            res = results[futs[fut]] = fut.result()
            verdicts = ", ".join(f"{k} {'ok' if v['passed'] else 'FAIL'}" for k, v in res["checks"].items())
            log(f"[{len(results)}/{len(cells)}] {res['cell']}: {verdicts} ({res['seconds']} s)")
    stages = {}
    for r in results.values():
        for k, v in r["checks"].items():
            if v.get("seconds") is not None:      # the DRC ran on the sheets, timed apart
                stages[k] = stages.get(k, 0.0) + v["seconds"]
    log(f"checked {len(cells)} cells in {time.monotonic() - t0:.0f} s wall, {jobs} at a time; "
        f"kit DRC sheets {drc_wall:.0f} s wall; tool time per stage: "
        + ", ".join(f"{k} {v:.0f} s" for k, v in stages.items()))
    return results


def failures(result: dict) -> list:
    return [f"{result['cell']}: {name} failed, read {c['log']}"
            for name, c in result["checks"].items() if not c["passed"]]


def main(argv=None) -> int:
    from nalto.flow.build import LIBRARY_CELLS, check_name
    ap = argparse.ArgumentParser(prog="python -m nalto.flow.check", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=None, help="cells at a time (default: cores / 2)")
    args = ap.parse_args(argv)
    cells = args.cells or LIBRARY_CELLS
    try:
        for c in cells:
            check_name(c)
    except NaltoError as exc:
        print(f"CHECK ERROR: {exc}", file=sys.stderr)
        return 2
    results = check_many(cells, args.jobs, log=lambda m: print(m, flush=True))
    bad = [line for c in cells for line in failures(results[c])]
    for line in bad:
        print("FAIL " + line, file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
