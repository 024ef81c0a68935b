"""Kit-driver study: the slowest side state, its file and the table it is held against"""
import csv
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import kit_driver, kitlib, libread  # noqa: E402

LIB = ROOT / "tests" / "cases" / "liberty" / "kocgen_typ_1p20V_25C.lib"
DATASHEET = ROOT / "tools" / "datasheet" / "datasheet.py"


def near(value, rel=1e-9):
    """pytest.approx without its absolute floor of 1e-12, which would pass any two values in ns."""
    return pytest.approx(value, rel=rel, abs=0)


def row(**changes):
    base = {"cell": "C2R_1", "corner": "typ_1p20V_25C", "pin": "R", "pin_edge": "fall", "output": "Y",
            "output_edge": "rise", "when": "A & B", "slew": 0.6408e-9, "load": 0.0234e-12, "table": 0.3103e-9,
            "driven": 0.3412e-9, "driver": "sg13g2_inv_1", "net": 154.6e-15, "step_slew": 0.6411e-9}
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
    assert [rise[c] for c in ("driver", "when", "net_ff", "step_slew_ns")] == ["sg13g2_inv_1", "A & B", "154.6",
                                                                               "0.64110"]

    # 100 * (0.4975 - 0.5085) / 0.5085 = -2.163%
    assert (got["fall"]["difference_pct"], got["fall"]["when"]) == ("-2.16", "")


# The specification's 5% or 2 ps

@pytest.mark.parametrize("table, driven, past", [
    # 5% of 300 ps is 15 ps, more than 2 ps
    (300e-12, 314.9e-12, False), (300e-12, 315.1e-12, True), (300e-12, 285.1e-12, False), (300e-12, 284.9e-12, True),
    # 5% of 20 ps is 1 ps, so 2 ps holds
    (20e-12, 21.9e-12, False), (20e-12, 22.1e-12, True), (20e-12, 17.9e-12, True),
])
def test_a_point_outside_5_percent_or_2_ps(table, driven, past):
    assert kit_driver.outside(table, driven) is past


# Arc states

def test_every_step_of_the_pin_that_moves_an_output_is_a_state():
    cell = kit_driver.CELLS["C2R_1"]
    found = kit_driver.states(cell, "R")
    assert [(start, [(s.pin, s.value) for s in steps][-1], len(steps)) for start, steps in found] == [
        ({"A": 1, "B": 1, "R": 1}, ("R", 0), 1), ({"A": 1, "B": 1, "R": 1}, ("R", 1), 2),
        ({"A": 1, "B": 1, "R": 1}, ("R", 0), 3), ({"A": 1, "B": 1, "R": 1}, ("R", 1), 5),
        ({"A": 1, "B": 1, "R": 1}, ("R", 0), 7), ({"A": 1, "B": 1, "R": 1}, ("R", 1), 9)]


def test_the_steps_wait_for_the_pin_and_the_load():
    # C2_1 at 1 fF settles in 1 ns + 12 ps: B's step takes 10 ps more, A's its 50 ps input and six slews
    cell = kit_driver.CELLS["C2_1"]
    _, steps = kit_driver.states(cell, "A")[0]
    starts, end = kit_driver.times(cell, "A", steps, 100e-12, 1e-15)
    assert starts == [near(0.5e-9), near(1.522e-9)]
    assert end == near(1.522e-9 + 0.65e-9 + 1.012e-9)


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


# The committed study against the Liberty and the pending list

def committed_rows():
    path = ROOT / "char" / "kit_driver.csv"
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    return list(csv.DictReader(lines))


def outside_by_pin(rows):
    """(cell, pin) -> (points outside 5% or 2 ps, points) of the study's rows."""
    found = {}
    for r in rows:
        past = kit_driver.outside(float(r["table_ns"]) * 1e-9, float(r["driven_ns"]) * 1e-9)
        count, total = found.get((r["cell"], r["pin"]), (0, 0))
        found[(r["cell"], r["pin"])] = (count + past, total + 1)
    return {key: value for key, value in found.items() if value[0]}


def pending_rows(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("todo:kit_driver:"):
            key, reason = line.split(None, 1)
            rows[tuple(key.split(":")[2:4])] = reason
    return rows


def stale(rows):
    """Rows whose table delay is not the committed Liberty's, to the study's five decimals of a ns."""
    corners = {r["corner"] for r in rows}
    libs = {c: libread.read(ROOT / "views" / "lib" / f"kocgen_{c}.lib") for c in corners}
    grids = {c: kitlib.read(c)["delay"] for c in corners}
    found = []
    for r in rows:
        grid = grids[r["corner"]]
        i, j = grid["index_1"].index(float(r["slew_ns"])), grid["index_2"].index(float(r["load_pf"]))
        table = kit_driver.table_point(libs[r["corner"]], r["cell"], r["output"], r["pin"], r["when"],
                                       r["output_edge"], i, j)
        if f"{round(table * 1e9, 5):.5f}" != r["table_ns"]:
            found.append(f"{r['cell']} {r['pin']} -> {r['output']} {r['corner']} {r['slew_ns']} ns {r['load_pf']} pF: "
                         f"study {r['table_ns']} ns, Liberty {table * 1e9:.5f} ns")
    return found


def test_the_study_holds_the_committed_tables():
    rows = committed_rows()
    found = stale(rows)
    print(f"{len(rows)} points of char/kit_driver.csv against views/lib; {len(found)} differ")
    assert not found, found[:5]


@pytest.mark.parametrize("change", [1e-5, -1e-5])
def test_a_table_delay_off_by_its_last_digit_is_stale(change):
    row = dict(committed_rows()[0])
    row["table_ns"] = f"{float(row['table_ns']) + change:.5f}"
    assert len(stale([row])) == 1


def test_every_pin_with_a_point_outside_is_pending():
    found = outside_by_pin(committed_rows())
    pending = pending_rows((ROOT / "signoff" / "pending").read_text())
    for (cell, pin), (count, total) in sorted(found.items()):
        print(f"{cell} {pin}: {count} of {total} points outside 5% or 2 ps")
    assert set(pending) == set(found)
    for key, (count, total) in found.items():
        assert f"{count} of {total} points" in pending[key]


@pytest.mark.parametrize("first, second", [(0.30e-9, 0.33e-9), (0.33e-9, 0.30e-9)])
def test_points_outside_are_counted_by_pin(first, second):
    base = {"cell": "C2R_1", "pin": "R", "table_ns": "0.30000"}
    rows = [dict(base, driven_ns=f"{first * 1e9:.5f}"), dict(base, driven_ns=f"{second * 1e9:.5f}"),
            dict(base, pin="A", driven_ns="0.30100")]
    assert outside_by_pin(rows) == {("C2R_1", "R"): (1, 2)}


def test_a_pending_row_reads_by_cell_and_pin():
    text = "# a comment\ntodo:kit_driver:C2R_1:R   3 of 98 points outside, largest +6.1%\nkocgen:faults:x   y z w\n"
    assert pending_rows(text) == {("C2R_1", "R"): "3 of 98 points outside, largest +6.1%"}
