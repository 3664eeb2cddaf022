"""Check sheets: many small layouts on one GDS, one kit tool run for all.

A kit DRC or LVS run spends most of its time starting KLayout and compiling
the deck; the layouts of a library are small, so one run over a sheet of
them costs little more than a run over one. Each layout keeps its own cell
(renamed <cell>__<target>), SHEET_GAP_NM from the next, so nothing
interacts; DRC violations go to the layout whose frame holds them, and kit
LVS (deep mode, one schematic subcircuit per layout) gives a verdict per
subcircuit. Used by the library check (nalto.flow.check) and the damage
harness (nalto.verify.damage)."""
import re
from dataclasses import dataclass
from pathlib import Path

from nalto.paths import CDL_DIR, NaltoError

METAL1_TEXT = (8, 25)
SHEET_GAP_NM = 20000           # space between the layouts placed on a check sheet


def _sheet_name(cell, target):
    return f"{cell}__{target}"


def declared_pins(cell):
    """The library's declared pin order of `cell` (inputs, RST, Z, VDD, VSS: the
    order of its LEF, Liberty and Verilog views), from the cell's gate."""
    from nalto.logic.gates import parse_cell
    return parse_cell(cell).gate.pins


def subckt_ports(cdl: Path, cell: str) -> list:
    for ln in Path(cdl).read_text().splitlines():
        tok = ln.split()
        if tok and tok[0].upper() == ".SUBCKT" and tok[1] == cell:
            return tok[2:]
    raise NaltoError(f"no .SUBCKT {cell} in {cdl}")


def build_sheet(targets, gds_out, lvs: bool = False):
    """targets: [(cell, target, gds)] or [(cell, target, gds, cdl)] (cdl: the
    schematic of that layout, default build/cdl/<cell>.cdl). Writes the sheet
    GDS (top cell SHEET) and, for LVS, its CDL beside it. Returns
    {(cell, target): frame box (dbu)}.

    For LVS the sheet binds each layout as a block binds a cell: an X line
    whose nets follow the library's declared pin order, whatever the order of
    the .SUBCKT line. The pin labels are lifted to the sheet as <pin>_<i>
    (VSS is one net through the substrate), the X line's nets carry the same
    names, and lvs_sheet fails a layout whose labelled nets the compare pairs
    with schematic nets of other names."""
    import klayout.db as db
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("SHEET")
    frames, cdl, inst = {}, [], []
    x = 0
    for i, (cell, target, gds, *rest) in enumerate(targets):
        cdl_in = Path(rest[0]) if rest and rest[0] else CDL_DIR / f"{cell}.cdl"
        src = db.Layout()
        src.read(str(gds))
        sc = src.cell(cell)
        if sc is None:
            raise NaltoError(f"{gds} has no cell {cell}")
        sc.flatten(True)
        name = _sheet_name(cell, target)
        new = sheet.create_cell(name)
        new.copy_tree(sc)
        box = new.bbox()
        dx = x - box.left
        top.insert(db.CellInstArray(new.cell_index(), db.Trans(dx, 0)))
        frames[(cell, target)] = box.moved(dx, 0)
        x += box.width() + SHEET_GAP_NM
        if not lvs:
            continue
        ports = declared_pins(cell)
        if sorted(ports) != sorted(subckt_ports(CDL_DIR / f"{cell}.cdl", cell)):
            raise NaltoError(f"{cell}: declared pins {ports} differ from its schematic's")
        # lift the pin labels to the sheet (VSS is one net through the substrate)
        lt, lp = sheet.layer(*METAL1_TEXT), sheet.layer(8, 2)
        for sh in new.shapes(sheet.layer(*METAL1_TEXT)).each():
            if sh.is_text() and sh.text.string in ports:
                t, d = sh.text, sh.text.trans.disp
                net = "VSS" if t.string == "VSS" else f"{t.string}_{i}"
                top.shapes(lt).insert(db.Text(net, db.Trans(d.x + dx, d.y)))
                top.shapes(lp).insert(db.Box(d.x + dx - 5, d.y - 5, d.x + dx + 5, d.y + 5))
        text = cdl_in.read_text()
        subckt_ports(cdl_in, cell)          # the copy must hold the cell's .SUBCKT line
        out = []
        for ln in text.splitlines():
            tok = ln.split()
            if tok and tok[0].upper() == ".SUBCKT" and tok[1] == cell:
                ln = " ".join([tok[0], name] + tok[2:])
            out.append(ln)
        cdl.append("\n".join(out))
        nets = ["VSS" if p == "VSS" else f"{p}_{i}" for p in ports]
        inst.append(f"X{i} " + " ".join(nets) + f" {name}")
    gds_out = Path(gds_out)
    gds_out.parent.mkdir(parents=True, exist_ok=True)
    sheet.write(str(gds_out))
    if lvs:
        gds_out.with_suffix(".cdl").write_text(
            "\n\n".join(cdl) + "\n\n.SUBCKT SHEET\n" + "\n".join(inst) + "\n.ENDS\n")
    return frames


_POINT = None


