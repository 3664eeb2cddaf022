"""Negative controls: each check must be able to fail.

Every library cell is damaged by every damage that applies to it; kit DRC and
kit LVS run on all the copies and on the undamaged cells (over check sheets,
a few kit runs in all), the extracted ngspice bench on one cell per style.
The LVS-only damages (W or L one grid step off, two ports swapped in the
.SUBCKT line) must pass kit DRC and fail kit LVS for the reason they are
about; schematic copies a half tolerance off pass LVS, two tolerances off
fail it. A failure names the damage, the cell and the check."""
import os

import pytest

from nalto.flow.build import LIBRARY_CELLS
from nalto.logic.gates import parse_cell
from nalto.paths import BUILD
from nalto.verify.damage import BENCH_CELLS, DAMAGES

WORK = BUILD / "test_damage" / str(os.getpid())
CELL = "nalto_th22_st_1"

pytestmark = pytest.mark.slow


def _style(cell):
    return cell.split("_")[2]


# Where a damage has nothing to hit (pinned, so that a damage that quietly
# stops applying is a failure, not a skip).
NOT_APPLICABLE = {
    # TH12b: Z is driven by the gate network itself, no inner node
    ("inner_node_cut", c) for c in LIBRARY_CELLS if c.startswith("nalto_th12b_")
} | {
    # TH1n gates hold no state: no keeper, no hold0 network
    (d, f"nalto_{g}_{s}_1") for d, s in (("keeper_contact_removed", "nst"), ("hold0_cut", "st"))
    for g in ("th12", "th12b", "th13")
} | {
    # every input plays the same part: no two inputs of different weight
    ("lvs_ports_unequal", c) for c in LIBRARY_CELLS
    if parse_cell(c).gate.name in ("th12", "th22", "th13", "th23", "th33", "th44", "th22n",
                                   "th22d", "th12b")
}

CASES = []
for _d in DAMAGES:
    for _c in LIBRARY_CELLS:
        if (_d.styles and _style(_c) not in _d.styles) or (_d.cells and _c not in _d.cells):
            continue
        if (_d.name, _c) in NOT_APPLICABLE:
            continue
        for _k in _d.checks + _d.passes:
            if _k == "bench" and _c not in BENCH_CELLS:
                continue
            CASES.append((_d.name, _c, _k))


@pytest.fixture(scope="module")
def rows(build):
    from nalto.verify.damage import run_library
    for c in LIBRARY_CELLS:
        build(c)
    rows = run_library(LIBRARY_CELLS, work=WORK, log=lambda m: print(m, flush=True))
    return {(r.damage, r.cell, r.check): r for r in rows}


@pytest.mark.parametrize("damage, cell, check", CASES)
def test_damage_caught(rows, damage, cell, check):
    r = rows.get((damage, cell, check))
    assert r is not None, (f"{damage} on {cell}: no {check} row "
                           f"({rows.get((damage, cell, '-')) and rows[(damage, cell, '-')].detail})")
    assert r.clean_ok, f"{cell}: undamaged cell fails {check} ({r.clean}): the control proves nothing"
    if r.expect == "fail":
        assert r.caught, f"{damage} on {cell} not caught by {check} ({r.damaged}): {r.detail}"
    else:
        assert not r.caught and r.ok, f"{damage} on {cell}: {check} must pass ({r.damaged}): {r.detail}"


@pytest.mark.parametrize("damage, cell", sorted(NOT_APPLICABLE))
def test_damage_not_applicable(rows, damage, cell):
    r = rows.get((damage, cell, "-"))
    assert r is not None and not r.applicable, f"{damage} now applies to {cell}: add it to the cases"


def test_every_row_is_a_case(rows):
    applied = {k for k, r in rows.items() if r.applicable}
    assert applied == set(CASES)


def test_sheet_verdicts_match_single_runs(rows):
    """The check sheets give the same verdicts as the kit run on one layout."""
    from nalto.verify.damage import make_damage, run_check
    out = WORK / "single"
    cp = make_damage(CELL, "contact_removed", out_dir=out)
    assert run_check("lvs", cp.gds, CELL, out / "lvs").failed
    assert rows[("contact_removed", CELL, "lvs")].caught
    cp = make_damage(CELL, "spacing_cut", out_dir=out)
    o = run_check("drc:M1.b", cp.gds, CELL, out / "drc")
    assert o.failed and "M1.b=" in o.result, o.result
    assert rows[("spacing_cut", CELL, "drc:M1.b")].caught


