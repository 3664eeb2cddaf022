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
