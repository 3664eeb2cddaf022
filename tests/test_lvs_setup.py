"""The LVS set-up the project runs: the W/L tolerance read from the kit's
deck (and what happens when the deck cannot be read), a cell compared alone
(pins by name), and the binding check of a sheet that cannot be decided. The damage harness (tests/test_damage.py) holds the cases
just inside and just past the tolerance on every cell it applies to."""
import os
import shutil

import pytest

from nalto.paths import BUILD, CDL_DIR, NaltoError, kit_path
from nalto.verify import lvs as lvs_mod
from patches.label_swap import swap_labels

WORK = BUILD / "test_lvs_setup" / str(os.getpid())
CELL = "nalto_th22_st_1"
DECK_DIR = ("libs.tech", "klayout", "tech", "lvs")


def _deck_copy(tmp_path):
    dst = tmp_path / "lvs"
    shutil.copytree(kit_path(*DECK_DIR), dst)
    return dst / "sg13g2.lvs"


def test_the_kit_deck_sets_no_mos_tolerance():
    info = lvs_mod.deck_tolerances()
    assert {"sg13_lv_nmos", "sg13_lv_pmos"} <= set(info["mos_classes"])
    # the deck's own tolerances: inductor w, s, d 5 %, diode A, P 1 %
    got = {(s["class"], s["param"], s["relative"]) for s in info["statements"]}
    assert got == {("DeviceCustomInd", "w", 0.05), ("DeviceCustomInd", "s", 0.05),
                   ("DeviceCustomInd", "d", 0.05), ("EnDiode", "a", 0.01), ("EnDiode", "p", 0.01)}
    tol = lvs_mod.mos_tolerance()
    for p in ("w", "l"):
        assert tol[p]["relative"] == lvs_mod.KLAYOUT_DEFAULT_RELATIVE == 1e-6
        assert tol[p]["absolute"] == 0 and "sets none" in tol[p]["source"]


def test_a_mos_tolerance_in_the_deck_is_read(tmp_path):
    """A copy of the deck with a 1 % W tolerance for both library MOS classes."""
    deck = _deck_copy(tmp_path)
    inc = deck.parent / "rule_decks" / "mos_extraction.lvs"
    inc.write_text(inc.read_text() + '\ntolerance("sg13_lv_nmos", "W", 0.0, 0.01)\n'
                   'tolerance("sg13_lv_pmos", "W", 0.0, 0.01)\n')
    tol = lvs_mod.mos_tolerance(deck)
    assert tol["w"] == {"absolute": 0.0, "relative": 0.01, "source": "the deck"}
    assert tol["l"]["relative"] == 1e-6


@pytest.mark.parametrize("line, match", [
    ('tolerance("sg13_lv_nmos", "W", 0.0, 0.01)\n', "disagree"),          # nmos only
    ('tolerance("sg13_lv_nmos", "W", :absolute => 1.nm)\n', "not understood"),
    ("eq = RBA::EqualDeviceParameters::new(3, 0.0, 0.01)\n", "not understood"),
])
def test_a_deck_it_cannot_read_is_an_error(tmp_path, line, match):
    deck = _deck_copy(tmp_path)
    inc = deck.parent / "rule_decks" / "mos_extraction.lvs"
    inc.write_text(inc.read_text() + "\n" + line)
    with pytest.raises(NaltoError, match=match):
        lvs_mod.mos_tolerance(deck)


def test_a_missing_deck_or_include_is_an_error(tmp_path):
    with pytest.raises(NaltoError, match="not found"):
        lvs_mod.deck_tolerances(tmp_path / "none.lvs")
    deck = _deck_copy(tmp_path)
    (deck.parent / "rule_decks" / "mos_extraction.lvs").unlink()
    with pytest.raises(NaltoError, match="included file not found"):
        lvs_mod.deck_tolerances(deck)


@pytest.mark.slow       # two kit LVS runs
def test_a_cell_alone_is_matched_pin_by_name(build):
    """A cell compared alone: a copy with its labels A and B exchanged fails
    the kit's compare (pins are matched by name), so a .SUBCKT line in
    another order cannot be seen this way; the damage harness binds the
    cell on a sheet instead (nalto.verify.sheet)."""
    gds = build(CELL)["gds"]
    ok = lvs_mod.run_lvs(gds, CDL_DIR / f"{CELL}.cdl", CELL, WORK / "clean")
    assert ok.passed and ok.name_mismatches == (), ok.summary()
    bad_gds = swap_labels(gds, CELL, "A", "B", WORK / "swapped" / f"{CELL}.gds")
    bad = lvs_mod.run_lvs(bad_gds, CDL_DIR / f"{CELL}.cdl", CELL, WORK / "swapped")
    assert not bad.passed and "Comparison mode: FAIL" in bad.verdict, bad.verdict


@pytest.mark.slow       # one kit LVS run
def test_a_binding_that_cannot_be_decided_is_an_error(build, tmp_path):
    """On a sheet KLayout may skip the top circuit when subcircuits fail in
    their connections (here a gate contact removed, and an inner node cut):
    on a bound sheet the binding of the other layouts is then undecided, an
    error."""
    from nalto.verify.damage import make_damage
    from nalto.verify.sheet import lvs_sheet
    targets = []
    for cell in (CELL, "nalto_th12_st_1"):
        targets.append((cell, "clean", build(cell)["gds"]))
        targets += [(cell, d, make_damage(cell, d, out_dir=tmp_path / cell).gds)
                    for d in ("contact_removed", "inner_node_cut")]
    got = lvs_sheet(targets, WORK / "unbound")
    assert [v.passed for v in got.values()] == [True, False, False] * 2
    with pytest.raises(NaltoError, match="binding is undecided"):
        lvs_sheet(targets, WORK / "bound", bound=True)


def test_a_missing_or_garbled_lvs_database_is_an_error(tmp_path):
    """The net-name check and the sheet verdicts read the run's .lvsdb: none,
    two, or one that does not parse is an error, never a pass."""
    with pytest.raises(NaltoError, match="found 0"):
        lvs_mod.lvsdb_of(tmp_path)
    (tmp_path / "a.lvsdb").write_text("#%lvsdb-klayout\nJ(\n  garbled\n")
    with pytest.raises(NaltoError, match="cannot read"):
        lvs_mod.read_xref(lvs_mod.lvsdb_of(tmp_path))
    (tmp_path / "b.lvsdb").write_text("")
    with pytest.raises(NaltoError, match="found 2"):
        lvs_mod.lvsdb_of(tmp_path)
