"""Kit-driver study: the slowest side state, its file and the table it is held against"""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import kit_driver, libread  # noqa: E402

LIB = ROOT / "tests" / "cases" / "liberty" / "kocgen_typ_1p20V_25C.lib"
DATASHEET = ROOT / "tools" / "datasheet" / "datasheet.py"


def near(value, rel=1e-9):
    """pytest.approx without its absolute floor of 1e-12, which would pass any two values in ns."""
    return pytest.approx(value, rel=rel, abs=0)


def row(**changes):
    base = {"cell": "C2R_1", "corner": "typ_1p20V_25C", "pin": "R", "pin_edge": "fall", "output": "Y",
            "output_edge": "rise", "when": "A & B", "slew": 0.6408e-9, "load": 0.0234e-12, "table": 0.3103e-9,
            "driven": 0.3412e-9, "ramp": 0.9e-9, "step_slew": 0.65e-9}
    return dict(base, **changes)


@pytest.fixture(scope="module")
def datasheet():
    spec = importlib.util.spec_from_file_location("datasheet", DATASHEET)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def lib():
    return libread.read(LIB)


# Slowest side state

@pytest.mark.parametrize("first, second", [(0.30e-9, 0.32e-9), (0.32e-9, 0.30e-9)])
def test_the_slower_of_two_rows_of_one_point_is_kept(first, second):
    kept = kit_driver.slowest([row(driven=first, step_slew=first), row(driven=second, step_slew=second)])
    assert len(kept) == 1
    assert (kept[0]["driven"], kept[0]["step_slew"]) == (0.32e-9, 0.32e-9)


def test_rows_of_different_points_stay_apart():
    rows = [row(), row(slew=1.263e-9), row(load=0.039e-12), row(pin_edge="rise", output_edge="fall", when="")]
    assert kit_driver.slowest(rows) == rows


# File

def test_the_file_reads_back_with_its_difference(tmp_path, datasheet):
    out = tmp_path / "kit_driver.csv"
    kit_driver.write([row(driven=0.341234567e-9),
                      row(pin_edge="rise", output_edge="fall", when="", table=0.5085e-9, driven=0.4975e-9)], out)
    assert out.read_text().splitlines()[0] == kit_driver.HEADER
    got = {r["output_edge"]: r for r in datasheet.read_kit_driver(out)}

    # 100 * (0.34123 - 0.31030) / 0.31030 = 9.968%, from the written digits
    rise = got["rise"]
    assert [rise[c] for c in ("slew_ns", "load_pf", "table_ns", "driven_ns", "difference_pct")] == [
        "0.6408", "0.0234", "0.31030", "0.34123", "9.97"]
    assert [rise[c] for c in ("driver", "when", "ramp_ns", "step_slew_ns")] == ["sg13g2_inv_1", "A & B", "0.9",
                                                                                 "0.65000"]

    # 100 * (0.4975 - 0.5085) / 0.5085 = -2.163%
    assert (got["fall"]["difference_pct"], got["fall"]["when"]) == ("-2.16", "")


# Table point

@pytest.mark.parametrize("cell, related, when, edge, i, j, value", [
    ("C2R_1", "R", "A & B", "rise", 4, 1, 0.3103),
    ("C2R_1", "R", "", "fall", 5, 2, 0.5085),
    ("C2_1", "A", "B", "rise", 4, 1, 0.2897),
    ("C2_1", "A", "!B", "fall", 4, 1, 0.2862),
])
def test_the_table_point_of_an_arc(lib, cell, related, when, edge, i, j, value):
    assert kit_driver.table_point(lib, cell, "Y", related, when, edge, i, j) == near(value * 1e-9)


@pytest.mark.parametrize("cell, related, when", [("C2R_1", "R", "B"), ("C2_1", "R", ""), ("C2_1", "A", "")])
def test_a_missing_arc_fails(lib, cell, related, when):
    with pytest.raises(kit_driver.StudyError, match=f"no cell_rise of {related} -> Y when '{when}'"):
        kit_driver.table_point(lib, cell, "Y", related, when, "rise", 4, 1)


def test_an_arc_without_the_edge_fails(lib):
    # R's arc with no condition holds Y's fall only
    with pytest.raises(libread.LibertyError, match="no cell_rise"):
        kit_driver.table_point(lib, "C2R_1", "Y", "R", "", "rise", 4, 1)
