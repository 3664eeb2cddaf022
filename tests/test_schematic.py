"""Schematic generators, the switch-level proof, the spice check and the
transistor count report."""
import copy

import pytest

from nalto.logic.gates import RELEASE_GATES, library_cells, parse_gate
from nalto.paths import NaltoError, pdk_root, require_tool
from nalto.results import record
from nalto.schematic import counts, sizing
from nalto.schematic.netlist import NMOS, PMOS
from nalto.schematic.nst import conversion, pulldown_plan, pullup_plan
from nalto.schematic.styles import build_subckt, weakkeeper_cells, write_cdl
from nalto.schematic.switchlevel import check_cell

LIB = library_cells()
DYN = library_cells(("dyn",))
WEAK = weakkeeper_cells()


def swapped(sub, a="A", b="B"):
    """The planted fault: inputs a and b exchanged on every gate terminal."""
    out = copy.deepcopy(sub)
    for m in out.devices:
        m.g = {a: b, b: a}.get(m.g, m.g)
    out.name += "_fault"
    return out


def without(sub, role):
    """A cell missing its first device of a role (e.g. a hold transistor)."""
    out = copy.deepcopy(sub)
    out.devices.remove(next(m for m in out.devices if m.role == role))
    out.name += "_missing_" + role
    return out


# ------------------------------------------------------------------ structure
def test_th22_st_exact():
    s = build_subckt("nalto_th22_st_1")
    assert s.pins == ["A", "B", "Z", "VDD", "VSS"] and len(s.devices) == 12
    roles = {}
    for m in s.devices:
        roles.setdefault((m.role, m.model), []).append(m)
    n = lambda r: len(roles.get((r, NMOS), []))
    p = lambda r: len(roles.get((r, PMOS), []))
    assert (n("set"), n("hold1"), p("reset"), p("hold0"), n("out"), p("out")) == (2, 3, 2, 3, 1, 1)
    # set: A, B in series from zb to VSS
    a, b = roles[("set", NMOS)]
    assert (a.g, b.g) == ("A", "B") and a.d == "zb" and a.s == b.d and b.s == "VSS"
    # hold1: Z device from zb in series with A || B to VSS
    z = next(m for m in roles[("hold1", NMOS)] if m.g == "Z")
    par = [m for m in roles[("hold1", NMOS)] if m.g != "Z"]
    assert z.d == "zb" and {m.g for m in par} == {"A", "B"}
    assert all(m.d == z.s and m.s == "VSS" for m in par)
    # reset: A, B in series from VDD; hold0: A || B from VDD then Z to zb
    ra, rb = roles[("reset", PMOS)]
    assert ra.s == "VDD" and ra.d == rb.s and rb.d == "zb"
    zp = next(m for m in roles[("hold0", PMOS)] if m.g == "Z")
    assert zp.d == "zb" and all(m.s == "VDD" and m.d == zp.s
                                for m in roles[("hold0", PMOS)] if m.g != "Z")
    assert {(m.g, m.d) for m in roles[("out", NMOS)] + roles[("out", PMOS)]} == {("zb", "Z")}


def test_th23_st_18_and_nst_19():
    assert len(build_subckt("nalto_th23_st_1").devices) == 18
    nst = build_subckt("nalto_th23_nst_1")
    assert len(nst.devices) == 19
    assert sum(m.role == "keeper" for m in nst.devices) == 3       # the chapter's 3 keepers


@pytest.mark.parametrize("cell", LIB + DYN + WEAK)
def test_sizing_names_pins(cell):
    s = build_subckt(cell)
    g = parse_gate(cell.split("_")[1])
    assert s.name == cell and s.pins == g.pins
    for kind in "NP":
        names = [m.name for m in s.devices if m.name.startswith(f"M{kind}")]
        assert names == [f"M{kind}{i}" for i in range(len(names))]
    for m in s.devices:
        assert m.role, m
        assert m.b == ("VDD" if m.is_p else "VSS")
        if m.role == "weak":
            assert m.w >= 0.15 and m.l > 0.13
        else:
            assert m.l == 0.13 and m.w == (0.75 if m.is_p else 0.50), m
    for net in s.nets() - set(s.pins):
        assert net == net.lower()
    assert "zb" in s.nets() or cell.startswith("nalto_th12b")


