"""Issue 15: the brief as data (brief.yaml) and the unmet list computed from
the results recorded in build/ (nalto.unmet), with `make release` refusing
while the list holds a row. Planted build folders show that one failed check
adds exactly its row, that a record made on another layout does not count,
that each figure fails just past its limit, and that a build where every
item passed gives an empty list and lets `make release` through."""
import json
import os
import subprocess

import gdstk
import pytest

from nalto import unmet
from nalto.flow.check import CORNERS
from nalto.layout.cell import GDS_TIMESTAMP
from nalto.layout.frame import LAYERS
from nalto.logic.gates import LIBRARY_STYLES, RELEASE_GATES
from nalto.paths import ROOT
from nalto.results import gds_digest, record

BRIEF = unmet.load_brief()
FLOW_CHECKS = ("drc", "drc_abutment", "lvs", "sim_typ", "sim_slow")


def _gds(build, cell, metal2=False):
    lib = gdstk.Library()
    c = lib.new_cell(cell)
    for name in ("Metal1",) + (("Metal2",) if metal2 else ()):
        lay, dt = LAYERS[name]
        c.add(gdstk.rectangle((0, 0), (1, 1), layer=lay, datatype=dt))
    (build / "gds").mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(build / "gds" / f"{cell}.gds"), timestamp=GDS_TIMESTAMP)


def _laid_out(build, cell, checks=FLOW_CHECKS, metal2=False):
    _gds(build, cell, metal2)
    digest = gds_digest(cell, build)
    for sub, data in (("cells", {"cell": cell, "gds_sha": digest, "metal2_nets": []}),
                      ("checks", {"cell": cell, "gds_sha": digest,
                                  "checks": {k: {"passed": True, "log": "x.log"} for k in checks}})):
        (build / sub).mkdir(parents=True, exist_ok=True)
        (build / sub / f"{cell}.json").write_text(json.dumps(data))


def plant_all_passed(build, ci_json, metal2=()):
    """A build folder in which every item of the brief has a passing record
    (but the cells in `metal2` have Metal2 in their layout)."""
    lib = unmet.library_cells(BRIEF)
    dyn = [f"nalto_{g}_dyn_1" for g in BRIEF["references"]["dyn"]["gates"]]
    for c in lib + dyn:
        _laid_out(build, c, metal2=c in metal2)
    for c in lib:
        record("pin_access", c, True, cells=[c], build=build)
    for c in lib + dyn:
        for k in CORNERS:
            record("compare", f"{c}_{k}", True, cells=[c], build=build)
    for v in ("lef", "liberty_typ", "liberty_slow", "verilog"):
        record("views", v, True, cells=lib, build=build)
    for b in BRIEF["blocks"]:
        record("blocks", b, True, cells=lib, build=build, utilisation_pct=70.0, pad_sites=0)
    from nalto.schematic.styles import weakkeeper_cells
    for c in weakkeeper_cells():
        record("weakkeeper", f"{c}.spice_caught", True, build=build)
    for name, spec in BRIEF["benches"].items():
        names = ([f"{name}_{s}_{k}" for s in spec["styles"] for k in spec["corners"]]
                 if "styles" in spec else [name])
        for n in names:
            record("bench", n, True, build=build)
    for f in BRIEF["faults"]:
        for c in unmet._fault_cells(f, lib):
            for check in f["checks"]:
                record(f"damage/{f['damage']}", f"{c}.{check.replace(':', '_')}", True,
                       cells=[] if c == "views" else [c], build=build)
    ci_json.write_text(json.dumps({"seconds": 3000.0, "cores": 2, "passed": True,
                                   "sources": unmet.source_digest(), "summary": "1 passed"}))


@pytest.fixture
def planted(tmp_path, monkeypatch):
    build, ci = tmp_path / "build", tmp_path / "ci_time.json"
    plant_all_passed(build, ci)
    monkeypatch.setenv("NALTO_CI_TIME", str(ci))
    return build, ci


def _rows(build):
    return unmet.evaluate(BRIEF, build)


# ------------------------------------------------------------------ the brief

