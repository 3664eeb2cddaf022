"""Every library cell rebuilt from source, then kit DRC
alone and in the abutment array, kit LVS against its independent schematic,
and its Magic-extracted netlist simulated against the gate model at the
typical and slow corners. Cells are built and checked in parallel on every
core (nalto.flow.build.build_many, nalto.flow.check.check_many); a failure
names the cell, the check and the log to read."""
import pytest

from nalto.flow.build import LIBRARY_CELLS

CHECKS = ("drc", "drc_abutment", "lvs", "sim_typ", "sim_slow")


@pytest.fixture(scope="module")
def checked(build):
    from nalto.flow.check import check_many
    for c in LIBRARY_CELLS:
        build(c)
    return check_many(LIBRARY_CELLS, log=lambda m: print(m, flush=True))


@pytest.mark.slow
@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("cell", LIBRARY_CELLS)
def test_library_cell(checked, cell, check):
    res = checked[cell]
    c = res["checks"].get(check) or res["checks"].get("inputs")
    assert c is not None and c["passed"], f"{cell}: {check} failed, read {c and c['log']}"
    if check.startswith("drc"):
        assert c["violations"] == 0
    if check.startswith("sim"):
        assert c["mismatches"] == 0 and c["tplh_ps"] and c["tphl_ps"] and c["energy_fj"] > 0


@pytest.mark.parametrize("cell", LIBRARY_CELLS)
def test_library_cell_routes_its_recorded_placement(build, cell):
    """The build routes the cell's recorded placement hint, with every pin
    reachable by a block router (nalto.layout.access); a fallback to the
    placement search means the hint went stale."""
    info = build(cell)
    assert info["placement"] == "hint", (
        f"{cell}: recorded placement not used; run python -m nalto.flow.build --search {cell}")
