"""Negative controls: each check must be able to fail.

The cell is built once; each damaged copy is written from its GDS; every check
runs on the undamaged cell and on the damaged copies in parallel, once per
module (about a minute in all, the build included)."""
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from nalto.paths import BUILD

CELL = "nalto_th22_st_1"
WORK = BUILD / "test_damage" / str(os.getpid())

pytestmark = pytest.mark.slow


@pytest.fixture(scope="module")
def built(build):
    return build(CELL)


@pytest.fixture(scope="module")
def copies(built):
    from nalto.verify.damage import make_all
    return {cp.damage.name: cp for cp in make_all(CELL, built["gds"], WORK / "gds")}


@pytest.fixture(scope="module")
def outcomes(built, copies):
    """{(target, check): CheckOutcome}, target 'clean' or a damage name."""
    from nalto.verify.damage import run_check
    jobs = [("clean", c, built["gds"]) for c in ("drc", "drc:M1.b", "lvs", "bench")]
    jobs = [j for j in jobs if j[1] != "drc:M1.b"]      # the full DRC run covers M1.b
    for name, cp in copies.items():
        for c in cp.damage.checks:
            jobs.append((name, c, cp.gds))
    with ThreadPoolExecutor(max_workers=4) as pool:
        futs = {(t, c): pool.submit(run_check, c, g, CELL,
                                    WORK / "runs" / f"{t}_{c.replace(':', '_')}")
                for t, c, g in jobs}
        return {k: f.result() for k, f in futs.items()}


def test_damaged_copies_written(built, copies):
    import klayout.db as db
    assert set(copies) == {"spacing_cut", "contact_removed", "inner_node_cut"}
    for cp in copies.values():
        assert cp.gds.is_file() and cp.gds.parent == WORK / "gds"
        ly = db.Layout()
        ly.read(str(cp.gds))
        assert [c.name for c in ly.top_cells()] == [CELL]
        assert cp.detail


def test_damage_geometry(built, copies):
    """Each copy differs from the cell exactly in the way its damage says."""
    from nalto.verify import damage as dm

    def load(p):
        return dm._load(p, CELL)

    ly0, c0 = load(built["gds"])
    con0 = dm.Connectivity(ly0, c0)
    assert dm.schematic_inner_name(CELL) == "zb"
    # spacing_cut: Metal1 polygons unchanged in number, minimum gap now 0.14 um
    ly, c = load(copies["spacing_cut"].gds)
    m1 = dm._region(ly, c, dm.METAL1).merged()
    assert m1.count() == len(con0.m1)
    assert not m1.isolated_check(dm.SPACING_TARGET_NM + 1).is_empty()
    assert m1.isolated_check(dm.SPACING_TARGET_NM).is_empty()
    assert dm._region(ly0, c0, dm.METAL1).merged().isolated_check(180).is_empty()
    # contact_removed: one Cont less, one poly island without a contact
    ly, c = load(copies["contact_removed"].gds)
    con = dm.Connectivity(ly, c)
    assert len(con.cont) == len(con0.cont) - 1
    assert len(con.poly_contacts()) == len(con0.poly_contacts()) - 1
    # inner_node_cut: one net more, the inner node no longer one net
    ly, c = load(copies["inner_node_cut"].gds)
    con = dm.Connectivity(ly, c)
    nets0 = {con0.net(n) for n in con0.uf.parent}
    nets = {con.net(n) for n in con.uf.parent}
    assert len(nets) == len(nets0) + 1


def test_undamaged_drc_clean(outcomes):
    o = outcomes[("clean", "drc")]
    assert not o.failed, o.result
    assert o.result.startswith("0 violations")


def test_undamaged_lvs_and_bench_pass(outcomes):
    assert not outcomes[("clean", "lvs")].failed
    assert not outcomes[("clean", "bench")].failed, outcomes[("clean", "bench")].result


def test_spacing_cut_caught_by_drc(outcomes):
    o = outcomes[("spacing_cut", "drc:M1.b")]
    assert o.failed and "M1.b=" in o.result, o.result


def test_contact_removed_caught_by_lvs(outcomes):
    o = outcomes[("contact_removed", "lvs")]
    assert o.failed and o.result == "FAIL"


def test_inner_node_cut_caught_by_lvs_and_bench(outcomes):
    assert outcomes[("inner_node_cut", "lvs")].failed
    o = outcomes[("inner_node_cut", "bench")]
    assert o.failed and o.result.startswith("FAIL"), o.result


def test_tables():
    from nalto.verify.damage import DamageRow, markdown_table, text_table
    rows = [DamageRow("spacing_cut", "drc:M1.b", "stub", "0 violations", "1 violations",
                      True, True),
            DamageRow("x", "lvs", "y", "PASS", "PASS", True, False)]
    md = markdown_table(rows, CELL)
    assert "| spacing_cut | drc:M1.b | 0 violations | 1 violations | yes |" in md
    assert "| x | lvs | PASS | PASS | **NO** |" in md
    assert "NO" in text_table(rows).splitlines()[-1]