def test_brief_lists_the_45_library_cells():
    cells = unmet.library_cells(BRIEF)
    assert len(cells) == 45 == len(set(cells))
    assert set(BRIEF["library"]["gates"]) == set(RELEASE_GATES)
    assert tuple(BRIEF["library"]["styles"]) == LIBRARY_STYLES
    assert {"nalto_th23_nst_1", "nalto_th34w2_st_1", "nalto_th22d_sst_1"} <= set(cells)


def test_brief_names_the_mission_faults_on_their_cells():
    faults = {f["damage"]: f for f in BRIEF["faults"]}
    assert faults["keeper_contact_removed"]["cells"] == ["nalto_th23_nst_1"]
    assert faults["hold0_cut"]["cells"] == ["nalto_th34w2_st_1"]
    assert faults["th23w2_ab_swap"]["cells"] == [f"nalto_th23w2_{s}_1" for s in ("st", "nst", "sst")]
    for generic in ("spacing_cut", "contact_removed", "inner_node_cut"):
        assert faults[generic]["cells"] == "library"
    assert BRIEF["figures"]["ci_two_core_minutes"]["max"] == 60


# ------------------------------------------------------------------ the list

def test_empty_build_lists_every_cell_and_the_mission_faults(tmp_path, monkeypatch):
    monkeypatch.setenv("NALTO_CI_TIME", str(tmp_path / "none.json"))
    rows = _rows(tmp_path / "build")
    layout = {r.subject for r in rows if r.item == "layout"}
    assert set(unmet.library_cells(BRIEF)) <= layout
    assert any(r.subject == "nalto_th23_nst_1" and r.item == "fault keeper_contact_removed"
               for r in rows)
    assert any(r.subject == "nalto_th34w2_st_1" and r.item == "fault hold0_cut" for r in rows)
    assert any(r.item == "ci_two_core_minutes" for r in rows)


def test_every_item_passed_gives_an_empty_list(planted):
    assert _rows(planted[0]) == []


def test_one_failed_check_adds_exactly_its_row(planted):
    build, _ = planted
    f = build / "checks" / "nalto_th22_st_1.json"
    data = json.loads(f.read_text())
    data["checks"]["lvs"]["passed"] = False
    f.write_text(json.dumps(data))
    rows = _rows(build)
    assert [(r.subject, r.item) for r in rows] == [("nalto_th22_st_1", "lvs")]
    assert "failed" in rows[0].reason


def test_a_missing_layout_is_one_row_naming_what_waits(planted):
    build, _ = planted
    (build / "gds" / "nalto_th23_nst_1.gds").unlink()
    rows = _rows(build)
    assert [(r.subject, r.item) for r in rows] == [("nalto_th23_nst_1", "layout"),
                                                   ("nalto_th23_nst_1", "fault keeper_contact_removed")]
    assert "not laid out" in rows[0].reason and "wait on it" in rows[0].reason


def test_a_result_on_another_layout_does_not_count(planted):
    build, _ = planted
    cell = "nalto_th22_sst_1"
    record("compare", f"{cell}_slow", True, cells=[cell], build=build)
    _gds(build, cell)                       # same geometry: the record still holds
    assert _rows(build) == []
    lib = gdstk.read_gds(str(build / "gds" / f"{cell}.gds"))
    lib.cells[0].add(gdstk.rectangle((2, 2), (3, 3), layer=LAYERS["Metal1"][0]))
    lib.write_gds(str(build / "gds" / f"{cell}.gds"), timestamp=GDS_TIMESTAMP)
    items = {(r.subject, r.item) for r in _rows(build)}
    assert (cell, "layout") in items       # build/cells was written for the old GDS


def test_metal2_in_a_cell_is_a_row(tmp_path, monkeypatch):
    cell = "nalto_th12_st_1"
    plant_all_passed(tmp_path / "build", tmp_path / "ci.json", metal2=[cell])
    monkeypatch.setenv("NALTO_CI_TIME", str(tmp_path / "ci.json"))
    rows = _rows(tmp_path / "build")
    assert [(r.subject, r.item) for r in rows] == [(cell, "metal1_only")]
    assert "Metal2" in rows[0].reason


