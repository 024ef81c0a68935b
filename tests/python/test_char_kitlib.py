"""Thresholds and index grid of the kit's Liberty"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import kitlib, specify  # noqa: E402

CORNER = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def kit_text():
    path = kitlib.path(CORNER)
    assert path.exists(), f"{path} is missing"
    return path.read_text()


def test_the_kit_grid_and_thresholds():
    kit = kitlib.read(CORNER)
    assert kit["delay"]["index_1"][specify.SLEW_INDEX] == 0.0966
    assert kit["delay"]["index_2"][specify.LOAD_INDEX] == 0.0234
    assert len(kit["constraint"]["index_1"]) == 4
    # The decks measure slews from 20% to 80% and delays at 50%
    t = kit["thresholds"]
    assert (t["slew_lower_threshold_pct_rise"], t["slew_upper_threshold_pct_rise"]) == (20.0, 80.0)
    assert (t["slew_lower_threshold_pct_fall"], t["slew_upper_threshold_pct_fall"]) == (20.0, 80.0)
    assert t["input_threshold_pct_rise"] == t["output_threshold_pct_fall"] == 50.0


def kit_copy(tmp_path, monkeypatch, text):
    (tmp_path / f"sg13g2_stdcell_{CORNER}.lib").write_text(text)
    monkeypatch.setattr(kitlib, "LIB", tmp_path)


def test_a_missing_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kitlib, "LIB", tmp_path)
    with pytest.raises(kitlib.KitError, match="no kit Liberty for typ_1p20V_25C"):
        kitlib.read(CORNER)


def test_a_missing_threshold_fails(tmp_path, monkeypatch, kit_text):
    kit_copy(tmp_path, monkeypatch, kit_text.replace("slew_upper_threshold_pct_fall", "slew_upper_fall"))
    with pytest.raises(kitlib.KitError, match="no slew_upper_threshold_pct_fall"):
        kitlib.read(CORNER)


def test_a_missing_template_fails(tmp_path, monkeypatch, kit_text):
    kit_copy(tmp_path, monkeypatch, kit_text.replace(f"({kitlib.CONSTRAINT})", "(CONSTRAINT_other)"))
    with pytest.raises(kitlib.KitError, match="no template CONSTRAINT_4x4"):
        kitlib.read(CORNER)


def test_a_grid_that_is_not_seven_by_seven_fails(tmp_path, monkeypatch, kit_text):
    start = kit_text.index(f"lu_table_template ({kitlib.TEMPLATE})")
    body = kit_text[start:kit_text.index("}", start)]
    short = body.replace(", 0.3\"", "\"")
    assert short != body
    kit_copy(tmp_path, monkeypatch, kit_text.replace(body, short))
    with pytest.raises(kitlib.KitError, match="is not 7 x 7"):
        kitlib.read(CORNER)
