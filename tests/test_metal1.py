"""The Metal1-only engine: template from the rule table, the exact router's
answers (routed, proven infeasible), its determinism, and the cells it
draws (no Metal2, no Via1, at most one site wider than on the channel
router)."""
import os
import subprocess
import sys

import pytest

from nalto.flow.build import CHANNEL_SITES, METAL1_CELLS, width_kept
from nalto.layout.frame import conventions, nm, r
from nalto.layout.template import Template
from nalto.paths import ROOT


def _sub(cell):
    from nalto.schematic.styles import build_subckt
    sub = build_subckt(cell)
    return sub, [m for m in sub.devices if not m.is_p], [m for m in sub.devices if m.is_p]


def _pins(sub):
    return [p for p in sub.pins if p not in ("VDD", "VSS")]


def test_template_keeps_the_rules():
    t = Template(500, 750)
    c = conventions()
    half = r("M1.a") // 2
    lv = t.m1_levels
    assert all(b - a >= r("M1.a") + r("M1.b") for a, b in zip(lv, lv[1:]))
    # the outer tracks keep M1.e from the wide rails
    assert lv[0] - half - t.rail_half >= r("M1.e")
    assert t.height - t.rail_half - (lv[-1] + half) >= r("M1.e")
    # diffusion contacts inside their Activ with Cnt.c, for the narrowest
    # diffusion column (two enclosures and a contact) as for the full row
    dh = r("Cnt.a") + 2 * r("Cnt.c")
    for is_p, lines in ((False, t.n_contact_lines), (True, t.p_contact_lines)):
        for w in (dh, t.wp if is_p else t.wn):
            a0, a1 = t.activ_y(is_p, w)
            assert any(a0 + r("Cnt.c") <= y - r("Cnt.a") // 2 and y + r("Cnt.a") // 2 + r("Cnt.c") <= a1
                       for y in lines)
    # gate contacts: Cnt.e from Activ, their poly pad Gat.d from it
    acts = [t.activ_y(False, t.wn), t.activ_y(True, t.wp)]
    for y in t.gate_lines:
        for a0, a1 in acts:
            d = max(a0 - y, y - a1)
            assert d - r("Cnt.a") // 2 >= r("Cnt.e")
            assert d - t.poly_pad // 2 >= r("Gat.d")
    # poly runs outside Activ and the ties by Gat.d
    ties = [tuple(nm(v) for v in c["tie_activ_y"][k]) for k in ("vss", "vdd")]
    for y in t.poly_levels:
        for a0, a1 in acts + ties:
            assert max(a0 - y, y - a1) - r("Gat.a") // 2 >= r("Gat.d")
    assert t.yp0 >= nm(c["nwell_y_low"]) + r("NW.c")


def test_clean_union_refuses_a_notch():
    """Two poly pads on one gate column one track apart leave a 0.04 um
    notch beside the poly between them: no bridge for that pair."""
    from nalto.layout.exact import _clean_union
    bar = (0, 0, 130, 500)
    assert _clean_union([bar, (0, 400, 130, 700)], "GatPoly")
    pads = [(-85, 0, 215, 300), (-85, 340, 215, 640), (0, 150, 130, 490)]
    assert not _clean_union(pads, "GatPoly")
    assert not _clean_union([(0, 0, 160, 160), (255, 0, 415, 160)], "Metal1")   # apart


def _route(cell, pl):
    from nalto.layout.exact import route_placement
    sub, n, p = _sub(cell)
    return route_placement(sub, pl, Template(500, 750), _pins(sub))


def _hint_placement(cell):
    from nalto.layout.place import from_hint, load_hints
    sub, n, p = _sub(cell)
    return from_hint(load_hints()[cell], n, p)


@pytest.fixture(scope="module")
def th12_routed():
    """Static TH12 routed on its recorded placement (shared by the tests)."""
    return _route("nalto_th12_st_1", _hint_placement("nalto_th12_st_1"))


def test_router_routes_and_proves_infeasible(th12_routed):
    """The recorded placement of static TH12 routes; one that puts output
    Z and its drains in the last column of a 5-site cell, next to zb's
    gate, is proven not to route (a proof, not a time-out)."""
    from nalto.layout.place import from_hint
    res = th12_routed
    assert res.status == "routed" and res.shapes
    sub, n, p = _sub("nalto_th12_st_1")
    tight = {"n": ["VSS", "MN0", "zb", "MN1", "VSS", "MN2", "Z"],
             "p": ["zb", "MP1", "p1", "MP0", "VDD", "MP2", "Z"]}
    res = _route("nalto_th12_st_1", from_hint(tight, n, p))
    assert res.status == "infeasible", res.status


