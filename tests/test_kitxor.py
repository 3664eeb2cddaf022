"""No kit cell equal: the XOR check of every library cell against the kit
cells of its width, and the negative controls that prove it can fail."""
import os
import re

import pytest

from nalto.paths import BUILD, NaltoError, stdcell
from nalto.verify import kitxor
from patches.kit_copy import KIT_CELL, NAME, plant_kit_copy

WORK = BUILD / "test_kitxor" / str(os.getpid())


def _copy(tmp_name, **kw):
    return plant_kit_copy(WORK / tmp_name, **kw)


@pytest.mark.slow       # builds the library (shared with the other tests in a session)
def test_library_cells_differ_from_every_kit_cell(build):
    from nalto.flow.build import LIBRARY_CELLS
    results = [kitxor.compare_gds(build(c)["gds"], c) for c in LIBRARY_CELLS]
    kitxor.record_results(results)
    assert not [r.cell for r in results if r.equal]
    # not vacuous: most library cells share a width with some kit cell
    compared = [r for r in results if r.kit_same_width]
    assert len(compared) >= len(results) // 2
    assert all(r.min_xor_um2 > 0 for r in compared)


@pytest.mark.parametrize("mirror", [False, True])
def test_planted_kit_copy_is_equal(mirror):
    gds = _copy(f"mirror{mirror}", mirror=mirror)
    r = kitxor.compare_gds(gds)
    assert r.cell == NAME
    assert KIT_CELL in r.equal
    assert r.min_xor_um2 == 0
    assert r.verdict.startswith("EQUAL")


def test_one_shape_removed_is_distinct():
    """The check is not a width comparison: one Metal1 shape less is enough."""
    import klayout.db as db
    gds = _copy("damaged")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cells()[0]
    m1 = top.shapes(ly.find_layer(8, 0))
    shape = min(m1.each(), key=lambda s: s.bbox().area())
    m1.erase(shape)
    ly.write(str(gds))
    r = kitxor.compare_gds(gds)
    assert not r.equal and r.min_xor_um2 > 0
    assert r.nearest == KIT_CELL


def test_cli_fails_on_planted_copy(capsys):
    gds = _copy("cli")
    assert kitxor.main(["--gds", str(gds)]) == 1
    assert "EQUAL to sg13g2_or2_1" in capsys.readouterr().out


def test_kit_widths_match_lef():
    lef = stdcell("lef", "sg13g2_stdcell.lef").read_text()
    sizes = dict(re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY", lef, re.DOTALL))
    widths = kitxor.kit_widths()
    for name in ("sg13g2_or2_1", "sg13g2_or3_1", "sg13g2_and3_1", "sg13g2_and4_1",
                 "sg13g2_nand2_1", "sg13g2_nor2_1"):
        assert widths[name] == pytest.approx(float(sizes[name]))


def test_bad_input_is_a_clear_error(tmp_path, monkeypatch):
    import klayout.db as db
    with pytest.raises(NaltoError, match="not found"):
        kitxor.compare_gds(tmp_path / "missing.gds")
    with pytest.raises(NaltoError, match="unknown variant"):
        kitxor.compare_cell("nalto_th12_st_1_nonexistent")
    monkeypatch.setattr(kitxor, "GDS_DIR", tmp_path)
    with pytest.raises(NaltoError, match="not built"):
        kitxor.compare_cell("nalto_th12_st_1")
    ly = db.Layout()
    top = ly.create_cell("nalto_th12_st_1")
    top.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 480, 160))
    ly.write(str(tmp_path / "noboundary.gds"))
    with pytest.raises(NaltoError, match="placement boundary"):
        kitxor.compare_gds(tmp_path / "noboundary.gds")
