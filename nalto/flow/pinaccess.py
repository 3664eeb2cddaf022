"""Which pins of which cells OpenROAD's detailed router can reach, and why not.

For every cell one OpenROAD run places the cell alone with its signal pins
connected to ports and runs `pin_access`. DRT-0073 'No access point' or
DRT-0085 (no combination of access points) aborts the run, so a cell that
fails gets one run per pin, which gives the full list, not the first one.

Each failing pin also gets a geometric diagnosis from our LEF: for the Via1
pads the tech LEF offers (Metal1 0.29 x 0.21 either way, Metal2 0.29 x 0.20
either way) the set of via centres on the pin where
  (a) the Metal1 pad lies wholly inside the pin's Metal1,
  (b) the Metal1 pad keeps 0.18 um from other nets' Metal1,
  (c) the Metal2 pad keeps 0.21 um from the cell's Metal2 (OBS),
and which of these empties the set first.

    python -m nalto.flow.pinaccess [CELL ...]
"""
import subprocess
import sys
from pathlib import Path

from nalto.paths import BUILD, VIEWS, NaltoError, cpus, flow_platform, require_tool, stdcell

PA_DIR = BUILD / "pnr" / "pin_access"
LEF = VIEWS / "lef" / "nalto.lef"
LIB = VIEWS / "lib" / "nalto_typ_1p20V_25C.lib"
M1_SPACE, M2_SPACE = 0.18, 0.21
# (name, Metal1 pad half w/h, Metal2 pad half w/h) from sg13g2_tech.lef
VIAS = (("Via1_XX", (0.145, 0.105), (0.145, 0.10)),
        ("Via1_XY", (0.145, 0.105), (0.10, 0.145)),
        ("Via1_YX", (0.105, 0.145), (0.145, 0.10)),
        ("Via1_YY", (0.105, 0.145), (0.10, 0.145)))


def parse_lef(path=LEF) -> dict:
    """{macro: {'pins': {pin: [(layer, x1,y1,x2,y2)]}, 'obs': [...]}} of our LEF."""
    macros, cur, pin, layer, in_obs = {}, None, None, None, False
    for raw in Path(path).read_text().splitlines():
        t = raw.split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = macros.setdefault(t[1], {"pins": {}, "obs": []})
        elif cur is None:
            continue
        elif t[0] == "PIN":
            pin, in_obs = t[1], False
            cur["pins"][pin] = []
        elif t[0] == "OBS":
            in_obs, pin = True, None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT":
            r = (layer,) + tuple(float(v) for v in t[1:5])
            (cur["obs"] if in_obs else cur["pins"][pin]).append(r)
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
    return macros


def _region(rects, layer):
    import klayout.db as db
    reg = db.Region()
    for lay, x1, y1, x2, y2 in rects:
        if lay == layer:
            reg.insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    return reg.merged()


def diagnose(macro: dict, pin: str) -> dict:
    """Geometric via-pad room on `pin` (see module doc). Returns
    {'fits': bool, 'via': name or None, 'why': text}."""
    others = [r for p, rs in macro["pins"].items() if p not in (pin,) for r in rs] + macro["obs"]
    pin_m1 = _region(macro["pins"][pin], "Metal1")
    oth_m1 = _region([r for r in others if r[0] == "Metal1"], "Metal1")
    oth_m2 = _region(others, "Metal2")      # the pin's own Metal2 is pin (PORT)
    um = lambda v: round(v * 1000)
    strict, loose, reasons = None, None, []
    for name, (w1, h1), (w2, h2) in VIAS:
        keep1 = oth_m1.sized(um(M1_SPACE + w1), um(M1_SPACE + h1), 2)
        keep2 = oth_m2.sized(um(M2_SPACE + w2), um(M2_SPACE + h2), 2)
        inside = pin_m1.sized(-um(w1), -um(h1), 2)         # (a) pad inside the pin
        if strict is None and not (inside - keep1 - keep2).is_empty():
            strict = (name, (inside - keep1 - keep2).bbox())
        on_pin = pin_m1 - keep1                             # centre on the pin, (b)
        if on_pin.is_empty():
            reasons.append(f"{name}: every centre on the pin puts the Metal1 pad within "
                           f"{M1_SPACE} um of another net's Metal1")
            continue
        room = on_pin - keep2                               # (c)
        if room.is_empty():
            reasons.append(f"{name}: Metal2 pad within {M2_SPACE} um of the cell's Metal2 "
                           f"{_nearest(on_pin, oth_m2)} wherever the Metal1 pad is clear")
            continue
        if loose is None:
            loose = (name, room.bbox())
    box = lambda b: (f"x {b.left / 1000:.3f}..{b.right / 1000:.3f}, "
                     f"y {b.bottom / 1000:.3f}..{b.top / 1000:.3f}")
    centred = _centred(pin_m1, oth_m1, oth_m2)
    if strict:
        return {"fits": True, "via": strict[0], "why": f"{strict[0]} pad fits inside the pin, centre {box(strict[1])}"}
    if loose:
        return {"fits": True, "via": loose[0], "centred": centred,
                "why": f"no pad fits inside the 0.16 um pin; {loose[0]} overhanging the pin is "
                       f"clear only at centre {box(loose[1])}; on the pin's centre line: {centred}"}
    return {"fits": False, "via": None, "why": "; ".join(reasons)}


