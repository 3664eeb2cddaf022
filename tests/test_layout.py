"""The rule table and the frame derived from it."""
import pytest

from nalto.layout import rules
from nalto.layout.frame import Frame, conventions, nm, r


def test_rule_table_matches_kit_deck():
    assert rules.mismatches_against_kit() == []


def test_unknown_rule_is_refused():
    from nalto.paths import NaltoError
    with pytest.raises(NaltoError):
        rules.rule("M1.zz")


def test_frame_respects_rules():
    f = Frame(500, 750)
    c = conventions()
    assert f.height == nm(c["row_height"])
    tie = nm(c["tie_activ_y"]["vss"][1])
    assert f.yn0 - r("Gat.c") - tie >= r("Gat.d")
    assert f.yp1 + r("Gat.c") <= nm(c["tie_activ_y"]["vdd"][0]) - r("Gat.d")
    assert len(f.tracks) >= 3
    pitch = [b - a for a, b in zip(f.tracks, f.tracks[1:])]
    assert all(p >= r("M1.a") + r("M1.b") for p in pitch)
    # contacted gate pitch: gate, two contact spacings, one contact
    assert 2 * f.slot_pitch == r("Gat.a") + 2 * r("Cnt.f") + r("Cnt.a")


def test_tracks_spread_over_the_channel():
    """The spare channel room goes between the tracks: a 0.21 um landing strip
    or via pad on one track keeps the Metal1 space to a wire on the next."""
    f = Frame(500, 750)
    pitch = min(b - a for a, b in zip(f.tracks, f.tracks[1:]))
    assert pitch - 105 - r("M1.a") // 2 >= r("M1.b")


def _sub(cell="nalto_th23_st_1"):
    from nalto.schematic.styles import build_subckt
    sub = build_subckt(cell)
    return sub, [m for m in sub.devices if not m.is_p], [m for m in sub.devices if m.is_p]


def test_every_library_cell_has_a_valid_placement_hint():
    """Each library cell's recorded placement (nalto/layout/placements.json)
    still fits its schematic; a build routes it instead of searching."""
    from nalto.flow.build import LIBRARY_CELLS
    from nalto.layout.place import from_hint, load_hints
    hints = load_hints()
    missing = [c for c in LIBRARY_CELLS if c not in hints]
    assert not missing, f"no placement hint: {missing}; run python -m nalto.flow.build --search CELL"
    for c in LIBRARY_CELLS:
        _s, n, p = _sub(c)
        from_hint(hints[c], n, p)


def test_hint_round_trip_and_stale_hints_are_refused():
    from nalto.layout.place import HintError, annealed, from_hint, to_hint
    sub, n, p = _sub()
    pl = annealed(n, p, restarts=1, steps=50)[0]
    back = from_hint(to_hint(pl), n, p)
    assert to_hint(back) == to_hint(pl)
    h = to_hint(pl)
    # a device between the wrong nets
    i = next(i for i, s in enumerate(h["n"]) if i % 2 and s)
    bad = {"n": list(h["n"]), "p": h["p"]}
    bad["n"][i - 1] = "nowhere"
    with pytest.raises(HintError):
        from_hint(bad, n, p)
    # a device left out
    bad = {"n": [None if s == h["n"][i] else s for s in h["n"]], "p": h["p"]}
    with pytest.raises(HintError):
        from_hint(bad, n, p)
    # a device of the other row
    bad = {"n": list(h["n"]), "p": h["p"]}
    bad["n"][i] = next(s for j, s in enumerate(h["p"]) if j % 2 and s)
    with pytest.raises(HintError):
        from_hint(bad, n, p)


def test_annealed_placement_is_deterministic_and_lowers_density():
    from nalto.layout.place import annealed, channel_density, placements, to_hint
    _s, n, p = _sub()
    a = [to_hint(x) for x in annealed(n, p, restarts=2, steps=400)]
    b = [to_hint(x) for x in annealed(n, p, restarts=2, steps=400)]
    assert a == b
    best = placements(n, p)[0]
    assert channel_density(best) <= 4


def _access_case(m2_boxes, net="n1"):
    """A 2.4 um wide cell with input pin A: a horizontal 0.21 um Metal1
    landing strip, and `m2_boxes` of in-cell Metal2 (of `net`) around it."""
    from nalto.layout.access import pin_access_problems
    from nalto.layout.route import Store
    s = Store()
    s.add("Metal1", (0, -150, 2400, 150), "VSS")
    s.add("Metal1", (0, 3630, 2400, 3930), "VDD")
    strip = (900, 1500, 1405, 1710)
    s.add("Metal1", strip, "A")
    for b in m2_boxes:
        s.add("Metal2", b, net)
    return pin_access_problems(s, {"A": strip}, lambda n, b: [strip], 2400, 3780)


