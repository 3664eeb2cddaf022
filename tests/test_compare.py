"""Style comparison (nalto.char.compare): the pipeline on the TH22 st cell and
the kit and2_1 at typ, the report writer, and the rules of the report."""
import re

import pytest

from nalto.char import compare
from nalto.paths import NaltoError

TH22 = "nalto_th22_st_1"
AND2 = "sg13g2_and2_1"


@pytest.fixture(scope="module")
def results():
    # reuse=True: builds TH22 only when build/cells has no json for it yet
    res = compare.run(compare.all_units([TH22, AND2]), ["typ"], jobs=4, reuse=True, quiet=True)
    return res


def _row(results, cell):
    return results["benches"][(cell, "typ")]


def test_pipeline_th22_st_and_kit_and2(results):
    for cell in (TH22, AND2):
        p, b = results["preps"][cell], _row(results, cell)
        assert p["ok"] and b["ok"], (p, b)
        assert b["passed"] and not b["aux_errors"], b
        assert b["tplh"] and b["tphl"]
        assert all(20e-12 < d < 500e-12 for d in b["tplh"] + b["tphl"])
        # at least the 10 fF load: C V^2 = 14.4 fJ per DATA+NULL operation
        assert all(14e-15 < e < 100e-15 for e in b["energy"])
        assert b["n_data"] == 1 and len(b["energy"]) == 1        # only A=B=1 sets
        assert all(1e-12 < x < 1e-8 for x in b["leakage"])      # pW .. nW
    # TH22 holds: 2 NULL/DATA states + 2 hold states per Z = 6 held states
    assert _row(results, TH22)["n_held"] == 6
    assert _row(results, AND2)["n_held"] == 4
    # a Boolean AND without hysteresis is faster than the C-element
    assert max(_row(results, AND2)["tplh"]) < min(_row(results, TH22)["tplh"])


def test_report_and_plot(results, tmp_path):
    out = tmp_path / "style_comparison.md"
    text = compare.write_report(results, out, tmp_path / "img")
    full = out.read_text()
    assert compare.checked_part(full) == text and "Wall time" not in text
    assert "Wall time" in full
    assert (tmp_path / "img" / "style_typ.png").stat().st_size > 1000
    rows = [ln for ln in text.splitlines() if ln.startswith("| th22 |")]
    assert any(f"| {TH22} | PASS |" in r for r in rows)
    assert any(f"| kit | {AND2} | PASS |" in r for r in rows)
    assert re.search(r"\| th22 \| st [\d.]+ ps \| st [\d.]+ fJ \| st [\d.]+ um2 \| \*\*st\*\*", text)
    assert full.startswith(text.split("\n", 1)[0]) and "\nRun: `python -m nalto.char.compare`" in full
    # deterministic: rendering twice gives the same text (the run line aside)
    assert compare.checked_part(compare.render(results)) == text


def test_published_numbers_only_in_context(results):
    text = compare.render(results)
    head, sep, context = text.partition("## Context")
    assert sep, "no context section"
    for needle in ("9 %", "32.5", "2.2 %", "90 nm", "Table 5"):
        assert needle in context
        assert needle not in head.replace("(and dyn)", ""), needle
    assert "## " not in context.split("\n", 1)[1]          # context is the last section


def test_wrong_model_fails(results):
    unit = compare.Unit(AND2, "th22", "kit", "or2", "X")
    b = compare.bench_unit(unit, results["preps"][AND2], "typ")
    assert b["ok"] and not b["passed"] and b["mismatches"] > 0


def test_missing_cell_is_listed(results, monkeypatch):
    import nalto.flow.build as fb

    def broken(cell, png=True):
        raise NaltoError(f"{cell}: router found no path")
    monkeypatch.setattr(fb, "build_cell", broken)
    unit = compare.nalto_unit("nalto_th22_nst_1")
    p = compare.prepare(unit)
    assert not p["ok"] and "router found no path" in p["error"]
    res = dict(results, units=results["units"] + [unit],
               preps=dict(results["preps"], **{unit.name: p}))
    text = compare.render(res)
    assert "## Cells missing today" in text
    assert re.search(r"\| nalto_th22_nst_1 \| NaltoError: .*router found no path", text)


def test_reachable_states_and_models():
    ins, nz = compare.model("th22")
    start, paths = compare.reachable_states(ins, nz)
    assert start == ((0, 0), 0) and len(paths) == 6
    for g, n in (("or3", 3), ("and3", 3), ("and4", 4)):
        ins, f = compare.model(g)
        assert len(ins) == n
        ones = {p: 1 for p in ins}
        assert f(ones, 0) == 1 and f(dict(ones, A=0), 0) == (1 if g == "or3" else 0)


def test_committed_report_agrees(results):
    """The committed report's TH22 st and kit and2 typ means agree with a fresh
    simulation within 10 % (a stale or edited report fails)."""
    if not compare.REPORT.is_file():
        pytest.fail(f"{compare.REPORT} missing: run `python -m nalto.char.compare`")
    typ = compare.REPORT.read_text().split("## Corner typ", 1)[1].split("## Corner", 1)[0]
    for cell in (TH22, AND2):
        line = next(ln for ln in typ.splitlines() if f"| {cell} |" in ln)
        cols = [c.strip() for c in line.strip("|").split("|")]
        b = _row(results, cell)
        for col, key, scale in ((4, "tplh", 1e12), (5, "tphl", 1e12), (6, "energy", 1e15)):
            committed = float(cols[col].split()[0])
            fresh = sum(b[key]) / len(b[key]) * scale
            assert abs(committed - fresh) <= 0.10 * fresh, (cell, key, committed, fresh)