def _centred(pin_m1, oth_m1, oth_m2) -> str:
    """Is a Via1_XX/YY pad centred on the pin's 0.16 um strip clear? If not, the
    other-net shapes it conflicts with (OpenROAD tries centred positions)."""
    um = lambda v: round(v * 1000)
    line = pin_m1.sized(-75, -75, 2)                   # centre line of 0.16 um strips
    if line.is_empty():
        return "pin has no 0.16 um strip"
    hits = []
    for name, (w1, h1), (w2, h2) in VIAS[:1] + VIAS[3:]:
        ok = line - oth_m1.sized(um(M1_SPACE + w1), um(M1_SPACE + h1), 2) \
            - oth_m2.sized(um(M2_SPACE + w2), um(M2_SPACE + h2), 2)
        if not ok.is_empty():
            return f"{name} centred is clear"
        pads1 = line.sized(um(w1 + M1_SPACE) - 1, um(h1 + M1_SPACE) - 1, 2)
        pads2 = line.sized(um(w2 + M2_SPACE) - 1, um(h2 + M2_SPACE) - 1, 2)
        m1 = [_fmt(p.bbox()) for p in _raw(oth_m1).interacting(pads1).each()]
        m2 = [_fmt(p.bbox()) for p in _raw(oth_m2).interacting(pads2).each()]
        hits.append(f"{name} centred conflicts with Metal1 {', '.join(m1) or '-'} "
                    f"and Metal2 {', '.join(m2) or '-'}")
    return "; ".join(hits)


def _raw(reg):
    """The same shapes as separate boxes (merged polygons are too coarse to name)."""
    import klayout.db as db
    out = db.Region()
    for poly in reg.each():
        for box in db.Region(poly).decompose_trapezoids_to_region().each():
            out.insert(box)
    out.merged_semantics = False
    return out


def _fmt(b):
    return f"({b.left / 1000:.3f},{b.bottom / 1000:.3f})-({b.right / 1000:.3f},{b.top / 1000:.3f})"


def _nearest(centres, m2):
    """The Metal2 box nearest the allowed via centres, as text."""
    if m2.is_empty():
        return ""
    c = centres.bbox().center()
    best = min(m2.each(), key=lambda p: p.bbox().center().distance(c))
    b = best.bbox()
    return f"({b.left / 1000:.3f},{b.bottom / 1000:.3f})-({b.right / 1000:.3f},{b.top / 1000:.3f})"


def _pa_tcl(work: Path) -> str:
    return "\n".join([
        f"read_lef {stdcell('lef', 'sg13g2_tech.lef')}",
        f"read_lef {stdcell('lef', 'sg13g2_stdcell.lef')}",
        f"read_lef {LEF.resolve()}",
        f"read_liberty {LIB.resolve()}",
        f"read_verilog {work / 'top.v'}",
        "link_design pa_top",
        "initialize_floorplan -die_area {0 0 40 40} -core_area {5 5 35 35} -site CoreSite",
        f"source {flow_platform() / 'make_tracks.tcl'}",
        "place_pins -hor_layers Metal3 -ver_layers Metal2",
        "global_placement -skip_initial_place -density 0.3",
        "detailed_placement",
        "set_routing_layers -signal Metal2-Metal5",
        "pin_access",
    ]) + "\n"


