"""Regenerate or check every committed view.

    python -m nalto.views [--jobs N]            regenerate views/ (all four files)
    python -m nalto.views --check [--jobs N]    compare views/ with a fresh regeneration

Regeneration: the cells of nalto.flow.build.LIBRARY_CELLS must be built
(build/gds). Each GDS is extracted by Magic (parasitic C) into
build/views/ext/; the LEF, both Liberty files and the Verilog are written
into build/views/out/ first; only when all four are written are they copied
into views/ (each file via a temporary file and an atomic rename).
Characterization results are cached in build/char/<cell>_<corner>.json,
keyed by the hash of the extracted netlist, the corner, the axes and the
method (nalto.views.char.netlist_key); a cached cell is not simulated again.

--check:
- LEF: regenerated fully from the GDS and compared byte for byte; the
  committed LEF's ports are also compared shape by shape with the GDS pin
  shapes (nalto.views.lef.compare_lef_gds).
- Liberty: every cell and corner is characterized (from build/char when the
  key matches, else simulated, on --jobs workers), the text regenerated and compared byte for byte (the
  characterization is deterministic, see nalto.views.char); a cell whose
  committed key differs from the fresh extraction's is named. Then one bench
  re-simulation per cell and corner (nalto.char.bench, stress off, 50 ps
  10-90 % ramp, 10 fF) must agree with the committed table
  within 10 % on every arc the bench and the Liberty share.
- Verilog: regenerated from the committed typ Liberty (checked above) and
  compared byte for byte; every cell is then walked in Icarus against
  GateModel (nalto.views.vsim).
Exit status 1 on any difference, 2 on an error.
"""
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nalto.paths import BUILD, GDS_DIR, VIEWS, NaltoError, cpus
from nalto.schematic.netlist import write_atomic
from nalto.views import char as ch
from nalto.views import lef as lefmod
from nalto.views import liberty as libmod
from nalto.views import verilog as vmod

EXT = BUILD / "views" / "ext"
OUT = BUILD / "views" / "out"
CORNERS = ("typ", "slow")


def view_files(root: Path) -> dict:
    """{name: path} of the four views under a views root."""
    root = Path(root)
    return {"lef": root / "lef" / "nalto.lef",
            "lib_typ": libmod.lib_path("typ", root / "lib"),
            "lib_slow": libmod.lib_path("slow", root / "lib"),
            "verilog": root / "verilog" / "nalto.v"}


def extract_all(cells, jobs=None, log=print):
    from nalto.verify.extract import extract
    for c in cells:
        if not (GDS_DIR / f"{c}.gds").is_file():
            raise NaltoError(f"{c} is not built (build/gds/{c}.gds): run `make library` "
                             f"or `python -m nalto.flow.build {c}`")
    t0 = time.time()

    def one(c):
        return extract(GDS_DIR / f"{c}.gds", c, out=EXT / f"{c}.spice")
    with ThreadPoolExecutor(max_workers=jobs or cpus()) as pool:
        list(pool.map(one, cells))
    log(f"extracted {len(cells)} cells in {time.time() - t0:.1f} s")


def generate(cells, out_root=OUT, jobs=None, log=print) -> dict:
    """Write all four views under out_root; returns view_files(out_root)."""
    files = view_files(out_root)
    write_atomic(files["lef"], lefmod.lef_text(cells, ext_dir=EXT))
    log(f"LEF: {files['lef']}")
    libmod.write_libs(cells, Path(out_root) / "lib", CORNERS, jobs=jobs, log=log, ext_dir=EXT)
    log(f"Liberty: {files['lib_typ']}, {files['lib_slow']}")
    lib = libmod.parse_lib(files["lib_typ"].read_text())
    write_atomic(files["verilog"], vmod.verilog_text(cells, lib))
    log(f"Verilog: {files['verilog']}")
    return files


def install(files: dict, views_root=VIEWS, log=print):
    dest = view_files(views_root)
    for k, src in files.items():
        d = dest[k]
        d.parent.mkdir(parents=True, exist_ok=True)
        tmp = d.with_name(d.name + ".tmp")
        shutil.copyfile(src, tmp)
        tmp.replace(d)
        log(f"  -> {d}")


