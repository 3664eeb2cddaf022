"""DRC, abutment, LVS and extraction proved on kit cells (copied into build/
only) -- and shown able to fail.

Slow tests (kit DRC, ~15-20 s each) carry the `slow` mark."""
import os
import re
from pathlib import Path

import pytest

from nalto.paths import BUILD, NaltoError
from nalto.verify import drc as drc_mod
from nalto.verify import lvs as lvs_mod
from nalto.verify.abutment import ROW_HEIGHT_NM, build_abutment_array
from nalto.verify.drc import parse_lyrdb, run_drc
from nalto.verify.extract import extract
from nalto.verify.kitcells import kit_cdl, kit_cell_gds, write_kit_cdl, write_kit_spice
from nalto.verify.lvs import netgen_lvs, parse_klayout_verdict, parse_netgen_verdict, run_lvs

INV, AND2 = "sg13g2_inv_1", "sg13g2_and2_1"
WORK = BUILD / "test_verify" / str(os.getpid())


@pytest.fixture(scope="module")
def kit():
    WORK.mkdir(parents=True, exist_ok=True)
    return {c: kit_cell_gds(c, WORK) for c in (INV, AND2)}


# ------------------------------------------------------------------ DRC

@pytest.mark.slow
def test_drc_kit_inv_clean(kit):
    res = run_drc(kit[INV], INV, WORK / "drc_inv")
    assert res.passed and res.total == 0 and res.per_rule == {}
    assert res.lyrdbs and all(p.is_file() for p in res.lyrdbs)
    assert res.log.is_file()


@pytest.mark.slow
def test_drc_counts_violations(kit):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(kit[INV]))
    top = layout.cell(INV)
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 5000, 50, 5050))   # 50 nm Metal1 square
    bad = WORK / "inv_bad.gds"
    layout.write(str(bad))
    res = run_drc(bad, INV, WORK / "drc_bad")
    assert not res.passed and res.total >= 2
    assert res.per_rule.get("M1.a", 0) >= 1          # Metal1 width


def test_drc_cli_exit_codes(monkeypatch, capsys):
    """The CLI exit code follows the verdict (run_drc replaced by stubs)."""
    def fake(total):
        def run(gds, top, run_dir=None):
            return drc_mod.DrcResult(Path(gds), top, total, {"M1.a": total} if total else {})
        return run
    monkeypatch.setattr(drc_mod, "run_drc", fake(3))
    assert drc_mod.main(["x.gds"]) == 1
    assert "FAIL" in capsys.readouterr().out
    monkeypatch.setattr(drc_mod, "run_drc", fake(0))
    assert drc_mod.main(["x.gds"]) == 0

    def crash(gds, top, run_dir=None):
        raise NaltoError("boom")
    monkeypatch.setattr(drc_mod, "run_drc", crash)
    assert drc_mod.main(["x.gds"]) == 2


def test_drc_missing_file_and_bad_lyrdb(tmp_path):
    with pytest.raises(NaltoError):
        run_drc(tmp_path / "nope.gds", "nope", tmp_path)
    broken = tmp_path / "x.lyrdb"
    broken.write_text("<report-database><items>")
    with pytest.raises(NaltoError):
        parse_lyrdb(broken)
    ok = tmp_path / "y.lyrdb"
    ok.write_text("<report-database><top-cell>T</top-cell><items>"
                  "<item><category>'M1.a'</category></item>"
                  "<item><category>'M1.a'</category></item>"
                  "<item><category>'LU.a'</category></item></items></report-database>")
    top, counts = parse_lyrdb(ok)
    assert top == "T" and counts == {"M1.a": 2, "LU.a": 1}


# ------------------------------------------------------------------ abutment

def test_abutment_array_structure(kit):
    import klayout.db as db
    out, top = build_abutment_array([(kit[INV], INV), (kit[AND2], AND2)],
                                    out_gds=WORK / "abut.gds", top="abut_kit")
    layout = db.Layout()
    layout.read(str(out))
    cell = layout.cell(top)
    li = layout.find_layer(189, 4)
    boxes, orients = [], {}
    for inst in cell.each_inst():
        box = inst.cell.bbox_per_layer(li).transformed(inst.trans)
        boxes.append(box)
        orients.setdefault(inst.cell.name, set()).add(str(inst.trans).split()[0])
    # two rows sharing the VDD rail at y = row height, no overlap, no gap
    assert {(b.bottom, b.top) for b in boxes} == {(0, ROW_HEIGHT_NM),
                                                  (ROW_HEIGHT_NM, 2 * ROW_HEIGHT_NM)}
    for row in (0, ROW_HEIGHT_NM):
        xs = sorted((b.left, b.right) for b in boxes if b.bottom == row)
        assert all(a[1] == b[0] for a, b in zip(xs, xs[1:]))
    # the cells under test appear in all four orientations; the DUT copy of
    # inv_1 is kept apart from the kit inv_1 neighbours
    assert orients[f"{INV}__dut"] == {"r0", "m90", "m0", "r180"}
    assert orients[AND2] == {"r0", "m90", "m0", "r180"}
    for kit_cell in ("sg13g2_nand2_1", "sg13g2_or2_1", "sg13g2_fill_1", "sg13g2_fill_2",
                     "sg13g2_decap_4"):
        assert kit_cell in orients


def test_abutment_refuses_outside_build(kit, tmp_path):
    with pytest.raises(NaltoError):
        build_abutment_array(kit[INV], INV, tmp_path / "x.gds")