def _probe(cell: str, pins, work: Path) -> list:
    """OpenROAD pin access on one `cell` instance with `pins` connected to
    ports; the DRT-0073/0085 lines of the log ([] when every pin is reached)."""
    openroad = require_tool("openroad")
    work.mkdir(parents=True, exist_ok=True)
    ports = [f"p{k}" for k in range(len(pins))]
    decl = [f"  {'output' if pin == 'Z' else 'input'} {q};" for pin, q in zip(pins, ports)]
    conn = ", ".join(f".{pin}({q})" for pin, q in zip(pins, ports))
    (work / "top.v").write_text(f"module pa_top ({', '.join(ports)});\n" + "\n".join(decl)
                                + f"\n  {cell} u0 ({conn});\nendmodule\n")
    (work / "pa.tcl").write_text(_pa_tcl(work))
    p = subprocess.run([openroad, "-no_init", "-exit", str(work / "pa.tcl")], cwd=work,
                       capture_output=True, text=True, timeout=300)
    log = p.stdout + p.stderr
    (work / "pa.log").write_text(log)
    # DRT-0073: no access point on a pin; DRT-0085: no combination of the
    # cell's access points that fits together (either aborts a block's route)
    errs = [ln for ln in log.splitlines() if "DRT-0073" in ln or "DRT-0085" in ln]
    if not errs and "Complete pin access" not in log:
        raise NaltoError(f"OpenROAD pin access on {cell} ({' '.join(pins)}) did not finish; "
                         f"log {work / 'pa.log'}")
    return errs


def probe_cell(cell: str, pins) -> list:
    """[{cell, pin, ok, error}]: one run with every pin connected; only when
    it fails, one run per pin (the first failure aborts OpenROAD, so one pin
    per run gives the full list)."""
    if not _probe(cell, list(pins), PA_DIR / cell / "all"):
        return [{"cell": cell, "pin": pin, "ok": True, "error": ""} for pin in pins]
    rows = []
    for pin in pins:
        errs = _probe(cell, [pin], PA_DIR / cell / pin)
        rows.append({"cell": cell, "pin": pin, "ok": not errs, "error": errs[0] if errs else ""})
    return rows


def survey(cells) -> list:
    """[{cell, pin, ok, error, diagnosis}] for every signal pin of `cells`."""
    from concurrent.futures import ThreadPoolExecutor
    macros = parse_lef()
    jobs = []
    for cell in cells:
        if cell not in macros:
            raise NaltoError(f"{cell} is not in {LEF}: run `make views`")
        jobs.append((cell, [pin for pin in macros[cell]["pins"] if pin not in ("VDD", "VSS")]))
    # one OpenROAD process per cell, independent: all cores at once
    with ThreadPoolExecutor(max_workers=cpus()) as pool:
        rows = [row for rs in pool.map(lambda cp: probe_cell(*cp), jobs) for row in rs]
    for row in rows:
        row["diagnosis"] = diagnose(macros[row["cell"]], row["pin"])
    from nalto.results import record
    for cell, _ in jobs:
        bad = [r["pin"] for r in rows if r["cell"] == cell and not r["ok"]]
        record("pin_access", cell, not bad, f"no access to pin(s) {', '.join(bad)}", cells=[cell])
    return rows


def main(argv=None) -> int:
    from nalto.flow.build import LIBRARY_CELLS
    cells = (argv if argv is not None else sys.argv[1:]) or LIBRARY_CELLS
    try:
        rows = survey(cells)
    except NaltoError as exc:
        print(f"PIN ACCESS ERROR: {exc}", file=sys.stderr)
        return 2
    for r in rows:
        print(f"{r['cell']:22s} {r['pin']:4s} {'ok' if r['ok'] else 'NO ACCESS'}"
              f"  [{r['diagnosis']['why']}]")
    return 0 if all(r["ok"] for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