def check(cells, views_root=VIEWS, jobs=None, log=print) -> list:
    """Differences between the committed views and a fresh regeneration."""
    from nalto.views.vsim import run_icarus
    fails = []
    com = view_files(views_root)
    for k, p in com.items():
        if not p.is_file():
            fails.append(f"{p} is missing")
    if fails:
        return fails
    files = view_files(OUT)
    # LEF
    text = lefmod.lef_text(cells, ext_dir=EXT)
    write_atomic(files["lef"], text)
    if text != com["lef"].read_text():
        fails.append(f"{com['lef']} differs from a fresh regeneration ({files['lef']})")
    for e in lefmod.compare_lef_gds(com["lef"], cells):
        fails.append(f"LEF vs GDS: {e}")
    log(f"LEF checked ({len(fails)} problems so far)")
    # Liberty
    recs = ch.characterize_many(cells, CORNERS, jobs=jobs, ext_dir=EXT, log=log)
    areas = {c: libmod.cell_area(c) for c in cells}
    for k in CORNERS:
        committed = com[f"lib_{k}"].read_text()
        parsed = libmod.parse_lib(committed)
        for c in cells:
            if c not in parsed:
                fails.append(f"{com[f'lib_{k}']}: no cell {c}")
            elif parsed[c]["key"] != recs[(c, k)]["key"]:
                fails.append(f"{com[f'lib_{k}']}: {c} was characterized from key "
                             f"{parsed[c]['key']}, the fresh extraction has {recs[(c, k)]['key']}")
        text = libmod.lib_text({c: recs[(c, k)] for c in cells}, k, areas)
        write_atomic(files[f"lib_{k}"], text)
        if text != committed:
            fails.append(f"{com[f'lib_{k}']} differs from a fresh regeneration ({files[f'lib_{k}']})")
        log(f"Liberty {k}: regenerated and compared")

        resims = libmod.resim_many([c for c in cells if c in parsed], k, parsed, EXT, jobs)
        for c, rows in resims.items():
            for pin, zd, t_ps, b_ps, err in rows:
                flag = "ok" if err <= libmod.RESIM_TOL else "FAIL"
                log(f"  {c} {k} {pin}->Z {zd}: table {t_ps:.1f} ps, bench {b_ps:.1f} ps, "
                    f"{err * 100:.1f} % {flag}")
                if err > libmod.RESIM_TOL:
                    fails.append(f"{c} {k} {pin}->Z {zd}: Liberty {t_ps:.1f} ps vs bench "
                                 f"{b_ps:.1f} ps ({err * 100:.1f} % > {libmod.RESIM_TOL * 100:.0f} %)")
    # Verilog
    text = vmod.verilog_text(cells, libmod.parse_lib(com["lib_typ"].read_text()))
    write_atomic(files["verilog"], text)
    if text != com["verilog"].read_text():
        fails.append(f"{com['verilog']} differs from a fresh regeneration ({files['verilog']})")
    for c in cells:
        mm = run_icarus(com["verilog"], c, work=BUILD / "runs" / "views_icarus" / c)
        if mm:
            fails.append(f"Icarus {c}: {len(mm)} mismatches with the model, first: {mm[0]}")
    log(f"Verilog checked; Icarus walks of {len(cells)} cells done")
    return fails


def main(argv=None) -> int:
    import argparse
    from nalto.flow.build import LIBRARY_CELLS
    ap = argparse.ArgumentParser(prog="python -m nalto.views", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--check", action="store_true", help="compare views/ with a regeneration")
    ap.add_argument("--jobs", type=int)
    ap.add_argument("cells", nargs="*", help=argparse.SUPPRESS)
    args = ap.parse_args(argv)
    cells = args.cells or list(LIBRARY_CELLS)
    t0 = time.time()
    try:
        extract_all(cells, args.jobs)
        if args.check:
            fails = check(cells, jobs=args.jobs)
            for f in fails:
                print(f"VIEW CHECK FAILED: {f}")
            print(f"views check: {'PASS' if not fails else 'FAIL'} ({time.time() - t0:.0f} s)")
            return 1 if fails else 0
        files = generate(cells, jobs=args.jobs)
        install(files)
        print(f"views regenerated ({time.time() - t0:.0f} s)")
    except NaltoError as exc:
        print(f"VIEWS ERROR: {exc}", file=sys.stderr)
        return 2
    return 0
