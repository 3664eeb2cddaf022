"""The kit-conventions report and conventions.json are current, and a missing
kit gives a clear NaltoError."""
import json

import pytest

from nalto.layout import kit_conventions as kc
from nalto.paths import NaltoError

def test_committed_files_are_current(capsys):
    assert kc.main(["--check"]) == 0, capsys.readouterr().out


def test_stale_file_is_reported(tmp_path, monkeypatch, capsys):
    stale = tmp_path / "conventions.json"
    data = json.loads(kc.JSON_PATH.read_text())
    data["row_height"] = 9.99
    stale.write_text(json.dumps(data, indent=2) + "\n")
    monkeypatch.setattr(kc, "JSON_PATH", stale)
    assert kc.main(["--check"]) == 1
    assert "row_height" in capsys.readouterr().out


def test_conventions_json_has_the_keys_layout_reads():
    conv = json.loads(kc.JSON_PATH.read_text())
    for key in ("row_height", "site_width", "rail_width", "rail_layer", "vss_rail_y",
                "vdd_rail_y", "nwell_y_low", "nwell_overhang_top", "nwell_overhang_side",
                "tie_activ_y", "psd_tie", "nsd", "m1_pitch", "m1_offset", "m1_direction",
                "m2_pitch", "m2_offset", "m2_direction", "pin_grid"):
        assert key in conv, key
    assert conv["row_height"] == pytest.approx(3.78)
    assert conv["site_width"] == pytest.approx(0.48)


def test_missing_pdk_root_is_a_clear_error(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NaltoError, match="PDK_ROOT is not set"):
        kc.kit_files()
    assert kc.main(["--check"]) == 2
    err = capsys.readouterr().err
    assert "PDK_ROOT is not set" in err
    assert "Traceback" not in err