def test_a_routed_cell_routes_with_two_more_empty_slots(build):
    for cell in ("nalto_th12_st_1", "nalto_th22_sst_1"):
        wide = _route(cell, _hint_placement(cell).padded(2))
        assert wide.status == "routed", (cell, wide.status, wide.why)
        assert wide.sites >= build(cell)["sites"]


@pytest.mark.slow
def test_same_gds_bytes_on_two_and_on_every_core(tmp_path):
    """The router runs one CP-SAT worker with a fixed seed and a bound in
    deterministic time: the same cell gives the same GDS bytes whether the
    build may use two cores or every core of the machine (8 here)."""
    cell = "nalto_th22_st_1"
    code = ("import sys; from nalto.layout.cell import write_gds; from nalto.layout.place import "
            "load_hints; from nalto.schematic.styles import build_subckt; "
            f"write_gds(build_subckt({cell!r}), out=__import__('pathlib').Path(sys.argv[1]), "
            f"hint=load_hints()[{cell!r}], engine='metal1')")
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    every = sorted(os.sched_getaffinity(0))
    outs = []
    for k, cpus in enumerate((every[:2], every)):
        out = tmp_path / f"{k}.gds"
        subprocess.run(["taskset", "-c", ",".join(map(str, cpus)), sys.executable, "-c", code, str(out)],
                       check=True, env=env, cwd=ROOT, timeout=1800)
        outs.append(out.read_bytes())
    assert outs[0] == outs[1]


def test_solver_is_bounded_by_counts_only():
    from ortools.sat.python import cp_model
    from nalto.layout import exact
    s = cp_model.CpSolver()
    exact._params(s, 1.0, 0)
    assert s.parameters.num_workers == 1
    assert s.parameters.max_deterministic_time == 1.0
    assert s.parameters.max_time_in_seconds > 1e9       # untouched: no wall-clock bound


@pytest.mark.parametrize("cell", METAL1_CELLS)
def test_metal1_cell_has_no_metal2_and_keeps_its_width(build, cell):
    from nalto.layout.cell import metal2_shapes
    info = build(cell)
    assert info["engine"] == "metal1"
    assert metal2_shapes(info["gds"], cell) == {}
    assert width_kept(cell, info["sites"]), (info["sites"], CHANNEL_SITES[cell])


def test_width_limit_at_its_edge():
    """One site wider than on the channel router passes, two do not."""
    was = CHANNEL_SITES["nalto_th13_st_1"]
    assert width_kept("nalto_th13_st_1", was + 1)
    assert not width_kept("nalto_th13_st_1", was + 2)


def test_an_undecided_route_is_no_route():
    """Bounded below what the first route needs, the solver decides nothing:
    the answer is 'unknown', never a route (the same placement routes in
    every build, test_metal1_cell_has_no_metal2_and_keeps_its_width)."""
    from nalto.layout.exact import route_placement
    sub, n, p = _sub("nalto_th22_st_1")
    res = route_placement(sub, _hint_placement("nalto_th22_st_1"), Template(500, 750), _pins(sub),
                          feas_dt=0.001, cost_dt=0.0)
    assert res.status == "unknown" and not res.shapes


def test_search_that_finds_no_route_fails():
    """Static TH12's narrowest candidate is proven not to route: a search
    allowed that one try raises, naming the answer."""
    from nalto.layout import exact
    from nalto.paths import NaltoError
    sub, n, p = _sub("nalto_th12_st_1")
    with pytest.raises(NaltoError, match=r"\(1 infeasible of 1 candidates"):
        exact.search(sub, Template(500, 750), _pins(sub), tries=1)


def test_drawn_shapes_check_finds_a_planted_break(th12_routed):
    """The check of the drawn route (space, width, area on Metal1, poly,
    contacts) passes the routed cell and names the primitive of another net
    planted one column beside a used Metal1 node (0.095 um apart)."""
    from nalto.layout.exact import _rule_breaks
    res = th12_routed
    g = res.grid
    assert _rule_breaks(g, res.shapes, res.used) == []
    taken = {i for i, _ in res.used}
    j, net = next((g.node[k], n) for i, n in sorted(res.used) if g.prims[i].kind == "m1"
                  for k in (("m1", g.prims[i].key[1] + d, g.prims[i].key[2]) for d in (1, -1))
                  if k in g.node and g.node[k] not in taken)
    other = next(n for n in g.nets if n != net and n not in ("VDD", "VSS"))
    used = set(res.used) | {(j, other)}
    shapes = res.shapes + [(ly, b, other) for ly, b in g.prims[j].shapes]
    assert (j, other) in _rule_breaks(g, shapes, used)
