"""brief.yaml (what the library promises, as data) and the unmet list computed from
the results recorded in build/ (nalto.unmet), with `make release` refusing
while the list holds a row. Planted build folders show that one failed check
adds exactly its row, that a record made on another layout does not count,
that each figure fails just past its limit, and that a build where every
item passed gives an empty list and lets `make release` through."""
import json
import os
import shutil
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
    facts = {k: {"passed": True, "log": "x.log", **({"model": "verilog"} if k.startswith("sim_") else {})}
             for k in checks}
    for sub, data in (("cells", {"cell": cell, "gds_sha": digest, "metal2_nets": []}),
                      ("checks", {"cell": cell, "gds_sha": digest, "checks": facts})):
        (build / sub).mkdir(parents=True, exist_ok=True)
        (build / sub / f"{cell}.json").write_text(json.dumps(data))


def plant_all_passed(build, ci_json, metal2=()):
    """A build folder in which every item of the brief has a passing record
    (but the cells in `metal2` have Metal2 in their layout)."""
    lib = unmet.library_cells(BRIEF)
    nxt = unmet.next_release_cells(BRIEF)
    dyn = [f"nalto_{g}_dyn_1" for g in BRIEF["references"]["dyn"]["gates"]]
    for c in lib + nxt + dyn:
        _laid_out(build, c, metal2=c in metal2)
    for c in lib + nxt:
        record("pin_access", c, True, cells=[c], build=build)
        record("kitxor", c, True, cells=[c], build=build)
        for k in CORNERS:
            record("liberty_arc", f"{c}_{k}", True, cells=[c], build=build)
    for c in lib + nxt + dyn:
        for k in CORNERS:
            record("compare", f"{c}_{k}", True, cells=[c], build=build)
    for c in BRIEF["references"]["kit"]["cells"]:
        for k in CORNERS:
            record("compare", f"{c}_{k}", True, build=build, load_ff=10)
    for spec in BRIEF["promises"].values():
        kind, name = spec["record"].rsplit("/", 1)
        record(kind, name, True, build=build)
    for v in ("lef", "liberty_typ", "liberty_slow", "verilog"):
        record("views", v, True, cells=lib + nxt, build=build)
    for b in BRIEF["blocks"]:
        record("blocks", b, True, cells=lib + nxt, build=build, utilisation_pct=70.0, pad_sites=0)
    from nalto.schematic.styles import weakkeeper_cells
    for c in weakkeeper_cells():
        record("weakkeeper", f"{c}.spice_caught", True, build=build)
    for name, spec in BRIEF["benches"].items():
        names = ([f"{name}_{s}_{k}" for s in spec["styles"] for k in spec["corners"]]
                 if "styles" in spec else [name])
        for n in names:
            facts = ({"intervals": 5, "tdd_ps": 900.0, "rate_mhz": 1111.1} if name == "ring" else
                     {"inputs": 4, "levels": 1} if name == "tree" else {})
            record("bench", n, True, build=build, **facts)
    for f in BRIEF["faults"]:
        for c in unmet._fault_cells(f, lib):
            for check in f["checks"] + f.get("passes", []):
                record(f"damage/{f['damage']}", f"{c}.{check.replace(':', '_')}", True,
                       cells=[] if c == "views" else [c], build=build)
    ci_json.write_text(json.dumps({"seconds": 3000.0, "cores": 2, "passed": True,
                                   "sources": unmet.source_digest(), "summary": "1 passed"}))


@pytest.fixture
def planted(tmp_path):
    build, ci = tmp_path / "build", tmp_path / "ci_time.json"
    plant_all_passed(build, ci)
    return build, ci


def _rows(build):
    """The list for the build folder `build`, with the CI time read from
    ci_time.json beside it (absent: not measured)."""
    return unmet.evaluate(BRIEF, build, ci_time=build.parent / "ci_time.json")


# ------------------------------------------------------------------ the brief

def test_brief_lists_the_45_library_cells():
    cells = unmet.library_cells(BRIEF)
    assert len(cells) == 45 == len(set(cells))
    assert set(BRIEF["library"]["gates"]) == set(RELEASE_GATES)
    assert tuple(BRIEF["library"]["styles"]) == LIBRARY_STYLES
    assert {"nalto_th23_nst_1", "nalto_th34w2_st_1", "nalto_th22d_sst_1"} <= set(cells)


def test_brief_names_the_cell_specific_faults_on_their_cells():
    faults = {f["damage"]: f for f in BRIEF["faults"]}
    assert faults["keeper_contact_removed"]["cells"] == ["nalto_th23_nst_1"]
    assert faults["hold0_cut"]["cells"] == ["nalto_th34w2_st_1"]
    assert faults["th23w2_ab_swap"]["cells"] == [f"nalto_th23w2_{s}_1" for s in ("st", "nst", "sst")]
    for generic in ("spacing_cut", "contact_removed", "inner_node_cut"):
        assert faults[generic]["cells"] == "library"
    assert BRIEF["figures"]["ci_two_core_minutes"]["max"] == 60