def test_keeper_weakness_is_a_parameter():
    weak = [m for m in build_subckt("nalto_th23_sst_1").devices if m.role == "weak"]
    under = [m for m in build_subckt("nalto_th23_sst_1_weakkeeper").devices if m.role == "weak"]
    assert [m.l for m in weak] == [sizing.KEEPER_L[m.is_p] for m in weak]
    assert all(u.l > w.l for u, w in zip(under, weak))


def test_bad_cells_refused():
    with pytest.raises(NaltoError, match="no keeper"):
        build_subckt("nalto_th12_sst_1_weakkeeper")
    with pytest.raises(NaltoError, match="unknown style"):
        build_subckt("nalto_th22_dif_1")


def test_write_cdl(tmp_path):
    cdl = write_cdl("nalto_th22n_st_1", tmp_path)
    text = cdl.read_text()
    assert ".SUBCKT nalto_th22n_st_1 A B RST Z VDD VSS" in text
    assert "MN0 " in text and "sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1" in text
    sp = (tmp_path / "nalto_th22n_st_1.spice").read_text()
    assert ".subckt nalto_th22n_st_1 A B RST Z VDD VSS" in sp and "\nXMN0 " in sp


@pytest.mark.parametrize("gate", RELEASE_GATES)
def test_nst_converted_with_fewer_keepers(gate):
    g = parse_gate(gate)
    st = build_subckt(f"nalto_{gate}_st_1").devices
    nst = build_subckt(f"nalto_{gate}_nst_1").devices
    keep_st = sum(m.role in ("hold1", "hold0") for m in st)
    keep_nst = sum(m.role == "keeper" for m in nst)
    if keep_st:
        assert conversion(g) == {"pd": "new", "pu": "new"}
        assert pulldown_plan(g) and pullup_plan(g)
        assert keep_nst < keep_st


# --------------------------------------------------------------- switch level
@pytest.mark.parametrize("cell", LIB + DYN)
def test_switch_level_proves_cell(cell):
    assert check_cell(cell) == []


@pytest.mark.parametrize("cell", WEAK)
def test_switch_level_catches_undersized_keeper(cell):
    assert any("float" in f for f in check_cell(cell))


@pytest.mark.parametrize("style", ["st", "nst", "sst", "dyn"])
def test_switch_level_catches_swapped_inputs(style):
    cell = f"nalto_th23w2_{style}_1"
    caught = check_cell(cell, swapped(build_subckt(cell))) != []
    record("damage/th23w2_ab_swap", f"{cell}.switch_level", caught, "the swapped schematic passed")
    assert caught


@pytest.mark.parametrize("cell, role", [("nalto_th23_st_1", "hold1"), ("nalto_th23_st_1", "hold0"),
                                        ("nalto_th23_nst_1", "keeper"), ("nalto_th22_sst_1", "weak")])
def test_switch_level_catches_missing_hold(cell, role):
    assert check_cell(cell, without(build_subckt(cell), role)) != []


# ---------------------------------------------------------------------- spice
def _require_spice():
    """A missing simulator or kit fails the test with one line; it is never a skip."""
    require_tool("ngspice")
    pdk_root()


@pytest.fixture(scope="module")
def spice_results():
    _require_spice()
    from nalto.schematic.spicecheck import run_cells
    faults = [("nalto_th23w2_st_1", swapped(build_subckt("nalto_th23w2_st_1"))),
              ("nalto_th23w2_nst_1", swapped(build_subckt("nalto_th23w2_nst_1"))),
              ("nalto_th23_st_1", without(build_subckt("nalto_th23_st_1"), "hold1"))]
    res = run_cells(LIB + WEAK + faults)
    return {r.cell: r for r in res}


@pytest.mark.parametrize("cell", LIB)
def test_spice_cell_passes(spice_results, cell):
    r = spice_results[cell]
    assert r.ok, r.errors


@pytest.mark.parametrize("cell", WEAK)
def test_spice_catches_undersized_keeper(spice_results, cell):
    caught = not spice_results[cell].ok
    record("weakkeeper", f"{cell}.spice_caught", caught, "the undersized keeper held")
    assert caught


