"""One cell through the whole chain, and clear errors on bad input."""
import os
import subprocess
import sys

import pytest

from nalto.paths import GDS_DIR, ROOT, NaltoError

CELL = "nalto_th22_st_1"


@pytest.fixture(scope="module")
def checked(build):
    from nalto.flow.check import check_cell
    build(CELL)
    return check_cell(CELL)


@pytest.mark.slow
def test_cell_frame(build):
    from nalto.layout.frame import conventions
    info = build(CELL)
    c = conventions()
    assert info["transistors"] == 12
    # whole number of sites, row height as measured from the kit
    assert abs(info["width_um"] - info["sites"] * c["site_width"]) < 1e-9
    assert abs(info["area_um2"] - info["width_um"] * c["row_height"]) < 1e-6


@pytest.mark.slow
@pytest.mark.parametrize("check", ["drc", "drc_abutment", "lvs", "sim_typ", "sim_slow"])
def test_chain(checked, check):
    c = checked["checks"][check]
    assert c["passed"], f"{CELL}: {check} failed, read {c['log']}"
    if check.startswith("drc"):
        assert c["violations"] == 0
    if check.startswith("sim"):
        assert c["mismatches"] == 0 and c["tplh_ps"] and c["tphl_ps"] and c["energy_fj"] > 0


@pytest.mark.slow
def test_report_is_fresh(checked):
    from nalto.flow.report import write
    assert write([CELL], check=True) == 0, "reports/walking_skeleton.md is stale: run make library"


def _run(args, env=None):
    return subprocess.run([sys.executable, "-m"] + args, cwd=ROOT, capture_output=True, text=True,
                          env=env)


def test_unknown_cell_is_refused_and_nothing_written():
    r = _run(["nalto.flow.build", "nalto_th99_st_1"])
    assert r.returncode == 2 and "BUILD ERROR" in r.stderr and "th99" in r.stderr
    assert not (GDS_DIR / "nalto_th99_st_1.gds").exists()
    r = _run(["nalto.flow.build", "nalto_th22_zz_1"])
    assert r.returncode == 2 and "unknown style" in r.stderr


def test_make_cell_without_name():
    r = subprocess.run(["make", "-s", "cell"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0 and "usage: make cell CELL=" in r.stdout + r.stderr


def test_missing_pdk_root(monkeypatch):
    from nalto.paths import pdk_root
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NaltoError, match="PDK_ROOT is not set"):
        pdk_root()
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    env["PYTHONPATH"] = str(ROOT)
    r = _run(["nalto.verify.drc", CELL], env=env)
    assert r.returncode == 2 and "PDK_ROOT" in r.stderr and "Traceback" not in r.stderr


def test_missing_tool(monkeypatch, tmp_path):
    from nalto.verify.extract import extract
    monkeypatch.setenv("PATH", str(tmp_path))      # no magic anywhere
    with pytest.raises(NaltoError, match="magic"):
        extract(GDS_DIR / f"{CELL}.gds", CELL, out=tmp_path / "x.spice")


def test_wrong_kit_is_refused(monkeypatch, tmp_path):
    """A PDK_ROOT that holds some other kit (the made-up `nokit`) but not
    ihp-sg13g2 stops with one line; a preset PDK of another kit is replaced
    in every tool's environment."""
    from nalto.paths import pdk_root, tool_env
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NaltoError, match="has no ihp-sg13g2 folder"):
        pdk_root()
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    r = _run(["nalto.verify.drc", CELL], env=env)
    assert r.returncode == 2 and "ihp-sg13g2" in r.stderr and "Traceback" not in r.stderr
    monkeypatch.undo()
    monkeypatch.setenv("PDK", "nokit")
    assert tool_env()["PDK"] == "ihp-sg13g2"