def test_brief_holds_the_promises_beyond_the_cells():
    """brief.yaml holds the next release, the method's and the views'
    promises, the kit rows, the ring and tree measurements, the per-cell
    Liberty re-simulation and kit XOR, the Verilog as the extracted walk's
    model and the LVS-only damages."""
    nxt = BRIEF["next_release"]
    assert nxt["styles"] == ["dif"]
    assert set(nxt["cells"]) == {"nalto_casym_1", "nalto_mutex_1", "nalto_hs4ph_1"}
    assert set(BRIEF["promises"]) == {"set_hold_equations", "schematic_independent", "context_90nm",
                                      "liberty_statetable", "verilog_specify",
                                      "opensta_reads_liberty", "patches_not_switches"}
    kit = BRIEF["references"]["kit"]
    assert kit["cells"] == ["sg13g2_or2_1", "sg13g2_or3_1", "sg13g2_and3_1", "sg13g2_and4_1"]
    assert kit["load_ff"] == 10
    assert BRIEF["benches"]["ring"]["intervals"] == 5
    assert BRIEF["benches"]["ring"]["corners"] == ["typ", "slow"]
    assert BRIEF["benches"]["tree"]["log4_levels"] is True
    checks = BRIEF["library"]["checks"]
    assert {"liberty_arc_typ", "liberty_arc_slow", "kit_xor"} <= set(checks)
    assert all("Verilog" in checks[k]["what"] for k in unmet.SIM_CHECKS)
    faults = {f["damage"]: f for f in BRIEF["faults"]}
    for lvs_only in ("lvs_width_step", "lvs_length_step", "lvs_ports_swapped"):
        assert faults[lvs_only]["cells"] == "library" and faults[lvs_only]["checks"] == ["lvs"]


# ------------------------------------------------------------------ the list

def test_empty_build_lists_every_cell_and_the_cell_specific_faults(tmp_path):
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


def test_metal2_in_a_cell_is_a_row(tmp_path):
    cell = "nalto_th12_st_1"
    plant_all_passed(tmp_path / "build", tmp_path / "ci_time.json", metal2=[cell])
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
    record("blocks", "adder", True, cells=unmet.library_cells(BRIEF) + unmet.next_release_cells(BRIEF), build=build,
           utilisation_pct=pct, pad_sites=pad)
    rows = _rows(build)
    assert any(r.subject == "block adder" and r.item == "block_utilisation_pct"
               for r in rows) == unmet_row


# every item of brief.yaml that the library promises beyond the cells' own
# checks: removing its one record (or the fact it needs) must bring its row
NEW_ITEMS = [
    # (what to remove: results kind/name, or (kind/name, fact)), expected (subject, item)
    ("logic/set_hold_equations", ("set_hold_equations", "promise")),
    ("schematic/independent_of_layout", ("schematic_independent", "promise")),
    ("compare/context_90nm", ("context_90nm", "promise")),
    ("views/statetable", ("liberty_statetable", "promise")),
    ("views/specify", ("verilog_specify", "promise")),
    ("views/opensta", ("opensta_reads_liberty", "promise")),
    ("words/no_fault_switches", ("patches_not_switches", "promise")),
    ("compare/sg13g2_or2_1_typ", ("sg13g2_or2_1", "compare_typ")),
    ("compare/sg13g2_and4_1_slow", ("sg13g2_and4_1", "compare_slow")),
    (("compare/sg13g2_or3_1_typ", "load_ff"), ("sg13g2_or3_1", "compare_typ")),
    (("bench/ring_sst_typ", "tdd_ps"), ("ring_sst_typ", "bench")),
    (("bench/ring_st_slow", "rate_mhz"), ("ring_st_slow", "bench")),
    (("bench/ring_nst_typ", "intervals"), ("ring_nst_typ", "bench")),
    (("bench/tree_dyn_slow", "levels"), ("tree_dyn_slow", "bench")),
    ("liberty_arc/nalto_th22_st_1_typ", ("nalto_th22_st_1", "liberty_arc_typ")),
    ("liberty_arc/nalto_th44_sst_1_slow", ("nalto_th44_sst_1", "liberty_arc_slow")),
    ("kitxor/nalto_th12b_nst_1", ("nalto_th12b_nst_1", "kit_xor")),
    ("pin_access/nalto_th22_dif_1", ("nalto_th22_dif_1", "next release: pin_access")),
    ("kitxor/nalto_mutex_1", ("nalto_mutex_1", "next release: kit_xor")),
]


def _forget(build, what):
    path, fact = (what, None) if isinstance(what, str) else what
    f = build / "results" / f"{path}.json"
    assert f.is_file(), f
    if fact is None:
        f.unlink()
    else:
        data = json.loads(f.read_text())
        data.pop(fact)
        f.write_text(json.dumps(data))