def test_pin_access_model_needs_a_metal2_way_out():
    """The model of OpenROAD's pin access (nalto.layout.access): an open pin
    passes; the same pin boxed in by in-cell Metal2 on all four sides (so no
    via can send a Metal2 stub out, DRT-0073 in a block) is refused; one
    side opened again passes."""
    assert _access_case([]) == {}
    above, below = (300, 2000, 2100, 2200), (300, 1000, 2100, 1200)
    left, right = (300, 1200, 500, 2000), (1900, 1200, 2100, 2000)
    assert "A" in _access_case([above, below, left, right])
    assert _access_case([above, left, right]) == {}


def test_pin_access_model_needs_a_vertical_escape():
    """A pin between two horizontal Metal2 bars of the cell, each far enough
    for a via but too near for a Via2 on every Metal3 track phase, is
    refused although it is open sideways: OpenROAD's detailed router left
    shorts there (new-static TH22 in the all-cells block). Either bar alone
    passes, so do bars far enough apart for a Via2 between them at every
    track phase, and the pin's own Metal2 (part of its LEF pin) is no
    obstacle."""
    above, below = (300, 2000, 2100, 2200), (300, 1000, 2100, 1200)
    assert "A" in _access_case([above, below])
    assert _access_case([above]) == {}
    assert _access_case([below]) == {}
    assert _access_case([(300, 2200, 2100, 2400), (300, 800, 2100, 1000)]) == {}
    assert _access_case([above, below], net="A") == {}


def test_pin_access_model_keeps_off_another_pins_strip():
    """Pin A's only way out (down is walled by Metal2) passes over pin B's
    landing strip, where B's via lands: refused (two stacked inputs left a
    short between their nets in the all-cells block). B itself escapes up."""
    from nalto.layout.access import pin_access_problems
    from nalto.layout.route import Store
    s = Store()
    s.add("Metal1", (0, -150, 2400, 150), "VSS")
    s.add("Metal1", (0, 3630, 2400, 3930), "VDD")
    a, b = (900, 1100, 1405, 1310), (900, 1600, 1405, 1810)
    s.add("Metal1", a, "A")
    s.add("Metal1", b, "B")
    s.add("Metal2", (300, 600, 2100, 800), "n1")
    probs = pin_access_problems(s, {"A": a, "B": b}, lambda n, box: [box], 2400, 3780)
    assert "A" in probs and "B" not in probs
    assert pin_access_problems(s, {"A": a}, lambda n, box: [box], 2400, 3780) == {}


def test_library_metal2_clears_the_power_grid_via_stacks():
    """In a block, OpenROAD's pdngen drops a via stack on the rails under
    each TopMetal1 stripe: Via1 cuts on the rail line and a 0.29 um tall
    Metal2 pad centred on it. Every library cell's Metal2 keeps M2.b from
    that pad and its Via1 keeps V1.b from the cuts (read from the LEF), so
    a cell may sit under a stripe. Found by kit DRC of the all-cells block."""
    from nalto.flow.build import LIBRARY_CELLS
    from nalto.flow.pinaccess import parse_lef
    from nalto.layout.cell import PDN_M2_HALF
    h = 3780
    macros = parse_lef()
    bad = []
    for c in LIBRARY_CELLS:
        m = macros[c]
        rects = m["obs"] + [x for p in m["pins"].values() for x in p]
        for lay, x1, y1, x2, y2 in rects:
            lo, hi = round(y1 * 1000), round(y2 * 1000)
            gap = {"Metal2": PDN_M2_HALF + r("M2.b"), "Via1": r("V1.a") // 2 + r("V1.b")}.get(lay)
            if gap and (lo < gap or hi > h - gap):
                bad.append(f"{c}: {lay} y {y1}..{y2}")
    assert not bad, bad


def test_two_builds_give_the_same_gds_bytes(tmp_path):
    """Same schematic and placement hint, same GDS bytes (fixed timestamp):
    a result recorded on a cell's layout (nalto.unmet) survives a rebuild.
    A cell of the channel router (tests/test_metal1.py: the Metal1 engine)."""
    from nalto.layout.cell import write_gds
    from nalto.layout.place import load_hints
    from nalto.schematic.styles import build_subckt
    cell = "nalto_th22d_st_1"
    outs = [write_gds(build_subckt(cell), out=tmp_path / f"{k}.gds", hint=load_hints()[cell])[0]
            for k in range(2)]
    assert outs[0].read_bytes() == outs[1].read_bytes()
