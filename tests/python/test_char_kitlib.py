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


# Every value as kitlib read it by regular expressions, before it used char/libread.py
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
CONSTRAINT_SLEWS = [0.0186, 0.51636, 1.263, 2.5074]
EXPECTED = {
    "thresholds": {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
                   "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
                   "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
                   "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
                   "slew_derate_from_library": 1.0},
    "delay": {"index_1": SLEWS, "index_2": [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]},
    "constraint": {"index_1": CONSTRAINT_SLEWS, "index_2": CONSTRAINT_SLEWS},
}


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_the_kit_liberty_reads_as_before(corner):
    kit = kitlib.read(corner)
    assert kit == EXPECTED
    assert list(kit) == list(EXPECTED) and list(kit["thresholds"]) == kitlib.THRESHOLDS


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


def test_a_kit_of_the_templates_alone_reads(tmp_path, monkeypatch):
    lines = ["library (nokit) {"] + [f"  {name} : {value};" for name, value in EXPECTED["thresholds"].items()]
    for template, key in ((kitlib.TEMPLATE, "delay"), (kitlib.CONSTRAINT, "constraint")):
        lines += [f"  lu_table_template ({template}) {{", "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;"]
        lines += [f'    {n} ("{", ".join(map(str, values))}");' for n, values in EXPECTED[key].items()] + ["  }"]
    kit_copy(tmp_path, monkeypatch, "\n".join(lines + ["}"]) + "\n")
    assert kitlib.read(CORNER) == EXPECTED


def test_a_kit_liberty_cut_short_fails_with_its_line(tmp_path, monkeypatch, kit_text):
    kit_copy(tmp_path, monkeypatch, kit_text[:len(kit_text) // 2])
    with pytest.raises(kitlib.KitError, match=r"\.lib:\d+: .*is never closed"):
        kitlib.read(CORNER)


def test_a_threshold_that_is_no_number_fails(tmp_path, monkeypatch, kit_text):
    garbled = kit_text.replace("slew_derate_from_library : 1", "slew_derate_from_library : one", 1)
    kit_copy(tmp_path, monkeypatch, garbled)
    with pytest.raises(kitlib.KitError, match=r"\.lib:\d+: slew_derate_from_library is no number"):
        kitlib.read(CORNER)