def _lyrdb_points(path):
    """[(category, cell, (x_um, y_um))] of every item of a KLayout report database
    (the coordinates are in the item's cell)."""
    import re
    import xml.etree.ElementTree as ET
    from nalto.verify.drc import _strip_quotes
    global _POINT
    _POINT = _POINT or re.compile(r"(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)")
    out = []
    items = ET.parse(path).getroot().find("items")
    for item in (items.findall("item") if items is not None else []):
        cat = _strip_quotes(item.findtext("category"))
        text = " ".join(v.text or "" for v in item.iter("value"))
        m = _POINT.search(text)
        out.append((cat, (item.findtext("cell") or "").strip(),
                    (float(m.group(1)), float(m.group(2))) if m else None))
    return out


def drc_sheet(targets, run_dir):
    """Kit DRC once over a sheet of `targets`; {(cell, target): Counter rule -> n}."""
    from collections import Counter
    from nalto.verify.drc import run_drc
    run_dir = Path(run_dir)
    frames = build_sheet(targets, run_dir / "sheet.gds")
    res = run_drc(run_dir / "sheet.gds", "SHEET", run_dir / "drc")
    per = {k: Counter() for k in frames}
    by_name = {_sheet_name(*k): k for k in frames}
    lost = Counter()
    for db_path in res.lyrdbs:
        for cat, where, pt in _lyrdb_points(db_path):
            key = by_name.get(where)
            if key is None and where in ("", "SHEET") and pt is not None:
                x, y = round(pt[0] * 1000), round(pt[1] * 1000)
                for k, f in frames.items():
                    if f.left - 1000 <= x <= f.right + 1000:
                        key = k
                        break
            if key is None:
                lost[cat] += 1
            else:
                per[key][cat] += 1
    if lost:
        raise NaltoError(f"kit DRC of {run_dir / 'sheet.gds'}: {sum(lost.values())} violations "
                         f"outside every cell ({dict(lost)}); log {res.log}")
    return per


@dataclass
class SheetVerdict:
    passed: bool
    why: str = ""             # what KLayout found wrong (empty on a pass)


def lvs_sheet(targets, run_dir, bound: bool = False):
    """Kit LVS (deep mode) once over a sheet of `targets`;
    {(cell, target): SheetVerdict}: the layout's subcircuit matches its
    schematic. With `bound`, also every top net of its frame (<pin>_<i>) is
    paired with the schematic net of the same name: the cell is bound as a
    block binds it. KLayout skips the sheet's top circuit when a subcircuit
    fails; a bound sheet whose top circuit was skipped is an error (the
    binding is undecided)."""
    from nalto.verify.lvs import (circuit_pair, lvsdb_of, mismatch_findings, net_name_mismatches,
                                  read_xref, run_lvs)
    import klayout.db as db
    run_dir = Path(run_dir)
    frames = build_sheet(targets, run_dir / "sheet.gds", lvs=True)
    res = run_lvs(run_dir / "sheet.gds", run_dir / "sheet.cdl", "SHEET", run_dir / "lvs",
                  extra_args=["--run_mode=deep"])
    _, xref = read_xref(lvsdb_of(run_dir / "lvs"))
    status = {}
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        name = (a or b).name
        if a is None or b is None:
            status[name.lower()] = SheetVerdict(False, f"circuit only in the "
                                                       f"{'layout' if a else 'schematic'}")
        elif cp.status() == db.NetlistCrossReference.Match:
            status[name.lower()] = SheetVerdict(True)
        else:
            status[name.lower()] = SheetVerdict(False, "; ".join(mismatch_findings(xref, cp))
                                                or str(cp.status()))
    keys = list(frames)
    out = {}
    for cell, target in keys:
        name = _sheet_name(cell, target).lower()
        if name not in status:
            raise NaltoError(f"kit LVS of {run_dir / 'sheet.gds'}: no verdict for {name}; log {res.log}")
        out[(cell, target)] = status[name]
    if not bound:
        return out
    # the top nets: a net of frame i is named <pin>_<i>
    sheet = circuit_pair(xref, "SHEET")
    failing = [k for k in keys if not out[k].passed]
    if sheet.status() == db.NetlistCrossReference.Skipped:
        raise NaltoError(f"kit LVS of {run_dir / 'sheet.gds'}: the sheet's top circuit was not "
                         f"compared (subcircuits that fail: {failing}); the binding is undecided; "
                         f"log {res.log}")
    suffix = re.compile(r"_(\d+)$")

    def frame_of(net_name):
        m = suffix.search(net_name or "")
        return keys[int(m.group(1))] if m and int(m.group(1)) < len(keys) else None
    bad = [(a, b, "paired with") for a, b in net_name_mismatches(xref, sheet)]
    for np_ in xref.each_net_pair(sheet):
        if np_.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
            a, b = np_.first(), np_.second()
            bad.append((a.name if a else "", b.name if b else "", "unmatched against"))
    # a shared net (VSS) that does not match is put down to the layouts that
    # fail already; with none failing it cannot be attributed: an error
    for a, b, how in bad:
        hit = {k for k in (frame_of(a), frame_of(b)) if k}
        if not hit and not failing:
            raise NaltoError(f"kit LVS of {run_dir / 'sheet.gds'}: top net pair {a!r}<->{b!r} "
                             f"belongs to no layout of the sheet; log {res.log}")
        for k in hit:
            why = f"labelled net {a} {how} schematic net {b}"
            prev = out[k]
            out[k] = SheetVerdict(False, f"{prev.why}; {why}" if prev.why else why)
    return out