def test_damage_geometry(built_copies):
    """Each copy differs from the cell exactly in the way its damage says."""
    from nalto.verify import damage as dm
    (ly0, c0, con0), copies = built_copies

    def load(name):
        ly, c = dm._load(copies[name], CELL)
        return ly, c, dm.Connectivity(ly, c)

    nets0 = {con0.net(n) for n in con0.uf.parent}
    assert dm.schematic_inner_name(CELL) == "zb"
    # spacing_cut: Metal1 polygons unchanged in number, one new gap of 0.14 um
    ly, c, con = load("spacing_cut")
    m1 = dm._region(ly, c, dm.METAL1).merged()
    assert m1.count() == len(con0.m1)
    assert not m1.isolated_check(dm.SPACING_TARGET_NM + 1).is_empty()
    # contact_removed: one Cont less, one poly island without a contact
    ly, c, con = load("contact_removed")
    assert len(con.cont) == len(con0.cont) - 1
    assert len(con.poly_contacts()) == len(con0.poly_contacts()) - 1
    # inner_node_cut and hold0_cut: one net more
    for name in ("inner_node_cut", "hold0_cut"):
        ly, c, con = load(name)
        assert len({con.net(n) for n in con.uf.parent}) == len(nets0) + 1, name


@pytest.fixture(scope="module")
def built_copies(build):
    from nalto.paths import GDS_DIR
    from nalto.verify import damage as dm
    build(CELL)
    ly0, c0 = dm._load(GDS_DIR / f"{CELL}.gds", CELL)
    copies, na = dm.make_all(CELL, out_dir=WORK / "geometry")
    assert set(na) == {"lvs_ports_unequal"}      # TH22: A and B play the same part
    return (ly0, c0, dm.Connectivity(ly0, c0)), {cp.damage.name: cp.gds for cp in copies}


def test_keeper_contact_geometry(build):
    """keeper_contact_removed on a new-static TH22: one diffusion contact less,
    and a keeper node (a source/drain net of a Z-gated transistor) splits."""
    from nalto.paths import GDS_DIR
    from nalto.verify import damage as dm
    cell = "nalto_th22_nst_1"
    build(cell)
    ly0, c0 = dm._load(GDS_DIR / f"{cell}.gds", cell)
    con0 = dm.Connectivity(ly0, c0)
    cp = dm.make_damage(cell, "keeper_contact_removed", out_dir=WORK / "geometry_nst")
    ly, c = dm._load(cp.gds, cell)
    con = dm.Connectivity(ly, c)
    assert len(con.cont) == len(con0.cont) - 1
    assert len({con.net(n) for n in con.uf.parent}) == len({con0.net(n) for n in con0.uf.parent}) + 1
    assert "keeper node" in cp.detail


def test_tables():
    from nalto.verify.damage import DamageRow, markdown_table, text_table
    rows = [DamageRow("spacing_cut", "drc:M1.b", "stub", "0 violations", "1 violations",
                      True, True, CELL),
            DamageRow("contact_removed", "lvs", "y", "PASS", "PASS", True, False, CELL),
            DamageRow("hold0_cut", "-", "no hold0", "", "", True, False, "nalto_th12_st_1",
                      applicable=False)]
    md = markdown_table(rows)
    assert f"| spacing_cut | {CELL} | drc:M1.b | 0 violations | 1 violations | yes |" in md
    assert f"| contact_removed | {CELL} | lvs | PASS | PASS | **NO** |" in md
    assert "| hold0_cut | nalto_th12_st_1 | - |  |  | n/a | no hold0 |" in md
    assert "| contact_removed | lvs | 1 | 0/1 | 0 | 0 |" in md
    assert "tests/test_views.py::test_lef_moved_pin_is_caught" in md
    assert "NO" in text_table(rows).splitlines()[3]


def _gates(con):
    return sorted((b.left, b.bottom, b.width(), b.height()) for _, b in
                  [(t, t.gate.bbox()) for t in con.transistors])


@pytest.mark.parametrize("damage, dw, dl", [("lvs_width_step", 5, 0), ("lvs_length_step", 0, 5)])
def test_size_steps_change_one_gate_by_one_grid_step(built_copies, damage, dw, dl):
    """The copy differs from the cell in one gate only, by one 5 nm step in
    W (its height) or L (its width); every other gate is as it was."""
    from nalto.verify import damage as dm
    (ly0, c0, con0), copies = built_copies
    ly, c = dm._load(copies[damage], CELL)
    before, after = _gates(con0), _gates(dm.Connectivity(ly, c))
    assert len(before) == len(after)
    gone = [g for g in before if g not in after]
    new = [g for g in after if g not in before]
    assert len(gone) == len(new) == 1
    (x0, y0, w0, h0), (x1, y1, w1, h1) = gone[0], new[0]
    assert (w1 - w0, h1 - h0) == (dl, dw) and dm.GRID_NM == 5


