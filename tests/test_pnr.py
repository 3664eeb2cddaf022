"""NCL blocks through OpenROAD and sign-off (nalto.flow.pnr).

The adder and the block that uses every library cell go through
placement, routing, merge, kit DRC, kit LVS and OpenSTA."""
import pytest

from nalto.flow import blocks, gatesim, pnr
from nalto.flow.build import LIBRARY_CELLS


@pytest.fixture(scope="module")
def built(build):
    for c in LIBRARY_CELLS:
        build(c)


def test_adder_uses_library_cells_only():
    blk = blocks.adder2(LIBRARY_CELLS)
    assert set(blk.cells()) <= set(LIBRARY_CELLS)
    assert "nalto_th12b_sst_1" in blk.cells()


def test_adder_maps_to_th23_th34w2_th22n_when_available():
    more = LIBRARY_CELLS + ["nalto_th23_sst_1", "nalto_th34w2_sst_1", "nalto_th22n_sst_1"]
    gates = {c.split("_")[1] for c in blocks.adder2(more).cells()}
    assert {"th23", "th34w2", "th22n"} <= gates and "th22d" not in gates


def test_allcells_uses_every_library_cell():
    assert blocks.allcells(LIBRARY_CELLS).cells() == sorted(LIBRARY_CELLS)


def test_adder_gate_level_handshake_all_pairs(tmp_path):
    res = gatesim.run_sim(blocks.adder2(LIBRARY_CELLS), tmp_path)
    assert res["passed"], res["fails"]
    assert res["pairs"] == 16


def test_broken_adder_fails_simulation(tmp_path):
    blk = blocks.adder2(LIBRARY_CELLS)
    # swap the two rails of s0's OR inputs: the sum bit 0 is inverted
    for cell, inst, pins in blk.insts:
        if pins.get("Z") == "s0l_t":
            pins["Z"] = "s0l_f_x"
        elif pins.get("Z") == "s0l_f":
            pins["Z"] = "s0l_t"
    blocks._rename(blk, "s0l_f_x", "s0l_f")
    res = gatesim.run_sim(blk, tmp_path)
    assert not res["passed"]


def test_every_pin_is_reachable(built):
    """OpenROAD pin_access finds a via on every signal pin of every cell
    (each pin ends in a landing strip with keep-outs, nalto.layout.route)."""
    rows = pnr.pin_survey(LIBRARY_CELLS)
    bad = [f"{r['cell']}/{r['pin']}: {r['diagnosis']['why']}" for r in rows if not r["ok"]]
    assert not bad, bad


@pytest.mark.slow
def test_adder_routes_and_signs_off(built):
    res = pnr.run_block("adder")
    assert res.drt_violations == 0, res.drt_error
    assert res.drc_total == 0, res.drc_rules
    assert res.lvs_passed, res.lvs
    assert "nalto_" in res.sta_path and "data arrival time" in res.sta_path


@pytest.mark.slow
def test_allcells_block_routes_and_signs_off(built):
    """Every library cell once, placed, routed under the platform's power
    grid (rail via stacks under the TopMetal1 stripes), merged and signed off.
    Every pin has a vertical Metal2 escape (nalto.layout.access) and a pin
    net's Metal2 is in its LEF pin: without those the detailed router left
    shorts next to stacked pins that it never resolved."""
    res = pnr.run_block("allcells")
    assert res.drt_violations == 0, res.drt_error
    assert res.drc_total == 0, res.drc_rules
    assert res.lvs_passed, res.lvs
    assert res.signed_off