@pytest.mark.parametrize("minutes, unmet_row", [(60.0, False), (60.1, True)])
def test_ci_time_just_past_the_limit(planted, minutes, unmet_row):
    build, ci = planted
    data = json.loads(ci.read_text())
    data["seconds"] = minutes * 60
    ci.write_text(json.dumps(data))
    assert any(r.item == "ci_two_core_minutes" for r in _rows(build)) == unmet_row


@pytest.mark.parametrize("field, value", [("cores", 4), ("sources", "0" * 16), ("passed", False)])
def test_ci_time_of_other_cores_sources_or_a_failed_run_is_a_row(planted, field, value):
    build, ci = planted
    data = json.loads(ci.read_text())
    data[field] = value
    ci.write_text(json.dumps(data))
    assert [r.item for r in _rows(build)] == ["ci_two_core_minutes"]


@pytest.mark.parametrize("pct, pad, unmet_row", [(70.0, 0, False), (69.9, 0, True), (70.0, 1, True)])
def test_block_utilisation_just_past_the_limit(planted, pct, pad, unmet_row):
    build, _ = planted
    record("blocks", "adder", True, cells=unmet.library_cells(BRIEF), build=build,
           utilisation_pct=pct, pad_sites=pad)
    rows = _rows(build)
    assert any(r.subject == "block adder" and r.item == "block_utilisation_pct"
               for r in rows) == unmet_row


def test_a_fault_that_is_not_caught_is_a_row(planted):
    build, _ = planted
    record("damage/hold0_cut", "nalto_th34w2_st_1.bench", False, "NO: damaged PASS",
           cells=["nalto_th34w2_st_1"], build=build)
    rows = _rows(build)
    assert [(r.subject, r.item) for r in rows] == [("nalto_th34w2_st_1", "fault hold0_cut by bench")]


def test_not_applicable_damage_counts_as_met(planted):
    build, _ = planted
    cell = "nalto_th12b_st_1"
    for f in (build / "results" / "damage" / "inner_node_cut").glob(f"{cell}.*"):
        f.unlink()
    assert any(r.subject == cell for r in _rows(build))
    record("damage/inner_node_cut", f"{cell}.na", True, cells=[cell], build=build,
           detail="Z is driven by the gate network itself")
    assert _rows(build) == []


# ------------------------------------------------------------------ make

def _make(target, build, ci, out):
    env = {**os.environ, "NALTO_BUILD": str(build), "NALTO_CI_TIME": str(ci)}
    return subprocess.run(["make", "-s", target, f"UNMET_OUT={out}"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_make_release_goes_through_when_all_passed(planted, tmp_path):
    build, ci = planted
    r = _make("release", build, ci, tmp_path / "unmet.md")
    assert r.returncode == 0, r.stdout + r.stderr
    assert (build / "release" / "nalto-views.tar.gz").stat().st_size > 1000
    assert "0 items" in r.stdout


def test_make_release_refuses_with_one_row(planted, tmp_path):
    build, ci = planted
    record("pin_access", "nalto_th22_st_1", False, "no access to pin(s) B",
           cells=["nalto_th22_st_1"], build=build)
    r = _make("release", build, ci, tmp_path / "unmet.md")
    assert r.returncode != 0
    assert any(ln.startswith("release refused: 1 unmet items") for ln in r.stderr.splitlines())
    assert not (build / "release").exists()
    assert "| nalto_th22_st_1 | pin_access | failed: no access to pin(s) B |" in \
        (tmp_path / "unmet.md").read_text()


def test_ci_time_sources_leave_out_reports_and_readme(tmp_path):
    """The CI time holds for the sources measured: a change in the code
    voids it, a change in a report or the README does not."""
    def git(*args):
        subprocess.run(["git", *args], cwd=tmp_path, check=True, capture_output=True)
    git("init", "-q")
    (tmp_path / "reports").mkdir()
    for f in ("a.py", "README.md", "reports/r.md"):
        (tmp_path / f).write_text("x\n")
    git("add", "-A")
    base = unmet.source_digest(tmp_path)
    (tmp_path / "README.md").write_text("y\n")
    (tmp_path / "reports" / "r.md").write_text("y\n")
    assert unmet.source_digest(tmp_path) == base
    (tmp_path / "a.py").write_text("y\n")
    assert unmet.source_digest(tmp_path) != base