@pytest.mark.parametrize("gate, pair", [
    ("th12", None), ("th22", None), ("th13", None), ("th23", None), ("th33", None),
    ("th44", None), ("th22n", None), ("th22d", None), ("th12b", None),
    ("th23w2", ("A", "B")), ("th33w2", ("A", "B")), ("th34w2", ("A", "B")),
    ("th24comp", ("A", "C")), ("thxor0", ("A", "C")), ("thand0", ("A", "B"))])
def test_unequal_input_pair(gate, pair):
    """TH24comp = (A+B)(C+D) and THxor0 = AB+CD: A and B play the same part,
    A and C do not; THand0 = AB+BC+AD: A and B differ."""
    from nalto.logic.gates import parse_gate
    from nalto.verify.damage import unequal_input_pair
    assert unequal_input_pair(parse_gate(gate)) == pair


def test_ports_swapped_copy_changes_the_subckt_line_only(build):
    from nalto.paths import CDL_DIR
    from nalto.verify.damage import make_damage
    build(CELL)
    cp = make_damage(CELL, "lvs_ports_swapped", out_dir=WORK / "ports")
    old = (CDL_DIR / f"{CELL}.cdl").read_text().splitlines()
    new = cp.cdl.read_text().splitlines()
    diff = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(old) == len(new) and diff == [(f".SUBCKT {CELL} A B Z VDD VSS",
                                              f".SUBCKT {CELL} Z B A VDD VSS")]
    assert cp.gds.resolve() == (BUILD / "gds" / f"{CELL}.gds").resolve()


@pytest.mark.parametrize("damage, param, rel", [
    ("lvs_tol_w_inside_up", "w", 0.5e-6), ("lvs_tol_w_inside_down", "w", -0.5e-6),
    ("lvs_tol_w_past_up", "w", 2e-6), ("lvs_tol_w_past_down", "w", -2e-6),
    ("lvs_tol_l_inside_up", "l", 0.5e-6), ("lvs_tol_l_past_down", "l", -2e-6)])
def test_tolerance_probes_sit_where_they_say(build, damage, param, rel):
    """KLayout's own tolerance (the deck sets none for MOS) is relative 1e-6:
    the probes are half of it and twice it, on each side."""
    import re
    from nalto.paths import CDL_DIR
    from nalto.verify.damage import make_damage
    build(CELL)
    cp = make_damage(CELL, damage, out_dir=WORK / "tol")
    pat = re.compile(rf"\s{param}=([0-9.eE+-]+)(n)?")
    old = [ln for ln in (CDL_DIR / f"{CELL}.cdl").read_text().splitlines() if ln[:1] == "M"][0]
    new = [ln for ln in cp.cdl.read_text().splitlines() if ln[:1] == "M"][0]
    v0 = float(pat.search(old).group(1)) * 1e-9
    v1 = float(pat.search(new).group(1))
    assert v1 / v0 - 1 == pytest.approx(rel, rel=1e-3)


def test_lvs_counts_a_failure_only_for_its_reason():
    """An LVS failure of a W copy counts when KLayout shows the W, not for
    another finding; a pass never counts."""
    from nalto.verify.damage import DAMAGE_BY_NAME, lvs_caught
    from nalto.verify.sheet import SheetVerdict
    w, ports = DAMAGE_BY_NAME["lvs_width_step"], DAMAGE_BY_NAME["lvs_ports_swapped"]
    assert lvs_caught(w, SheetVerdict(False, "sg13_lv_nmos W 0.505/0.5 um (layout/schematic)"))
    assert not lvs_caught(w, SheetVerdict(False, "sg13_lv_nmos L 0.135/0.13 um (layout/schematic)"))
    assert not lvs_caught(w, SheetVerdict(False, "net zb only in the layout"))
    assert not lvs_caught(w, SheetVerdict(True))
    assert lvs_caught(ports, SheetVerdict(False, "labelled net A_4 paired with schematic net Z_4"))
    assert not lvs_caught(ports, SheetVerdict(False, "labelled net A_4 paired with schematic net B_4"))
