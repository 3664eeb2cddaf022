"""The NCL register ring: it cycles with data integrity, a broken ring is
caught, and the keeper test separates a regular from an undersized keeper.
Schematic netlists (independent of the layout state); the ngspice runs of
the module go side by side."""
import copy
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from nalto.char import ring as R
from nalto.paths import BUILD, pdk_root, require_tool
from patches.ring_deck import with_register_replaced

PATCHES = Path(__file__).parent / "patches"

WORK = BUILD / "test_ring" / str(os.getpid())


def _require_spice():
    """A missing simulator or kit fails the test with one line; it is never a skip."""
    require_tool("ngspice")
    pdk_root()


# ------------------------------------------------------------ no simulator
def test_ring_netlist_structure():
    from nalto.schematic.styles import write_cdl
    cells = R.ring_cells("st")
    for c in cells:
        write_cdl(c)
    nets = {c: R.CellNet(c, R.CDL_DIR / f"{c}.spice", "schematic") for c in cells}
    deck, probes = R.build_ring(nets, "st")
    x = [ln.split() for ln in deck.lines if ln.startswith("X")]
    by_cell = {}
    for tok in x:
        by_cell.setdefault(tok[-1], []).append(tok[0])
    n_reg = R.STAGES * R.BITS * 2
    assert len(by_cell["nalto_th22d_st_1"]) == R.BITS        # stage 0: one DATA token
    assert len(by_cell["nalto_th22n_st_1"]) == n_reg - R.BITS
    assert len(by_cell["nalto_th12b_st_1"]) == R.STAGES * R.BITS
    assert len(by_cell["nalto_th44_st_1"]) == R.STAGES
    # every TH22d sits in stage 0 on the asserted rail of its bit
    for name in by_cell["nalto_th22d_st_1"]:
        k, b, r = int(name[2]), int(name[4]), int(name[6])
        assert k == 0 and R.TOKEN[b] == r
    assert len(probes) == n_reg + R.STAGES


def test_hold_plan_keeps_data_without_all_null():
    from nalto.logic.model import GateModel
    for g in ("th22", "th23w2", "th44", "thxor0", "th24comp"):
        s, h = R.hold_plan(g)
        m = GateModel(g)
        assert m.set_true(s) and not m.set_true(h) and any(h.values())


# ------------------------------------------------------------ ngspice
@pytest.fixture(scope="module")
def sims():
    _require_spice()
    from nalto.schematic.styles import write_cdl
    WORK.mkdir(parents=True, exist_ok=True)
    nets = R.netlists(R.ring_cells("st"), "schematic")
    keep_cells = ["nalto_th22_sst_1", "nalto_th22_sst_1_weakkeeper"]
    for c in keep_cells:
        write_cdl(c)
    good = R.ring_run("st", "typ", nets, root=WORK, tstop=40e-9)
    # a copy of the run: rail 1 of bit 0 in stage 1 (it carries the token's 1)
    # becomes an AND, a TH22n with no hold
    broken = with_register_replaced(good, "r1b0r1", PATCHES / "ring_nohold_th22n.sp", "_nohold")
    assert "nohold_th22n" in (broken.run_dir / "deck.cir").read_text()
    keep = R.keeper_run(keep_cells, "slow", root=WORK)
    done = R.execute_all([good, broken, keep])
    yield {"good": done[0], "broken": done[1], "keep": done[2], "keep_cells": keep_cells}
    shutil.rmtree(WORK, ignore_errors=True)


@pytest.mark.slow
def test_st_ring_cycles_with_data_integrity(sims):
    r = R.analyse_ring(sims["good"], "st", "typ")
    assert r.ok, r.summary()
    assert r.data_waves >= R.SKIP + R.N_CYCLES + 1
    assert r.tdd and r.tdd_min > 0.9 * r.tdd and r.tdd_max < 1.1 * r.tdd
    assert r.energy and r.energy > 0
    # every stage shows the token, alternating with NULL
    for k in range(R.STAGES):
        ev, corrupt = R.stage_events(sims["good"].t, sims["good"].v, k, 1.2)
        assert not corrupt
        assert [e[1] for e in ev[:6]] in (list("DNDNDN"), list("NDNDND"))
        assert all(e[2] == R.TOKEN for e in ev if e[1] == "D")


@pytest.mark.slow
def test_ring_without_hold_is_caught(sims):
    r = R.analyse_ring(sims["broken"], "st", "typ")
    assert not r.ok
    assert any(p.startswith(("stall", "corruption")) for p in r.problems), r.problems


@pytest.mark.slow
def test_changed_data_value_is_caught(sims):
    """The same good waveforms with the rails of one bit of stage 2 swapped
    after 20 ns: a value that went in comes out different."""
    run = copy.copy(sims["good"])
    run.v = dict(run.v)
    late = run.t > 20e-9
    a, b = R.rail(2, 1, 0), R.rail(2, 1, 1)
    va, vb = run.v[a].copy(), run.v[b].copy()
    va[late], vb[late] = run.v[b][late], run.v[a][late]
    run.v[a], run.v[b] = va, vb
    r = R.analyse_ring(run, "st", "typ")
    assert not r.ok
    assert any(p.startswith("corruption") for p in r.problems), r.problems


@pytest.mark.slow
def test_stopped_ring_is_a_stall(sims):
    """The good waveforms frozen after 25 ns look like a stall."""
    run = copy.copy(sims["good"])
    late = run.t > 22e-9
    run.v = {k: np.where(late, v[np.argmax(late) - 1], v) for k, v in run.v.items()}
    r = R.analyse_ring(run, "st", "typ")
    assert not r.ok
    assert any(p.startswith("stall") for p in r.problems), r.problems


@pytest.mark.slow
def test_keeper_regular_holds_undersized_loses(sims):
    res = {k.cell: k for k in R.analyse_keeper(sims["keep"], sims["keep_cells"], "slow")}
    reg, weak = res["nalto_th22_sst_1"], res["nalto_th22_sst_1_weakkeeper"]
    assert reg.held and reg.lost_after is None and not reg.problems
    assert not weak.held and weak.lost_after is not None and weak.lost_after < R.KEEP_HOLD
