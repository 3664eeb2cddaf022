"""Gates as data, name parsing, derived equations, and the reference model."""
import re
from pathlib import Path

import pytest

from nalto.logic.equations import (eval_sop, eval_tree, factor, hold0_sop, hold1_sop,
                                   reset_sop, set_sop, sop_str, tree_str)
from nalto.logic.gates import (BASE_GATES, RELEASE_GATES, library_cells, parse_cell,
                               parse_gate)
from nalto.logic.model import GateModel
from nalto.paths import NaltoError

CASES = Path(__file__).parent / "cases"


def reference_table():
    """(gate, set-function terms) from the reference table in tests/cases/ncl_gate_table.txt
    (transcribed from the NCL gate-styles chapter, Table 2, and the DITL thesis,
    Table 2.1)."""
    rows = []
    for line in (CASES / "ncl_gate_table.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            gate, *func, _count = line.split()
            terms = "".join(func).split("+")
            rows.append((gate.lower(), frozenset(frozenset(t) for t in terms)))
    return rows


# ------------------------------------------------------------------ parsing
def test_release_gates_parse_with_pins():
    for g in RELEASE_GATES:
        gate = parse_gate(g)
        assert gate.name == g
        assert gate.pins[-3:] == ["Z", "VDD", "VSS"]
    assert parse_gate("th23w2").weights == (2, 1, 1)
    assert parse_gate("th23w2").pins == ["A", "B", "C", "Z", "VDD", "VSS"]
    assert parse_gate("th22n").pins == ["A", "B", "RST", "Z", "VDD", "VSS"]
    assert parse_gate("th22d").reset == "d" and parse_gate("th12b").inverted
    assert parse_gate("thxor0").inputs == list("ABCD")


def test_all_27_gates_known():
    assert len(BASE_GATES) == 27
    assert {g for g, _ in reference_table()} == set(BASE_GATES)


def test_cell_names():
    c = parse_cell("nalto_th23w2_nst_1")
    assert (c.gate.name, c.style, c.drive, c.name) == ("th23w2", "nst", "1", "nalto_th23w2_nst_1")
    assert parse_cell("nalto_th22_sst_1_weakkeeper").variant == "weakkeeper"
    cells = library_cells()
    assert "nalto_th22_st_1" in cells and len(cells) == 3 * len(RELEASE_GATES)
    assert not any("_dyn_" in c or "weakkeeper" in c for c in cells)


@pytest.mark.parametrize("name, msg", [
    ("nalto_th53_st_1", "threshold 5 is above the sum of weights 3"),
    ("nalto_th34w2w_st_1", "unknown NCL gate"),
    ("nalto_th25_st_1", "5 inputs"),
    ("nalto_th35_st_1", "5 inputs"),
    ("nalto_th23w2222_st_1", "4 weights for 3 inputs"),
    ("nalto_th24w5_st_1", "not one of the 27 NCL gates"),
    ("nalto_th23w1_st_1", "weights must be 2 or more"),
    ("nalto_foo_st_1", "unknown NCL gate 'foo'"),
    ("nalto_th23_xyz_1", "unknown style 'xyz'"),
    ("nalto_th23_st_7", "unknown drive '7'"),
    ("nalto_th23_st_1_big", "unknown variant 'big'"),
    ("nalto_th23_st_1_weakkeeper", "only sst cells"),
    ("th23_st_1", "expected nalto_<gate>_<style>_<drive>"),
])
def test_bad_names_refused(name, msg):
    with pytest.raises(NaltoError, match=re.escape(msg)):
        parse_cell(name)


# ---------------------------------------------------------------- equations
def test_th23_equations():
    g = parse_gate("th23")
    assert sop_str(set_sop(g)) == "AB + AC + BC"
    assert sop_str(hold1_sop(g)) == "A + B + C"
    assert sop_str(reset_sop(g), neg=True) == "A'B'C'"
    assert sop_str(hold0_sop(g), neg=True) == "A'B' + A'C' + B'C'"
    assert tree_str(factor(hold0_sop(g)), neg=True) == "A'(B' + C') + B'C'"
    assert tree_str(factor(set_sop(g))) == "A(B + C) + BC"


def test_factoring_finds_products():
    assert tree_str(factor(set_sop(parse_gate("th24comp")))) == "(A + B)(C + D)"
    assert tree_str(factor(set_sop(parse_gate("th23w2")))) == "A + BC"


@pytest.mark.parametrize("gate, terms", reference_table())
def test_set_function_matches_reference_table(gate, terms):
    g = parse_gate(gate)
    assert set_sop(g) == terms                 # the derived minimal SOP, term by term
    for v in g.vectors():                      # and the weights/definition agree
        assert g.set_true(v) == eval_sop(terms, v)


@pytest.mark.parametrize("gate", BASE_GATES)
def test_derived_functions_consistent(gate):
    g = parse_gate(gate)
    s, h0, h1, r = set_sop(g), hold0_sop(g), hold1_sop(g), reset_sop(g)
    for v in g.vectors():
        assert eval_sop(h0, v, neg=True) == (not eval_sop(s, v))       # hold0 = set'
        assert eval_sop(r, v, neg=True) == (not eval_sop(h1, v))       # reset = hold1'
        assert eval_sop(h1, v) == bool(v)
        assert eval_tree(factor(s), v) == eval_sop(s, v)
        assert eval_tree(factor(h0), v, neg=True) == eval_sop(h0, v, neg=True)


def set_hold_disagreements(table, parse=parse_gate) -> list:
    """Every gate of `table` ([(gate, set terms)]): the set, hold0, hold1
    and reset equations derived from the gate's threshold and weights, held
    against the table's set function and against each other on every input
    vector. Returns the disagreements as text (empty: all agree)."""
    out = []
    for gate, terms in table:
        g = parse(gate)
        s, h0, h1, r = set_sop(g), hold0_sop(g), hold1_sop(g), reset_sop(g)
        if s != terms:
            out.append(f"{gate}: derived set {sop_str(s)} != table")
        for v in g.vectors():
            if g.set_true(v) != eval_sop(terms, v):
                out.append(f"{gate} {sorted(v)}: threshold and table disagree")
            if eval_sop(h0, v, neg=True) == eval_sop(s, v):
                out.append(f"{gate} {sorted(v)}: hold0 != set'")
            if eval_sop(h1, v) != bool(v) or eval_sop(r, v, neg=True) == eval_sop(h1, v):
                out.append(f"{gate} {sorted(v)}: hold1 or reset wrong")
    return out


def test_set_hold_equations_of_every_gate():
    """All 27 gates: the equations derived from the thresholds agree with the
    reference table (recorded for the unmet list)."""
    from nalto.results import record
    table = reference_table()
    assert len(table) == 27
    bad = set_hold_disagreements(table)
    record("logic", "set_hold_equations", not bad, "; ".join(bad[:5]))
    assert not bad, bad[:10]


def test_set_hold_check_catches_a_changed_table_row():
    """A copy of the reference table with TH23's set function changed (a
    deliberate test bug in the copy: AB + AC instead of AB + AC + BC) fails."""
    table = [(g, t) for g, t in reference_table()]
    k = next(i for i, (g, _) in enumerate(table) if g == "th23")
    table[k] = ("th23", frozenset({frozenset("AB"), frozenset("AC")}))
    assert set_hold_disagreements(table)


# -------------------------------------------------------------------- model
def seq(model, *vectors):
    return [dict(zip(model.inputs, map(int, v))) for v in vectors]


def test_model_hysteresis_th23():
    m = GateModel("th23")
    assert m.run(seq(m, "100", "110", "010", "011", "001", "000", "001", "101")) == \
        [0, 1, 1, 1, 1, 0, 0, 1]
    assert m.set_true(dict(A=1, B=0, C=1)) and not m.set_true(dict(A=1, B=0, C=0))


def test_model_weights():
    m = GateModel("th23w2")
    assert m.next_z(dict(A=1, B=0, C=0), 0) == 1           # A alone reaches 2
    assert m.next_z(dict(A=0, B=1, C=0), 0) == 0
    assert m.next_z(dict(A=0, B=1, C=1), 0) == 1


def test_model_c_element_holds_both_ways():
    m = GateModel("th22")
    for z in (0, 1):
        assert m.next_z(dict(A=1, B=0), z) == z
        assert m.next_z(dict(A=0, B=1), z) == z
    assert m.next_z(dict(A=1, B=1), 0) == 1 and m.next_z(dict(A=0, B=0), 1) == 0


def test_model_reset_variants():
    n, d = GateModel("th22n"), GateModel("th22d")
    assert n.inputs == ["A", "B", "RST"]
    for z in (0, 1):
        for a in (0, 1):
            assert n.next_z(dict(A=a, B=1, RST=1), z) == 0
            assert d.next_z(dict(A=a, B=0, RST=1), z) == 1
    # after RST the gate holds what RST left, like any NCL gate
    assert n.run(seq(n, "111", "100", "010", "110")) == [0, 0, 0, 1]
    assert d.run(seq(d, "001", "100", "000")) == [1, 1, 0]


def test_model_inverted_output():
    m = GateModel("th12b")
    assert m.run(seq(m, "00", "10", "11", "01", "00"), z0=1) == [1, 0, 0, 0, 1]
    mb = GateModel("th22nb")                   # RST still means Z=0 on the pin
    assert mb.next_z(dict(A=0, B=0, RST=1), 1) == 0
    assert mb.run(seq(mb, "000", "110", "100", "000")) == [1, 0, 0, 1]


def test_model_needs_all_inputs():
    with pytest.raises(ValueError):
        GateModel("th23").next_z(dict(A=1, B=1), 0)
