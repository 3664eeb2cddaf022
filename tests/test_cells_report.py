"""reports/cells.md generator: kit equivalents, failures listed, bad input."""
import json

import pytest

from nalto.flow import cells
from nalto.logic.gates import parse_gate
from nalto.paths import NaltoError


@pytest.mark.parametrize("gate,eq", [
    ("th12", ("sg13g2_or2_1", "sg13g2_nor2_1")),
    ("th13", ("sg13g2_or3_1", "sg13g2_nor3_1")),
    ("th22", ("sg13g2_and2_1", "sg13g2_nand2_1")),
    ("th33", ("sg13g2_and3_1", "sg13g2_nand3_1")),
    ("th44", ("sg13g2_and4_1", "sg13g2_nand4_1")),
    ("th12b", ("sg13g2_nor2_1", "sg13g2_or2_1")),
    ("th22d", ("sg13g2_and2_1", "sg13g2_nand2_1")),
    ("th44w2", (None, None)),          # A:2, threshold 4 of 5: not an AND
    ("th23", (None, None)), ("thxor0", (None, None)),
])
def test_kit_equivalents(gate, eq):
    assert cells.kit_equivalents(parse_gate(gate)) == eq


def _row(cell, **kw):
    r = {"cell": cell, "sites": 6, "transistors": 6, "metal2_nets": [], "drc": 0,
         "drc_rules": {}, "lvs": "PASS", "error": None}
    r.update(kw)
    return r


def test_failures_are_listed(tmp_path):
    rows = [_row("nalto_th12_st_1"),
            _row("nalto_th22_st_1", sites=None, transistors=None, metal2_nets=None, drc=None,
                 lvs=None, error="build: NaltoError: no placement routes"),
            _row("nalto_th13_st_1", sites=7, drc=2, drc_rules={"M1.b": 2}, lvs="FAIL",
                 metal2_nets=["A"])]
    text = cells.render(rows, {}, [])
    assert "**1/3 cells DRC clean and LVS PASS" in text
    assert "no placement routes" in text
    assert "| 2 (M1.b: 2) | FAIL |" in text
    assert "| th12 | A + B | or2_1 9.07 | nor2_1 7.26 | 10.89 (x1.2) |" in text
    assert "| th22 | AB | and2_1 9.07 | nand2_1 7.26 | build failed |" in text
    assert "| th13 | A + B + C | or3_1 12.70 | nor3_1 9.07 | 12.70 (x1.0) * |" in text


def test_missing_or_bad_survey(tmp_path):
    with pytest.raises(NaltoError, match="--run"):
        cells.load_survey(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text(json.dumps({"rows": []}))
    with pytest.raises(NaltoError, match="not a survey"):
        cells.load_survey(tmp_path / "bad.json")


def test_gds_rebuilt_after_survey_is_not_xored(build):
    """The XOR column must describe the surveyed layout, not a newer one."""
    cell = "nalto_th12b_st_1"
    build(cell)
    rows = [_row(cell, sites=4)]
    stale = cells.xor_results(rows, survey_mtime=0.0)
    assert "newer than the survey" in stale[cell]
    fresh = cells.xor_results(rows, survey_mtime=None)[cell]
    assert not fresh.equal and fresh.kit_same_width
    assert "1 cells rebuilt since the survey" in cells.render(rows, stale, [])