def test_bistable_held_states_hold_in_dc():
    """TH33 st is bistable in its hold states, so a DC solve steered by Z
    alone may land on the other state or the metastable point. Seeded with
    every node at the end of the transient that reaches the state, each of
    the 14 held states must hold, with a leakage between 1 pW and 1 nW."""
    unit = compare.nalto_unit("nalto_th33_st_1")
    p = compare.prepare(unit, reuse=True)
    assert p["ok"], p
    ins, nz = compare.model("th33")
    r = compare.aux_bench(p["spice"], p["ports"], ins, nz, "typ", unit.name,
                          run_dir=compare.RUN_DIR / "test_compare" / "th33_st")
    assert r["n_held"] == 14 and not r["aux_errors"], r["aux_errors"]
    assert len(r["leakage"]) == 14 and all(1e-12 < x < 1e-9 for x in r["leakage"])


def test_metastable_dc_solution_is_relaxed():
    """TH44 st at slow, held state A=0 B=1 C=0 D=0 with Z=0: the set-stack
    nodes between the on B and the off A and C transistors end the reaching
    transient far from their DC value (which leakage reaches only after
    microseconds), and the `.op` released there loses the state (Z between
    the rails). The fallback relaxes this state alone for 10 ms at DC
    inputs; Z must stay below 1 mV there, and the DC solve from there must
    hold Z = 0 at a leakage below 1 nW (every one of the 30 held states
    between 10 pW and 2 nW)."""
    unit = compare.nalto_unit("nalto_th44_st_1")
    p = compare.prepare(unit, reuse=True)
    assert p["ok"], p
    ins, nz = compare.model("th44")
    work = compare.RUN_DIR / "test_compare" / "th44_st_slow"
    r = compare.aux_bench(p["spice"], p["ports"], ins, nz, "slow", unit.name, run_dir=work)
    assert r["n_held"] == 30 and not r["aux_errors"], r["aux_errors"]
    assert len(r["leakage"]) == 30 and all(1e-11 < x < 2e-9 for x in r["leakage"])
    k = sorted(compare.reachable_states(ins, nz)[1]).index(((0, 1, 0, 0), 0))
    assert r["leakage"][k] < 1e-9
    # pinned: the first solve loses this state (Z between the rails), the
    # fallback relaxes this one state alone
    assert compare._level(compare._printed(work / "leak.log")[f"v(z{k})"], 1.08) is None
    relaxed = compare._printed(work / "relax.log")
    assert "v(z1)[last]" not in relaxed and relaxed["v(z0)[last]"] < 1e-3, relaxed


def test_lost_hold_is_caught(results):
    """Planted fault: TH22 st with its hold0 network cut off (the damage
    harness's hold0_cut) cannot hold Z = 0 with one input high; at typ the DC
    solve, started in the state the transient reached, loses both, and so does
    the fallback (relaxed at DC inputs for 10 ms): Z must end above 0.9 VDD."""
    from nalto.verify.damage import make_damage
    from nalto.verify.extract import extract
    work = compare.BUILD / "test_compare" / "hold0_cut"
    d = make_damage(TH22, "hold0_cut", out_dir=work)
    ext = extract(d.gds, TH22, out=work / f"{TH22}.spice")
    ins, nz = compare.model("th22")
    r = compare.aux_bench(ext.path, ext.ports, ins, nz, "typ", TH22, run_dir=work / "aux")
    lost = sorted(m.split(": DC Z=")[0] for m in r["aux_errors"] if ": DC Z=" in m)
    assert lost == ["held state {'A': 0, 'B': 1} Z=0", "held state {'A': 1, 'B': 0} Z=0"], \
        r["aux_errors"]
    relaxed = compare._printed(work / "aux" / "relax.log")
    assert [relaxed[f"v(z{j})[last]"] > 0.9 * 1.2 for j in range(2)] == [True, True], relaxed
    # the same deck passes the undamaged cell (test_pipeline_th22_st_and_kit_and2)
    assert not _row(results, TH22)["aux_errors"]


def test_dyn_charge_loss_reported_apart(results):
    """A dyn hold step lost on charge is listed with its numbers in its own
    section and not as a functional failure."""
    b = dict(_row(results, TH22), charge_lost=[
        {"step": 145, "vector": {"A": 1, "B": 1}, "held": 0, "got": "X", "v_z": 0.17,
         "zb": (0.74, 0.64)}])
    text = compare.render(dict(results, benches={**results["benches"], (TH22, "typ"): b}))
    sec = text.split("## Dynamic references: holds lost to charge sharing", 1)[1]
    assert f"| {TH22} | typ | 145 | A=1 B=1 | 0 | 0.17 V (X) | 0.74 -> 0.64 V |" in sec
    assert "## Functional failures" not in text
    assert f"| {TH22} | PASS except 1 hold steps lost to charge sharing |" in text