def test_abutment_needs_pr_boundary(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    c = layout.create_cell("nob")
    c.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    gds = WORK / "nob.gds"
    WORK.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    with pytest.raises(NaltoError, match="prBoundary"):
        build_abutment_array(gds, "nob", WORK / "nob_abut.gds")


@pytest.mark.slow
def test_drc_abutment_array_of_kit_cells_clean(kit):
    out, top = build_abutment_array([(kit[INV], INV), (kit[AND2], AND2)],
                                    out_gds=WORK / "abut_drc.gds", top="abut_kit_drc")
    res = run_drc(out, top, WORK / "drc_abut")
    assert res.passed, res.summary()


# ------------------------------------------------------------------ LVS

def test_klayout_verdict_parsing():
    assert parse_klayout_verdict("x | Comparison mode: PASS (netlists match). |")[0]
    assert not parse_klayout_verdict("x | Comparison mode: FAIL (netlists do not match). |")[0]
    assert not parse_klayout_verdict("Comparison mode: completed (no explicit PASS/FAIL)")[0]
    assert not parse_klayout_verdict("")[0]
    assert not parse_netgen_verdict("")[0]
    assert not parse_netgen_verdict("Circuits match uniquely.\nProperty errors were found.")[0]
    assert parse_netgen_verdict("Final result: Circuits match uniquely.\n")[0]


def test_lvs_kit_inv_pass(kit):
    cdl = write_kit_cdl(INV, WORK)
    res = run_lvs(kit[INV], cdl, INV, WORK / "lvs_ok")
    assert res.passed, res.summary()
    assert "Comparison mode: PASS" in res.verdict


@pytest.mark.parametrize("how", ["width", "pins"])
def test_lvs_kit_inv_fails_on_altered_cdl(kit, how):
    text = kit_cdl(INV)
    if how == "width":
        altered = text.replace("w=740.00n", "w=600.00n")
    else:   # swap nets A and Y in the devices
        altered = re.sub(r"^(M\S+) Y A ", r"\1 A Y ", text, flags=re.MULTILINE)
    assert altered != text
    cdl = WORK / f"inv_{how}.cdl"
    cdl.write_text(altered)
    res = run_lvs(kit[INV], cdl, INV, WORK / f"lvs_{how}")
    assert not res.passed
    assert "Comparison mode: FAIL" in res.verdict


def test_lvs_cli_exit_codes(monkeypatch):
    def fake(passed):
        def run(gds, cdl, top, run_dir=None):
            return lvs_mod.LvsResult(top, passed, "v", Path("log"), Path("."))
        return run
    monkeypatch.setattr(lvs_mod, "run_lvs", fake(False))
    assert lvs_mod.main(["x.gds", "x.cdl"]) == 1
    monkeypatch.setattr(lvs_mod, "run_lvs", fake(True))
    assert lvs_mod.main(["x.gds", "x.cdl"]) == 0


def test_netgen_lvs_pass_and_property_fail(kit):
    ext = extract(kit[INV], INV, out=WORK / "inv_lvs.spice", lvs=True)
    ref = write_kit_spice(INV, WORK)
    ok = netgen_lvs(ext.path, ref, INV, run_dir=WORK / "netgen_ok")
    assert ok.passed, ok.summary()
    bad = WORK / "inv_bad.ref.spice"
    bad.write_text(ref.read_text().replace("w=740.00n", "w=600.00n"))
    res = netgen_lvs(ext.path, bad, INV, run_dir=WORK / "netgen_bad")
    assert not res.passed and "property errors" in res.verdict


@pytest.mark.parametrize("w, passes", [("740.00n", True), ("740.0004n", True),
                                       ("745.00n", False), ("735.00n", False)])
def test_netgen_holds_w_to_the_deck_tolerance(kit, w, passes):
    """One 5 nm grid step on the kit inverter's 740 nm NMOS (0.7 %) is within
    the kit's Netgen set-up (1 %) but past the project's (the KLayout deck's
    relative 1e-6); 0.4 pm (5e-7) is inside it."""
    ref = write_kit_spice(INV, WORK)
    assert ref.read_text().count("w=740.00n") == 1
    ext = extract(kit[INV], INV, out=WORK / "inv_lvs.spice", lvs=True)
    copy = WORK / f"inv_w{w}.ref.spice"
    copy.write_text(ref.read_text().replace("w=740.00n", f"w={w}"))
    res = netgen_lvs(ext.path, copy, INV, run_dir=WORK / f"netgen_w{w}")
    assert res.passed == passes, res.summary()


# ------------------------------------------------------------------ extraction

def test_extract_kit_and2(kit):
    res = extract(kit[AND2], AND2, out=WORK / "and2.spice")
    text = res.path.read_text()
    assert sorted(res.ports) == ["A", "B", "VDD", "VSS", "X"]
    assert "**FLOATING" not in text
    devices = [ln for ln in text.splitlines() if ln.startswith("X")]
    assert len(devices) == 6
    assert sum("sg13_lv_pmos" in d for d in devices) == 3
    caps = [ln for ln in text.splitlines() if ln.startswith("C")]
    assert caps, "parasitic capacitances expected"
    assert Path(res.path).parent == WORK


def test_extract_missing_cell_is_an_error(kit):
    with pytest.raises(NaltoError):
        extract(kit[AND2], "no_such_cell", out=WORK / "none.spice")


def test_missing_tools_give_clear_errors(kit, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NaltoError, match="magic"):
        extract(kit[AND2], AND2, out=WORK / "x.spice")
    with pytest.raises(NaltoError, match="klayout"):
        run_drc(kit[INV], INV, WORK / "drc_notool")
    with pytest.raises(NaltoError, match="netgen"):
        netgen_lvs(kit[INV], kit[INV], INV, run_dir=WORK / "netgen_notool")