@pytest.mark.parametrize("what, row", NEW_ITEMS, ids=[str(w) for w, _ in NEW_ITEMS])
def test_each_promised_item_missing_in_turn_is_its_row(planted, what, row):
    build, _ = planted
    _forget(build, what)
    assert [(r.subject, r.item) for r in _rows(build)] == [row]


@pytest.mark.parametrize("levels, inputs, unmet_row", [(1, 4, False), (2, 4, True), (1, 5, True),
                                                        (2, 5, False), (2, 16, False), (2, 17, True)])
def test_tree_levels_just_past_ceil_log4(planted, levels, inputs, unmet_row):
    build, _ = planted
    record("bench", "tree_st_typ", True, build=build, inputs=inputs, levels=levels)
    assert any(r.subject == "tree_st_typ" for r in _rows(build)) == unmet_row


@pytest.mark.parametrize("intervals, unmet_row", [(5, False), (4, True)])
def test_ring_intervals_just_past_five(planted, intervals, unmet_row):
    build, _ = planted
    record("bench", "ring_sst_slow", True, build=build, intervals=intervals, tdd_ps=900.0,
           rate_mhz=1111.1)
    assert any(r.subject == "ring_sst_slow" for r in _rows(build)) == unmet_row


@pytest.mark.parametrize("load_ff, unmet_row", [(10, False), (20, True), (5, True)])
def test_kit_rows_at_the_brief_load(planted, load_ff, unmet_row):
    build, _ = planted
    record("compare", "sg13g2_and3_1_slow", True, build=build, load_ff=load_ff)
    assert any(r.subject == "sg13g2_and3_1" for r in _rows(build)) == unmet_row


@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_walk_against_the_python_model_is_a_row(planted, corner):
    build, _ = planted
    f = build / "checks" / "nalto_th23w2_sst_1.json"
    data = json.loads(f.read_text())
    data["checks"][f"sim_{corner}"].pop("model")
    f.write_text(json.dumps(data))
    rows = _rows(build)
    assert [(r.subject, r.item) for r in rows] == [("nalto_th23w2_sst_1", f"sim_{corner}")]
    assert "Verilog" in rows[0].reason


def test_a_generic_fault_on_no_cell_is_one_row(planted):
    build, _ = planted
    import shutil
    shutil.rmtree(build / "results" / "damage" / "lvs_ports_swapped")
    rows = _rows(build)
    assert [(r.subject, r.item) for r in rows] == [("library", "fault lvs_ports_swapped")]
    assert "not planted" in rows[0].reason


def test_next_release_cells_are_rows_on_an_empty_build(tmp_path):
    rows = _rows(tmp_path / "build")
    nxt = {r.subject for r in rows if r.item == "next release: layout"}
    assert nxt == set(unmet.next_release_cells(BRIEF))
    assert {"nalto_casym_1", "nalto_mutex_1", "nalto_hs4ph_1", "nalto_th22_dif_1"} <= nxt
    assert len(nxt) == 3 + 15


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
    """`make <target>` in a copy of the repository (its tracked files, times
    kept) whose build folder is a copy of `build` and whose
    reports/ci_time.json is `ci`; the Python environment is this one's."""
    repo = out.parent / "repo"
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.split("\n")
    for f in filter(None, files):
        if (ROOT / f).is_file():
            (repo / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / f, repo / f)
    subprocess.run(["git", "init", "-q"], cwd=repo, check=True)
    subprocess.run(["git", "add", "-f", "-A"], cwd=repo, check=True)
    shutil.copytree(build, repo / "build")
    (repo / "build" / "venv").symlink_to(ROOT / "build" / "venv")
    shutil.copy2(ci, repo / "reports" / "ci_time.json")
    r = subprocess.run(["make", "-s", target, f"UNMET_OUT={out}"], cwd=repo,
                       capture_output=True, text=True)
    return r, repo / "build"


def test_make_release_goes_through_when_all_passed(planted, tmp_path):
    build, ci = planted
    r, built = _make("release", build, ci, tmp_path / "unmet.md")
    assert r.returncode == 0, r.stdout + r.stderr
    assert (built / "release" / "nalto-views.tar.gz").stat().st_size > 1000
    assert "0 items" in r.stdout


def test_make_release_refuses_with_one_row(planted, tmp_path):
    build, ci = planted
    record("pin_access", "nalto_th22_st_1", False, "no access to pin(s) B",
           cells=["nalto_th22_st_1"], build=build)
    r, built = _make("release", build, ci, tmp_path / "unmet.md")
    assert r.returncode != 0
    assert any(ln.startswith("release refused: 1 unmet items") for ln in r.stderr.splitlines())
    assert not (built / "release").exists()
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