@pytest.mark.parametrize("cell", ["nalto_th23w2_st_1_fault", "nalto_th23w2_nst_1_fault",
                                  "nalto_th23_st_1_missing_hold1"])
def test_spice_catches_faults(spice_results, cell):
    assert not spice_results[cell].ok


# --------------------------------------------------------------------- report
def test_counts_report_is_fresh():
    assert counts.REPORT.read_text() == counts.render()


# ------------------------------------------------------- independent of the layout

INDEPENDENT_PROBE = r"""
import json, sys
opened = []
def audit(event, args):
    if event == "open" and isinstance(args[0], str) and args[0].endswith((".gds", ".gds.tmp")):
        opened.append(args[0])
sys.addaudithook(audit)
from nalto.logic.gates import library_cells
from nalto.schematic.styles import write_cdl
for c in library_cells():
    write_cdl(c, sys.argv[1])
print(json.dumps({"modules": sorted(m for m in sys.modules if m.startswith("nalto.")),
                  "opened": opened}))
"""
NOT_SCHEMATIC = ("nalto.layout", "nalto.verify", "nalto.flow", "nalto.char", "nalto.views")


def schematic_independence(out_dir, cdl_dir, probe=INDEPENDENT_PROBE) -> list:
    """Write every library cell's CDL in a fresh interpreter into out_dir and
    return what makes it depend on the layout: a layout, verification, flow,
    characterization or views module loaded, a GDS file opened, or a CDL
    that differs from the one LVS reads in cdl_dir (or is missing there)."""
    import json
    import subprocess
    import sys
    from nalto.paths import ROOT
    p = subprocess.run([sys.executable, "-c", probe, str(out_dir)], cwd=ROOT, capture_output=True,
                       text=True, env={**__import__("os").environ, "PYTHONPATH": str(ROOT)})
    if p.returncode != 0:
        return [f"the CDL writer failed: {p.stderr.strip()[-500:]}"]
    seen = json.loads(p.stdout.strip().splitlines()[-1])
    bad = [f"loaded {m}" for m in seen["modules"] if m.startswith(NOT_SCHEMATIC)]
    bad += [f"opened {f}" for f in seen["opened"]]
    from nalto.flow.build import LIBRARY_CELLS
    for c in LIBRARY_CELLS:
        mine, lvs = out_dir / f"{c}.cdl", cdl_dir / f"{c}.cdl"
        if not lvs.is_file():
            bad.append(f"{lvs} missing")
        elif not mine.is_file() or mine.read_text() != lvs.read_text():
            bad.append(f"{c}: the CDL LVS reads differs from the one written without the layout")
    return bad


@pytest.mark.slow       # needs the library built (shared with the other tests in a session)
def test_schematic_is_written_without_the_layout(build, tmp_path):
    """Every library cell's CDL is written from the gate equations and the
    style alone: in a fresh interpreter no layout, verification, flow,
    characterization or views module is loaded and no GDS is opened, and the
    result equals the CDL that kit LVS compares each built cell with."""
    from nalto.flow.build import LIBRARY_CELLS
    from nalto.paths import CDL_DIR
    for c in LIBRARY_CELLS:
        build(c)
    bad = schematic_independence(tmp_path, CDL_DIR)
    record("schematic", "independent_of_layout", not bad, "; ".join(bad[:5]))
    assert not bad, bad


def test_schematic_independence_check_catches_a_layout_import(tmp_path):
    """The same check on a probe that also imports the layout package and
    opens a GDS (a deliberate test bug in a copy of the probe) fails on both."""
    from nalto.paths import CDL_DIR
    # deliberate test bug: the probe reads the layout; the independence check must fail
    probe = INDEPENDENT_PROBE.replace(
        "from nalto.schematic.styles import write_cdl",
        "from nalto.schematic.styles import write_cdl\nimport nalto.layout.cell\n"
        "import tempfile, os\n"
        "g = os.path.join(tempfile.mkdtemp(), 'x.gds'); open(g, 'w').close(); open(g).close()")
    bad = schematic_independence(tmp_path, CDL_DIR, probe)
    assert any(b == "loaded nalto.layout.cell" for b in bad), bad
    assert any(b.startswith("opened ") for b in bad), bad
