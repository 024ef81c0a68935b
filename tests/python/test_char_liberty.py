"""Liberty tables from characterisation records"""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import liberty, libread, specify  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char"
CORNER = "typ_1p20V_25C"
SLEWS = [18.6e-12, 96.6e-12]
LOADS = [1e-15, 23.4e-15, 39e-15]
PS, FF = 1e-12, 1e-15


def near(value, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any two values in ps, fF or fJ."""
    return pytest.approx(value, rel=rel, abs=0)


def record(load, edge, arcs=(), energy=10e-15, charge=2e-15, hidden=False):
    return {"step": 0, "load": load, "edge": edge, "pin_slew": 0.0, "pin_charge": charge, "supply": energy,
            "energy": energy, "hidden": hidden, "when": {}, "arcs": list(arcs)}


def arc(output, edge, delay, slew=None, when=""):
    return {"output": output, "edge": edge, "when": when, "delay": delay,
            "slew": delay * 2 if slew is None else slew}


def data(records, cell="C2R_1"):
    return {"cell": cell, "slews": SLEWS, "loads": LOADS, "vdd": 1.2, "records": records}


def point(i, j):
    """A delay that differs at every grid point."""
    return (20 + 5 * i + 30 * j) * PS


def reset_records(first, second):
    """Y falls on R in two side states at every point, delays first(i, j) then second(i, j)."""
    return {"R": [[record(load, "rise", [arc("Y", "fall", first(i, j))]) for j, load in enumerate(LOADS)]
                  + [record(load, "rise", [arc("Y", "fall", second(i, j))]) for j, load in enumerate(LOADS)]
                  for i in range(len(SLEWS))]}


# Tables

def later(i, j):
    return point(i, j) + (1 + i + j) * PS


def crossing(i, j):
    """Later than point() on the diagonal, earlier elsewhere."""
    return point(i, j) + (3 if i == j else -3) * PS


@pytest.mark.parametrize("first, second", [(later, point), (point, later), (crossing, point), (point, crossing)])
def test_the_greater_delay_of_two_side_states(first, second):
    entry = liberty.tables(data(reset_records(first, second)))[("R", "Y", "")]
    want = [[max(first(i, j), second(i, j)) for j in range(len(LOADS))] for i in range(len(SLEWS))]
    assert entry["delay"]["fall"] == want
    assert entry["slew"]["fall"] == [[2 * x for x in row] for row in want]
    assert entry["sense"] == {"negative_unate"}
    assert list(entry["delay"]) == ["fall"]


@pytest.mark.parametrize("order", [(3, 5), (5, 3)])
def test_the_greater_slew_and_energy_of_two_side_states(order):
    records = {"R": [[record(load, "rise", [arc("Y", "fall", 20 * PS, slew=s * 10 * PS)], energy=s * FF)
                      for s in order for load in LOADS] for _ in SLEWS]}
    entry = liberty.tables(data(records))[("R", "Y", "")]
    assert entry["slew"]["fall"] == [[50 * PS] * 3] * 2
    assert entry["energy"]["fall"] == [[5 * FF] * 3] * 2


def test_the_energy_of_a_step_goes_to_its_first_arc():
    records = {"R1": [[record(load, "fall", [arc("G1", "fall", 20 * PS), arc("G2", "rise", 30 * PS)],
                              energy=8 * FF) for load in LOADS] for _ in SLEWS]}
    arcs = liberty.tables(data(records, "MUTEX2_1"))
    assert arcs[("R1", "G1", "")]["energy"]["fall"][1][2] == 8 * FF
    assert arcs[("R1", "G2", "")]["energy"]["rise"][0][0] == 0.0
    assert arcs[("R1", "G2", "")]["sense"] == {"negative_unate"}
    assert arcs[("R1", "G1", "")]["sense"] == {"positive_unate"}


@pytest.mark.parametrize("hole", [(0, 0), (1, 2), (0, 1)])
def test_a_table_with_a_hole_fails(hole):
    records = reset_records(point, point)
    i, j = hole
    records["R"][i] = [r for r in records["R"][i] if r["load"] != LOADS[j]]
    with pytest.raises(liberty.LibertyError, match="the delay table has holes"):
        liberty.tables(data(records))


def test_an_edge_measured_at_some_points_only_fails():
    records = reset_records(point, point)
    records["R"][1][0]["arcs"] = [arc("Y", "rise", 20 * PS)]
    records["R"][1][0]["edge"] = "fall"
    with pytest.raises(liberty.LibertyError, match="'R', 'Y', ''\\) rise: the delay table has holes"):
        liberty.tables(data(records))


def test_a_record_at_a_load_off_the_grid_fails():
    records = reset_records(point, point)
    records["R"][0][1]["load"] = 24e-15
    with pytest.raises(ValueError):
        liberty.tables(data(records))


# Pin capacitance and the pin's own energy

def pin_records(at_slew, elsewhere):
    """Records of pin A: `at_slew` at the capacitance slew, `elsewhere` at the other."""
    rows = [list(elsewhere), list(elsewhere)]
    rows[liberty.CAPACITANCE_SLEW] = list(at_slew)
    return {"A": rows}


@pytest.mark.parametrize("charges", [(2.4e-15, 3.6e-15), (3.6e-15, 2.4e-15)])
def test_capacitance_mean_and_range_in_any_order(charges):
    least = min(LOADS)
    at = [record(least, "rise", charge=q) for q in charges] + [record(least, "fall", charge=-1.2e-15)]
    noise = [record(LOADS[2], "rise", charge=60e-15), record(least, "rise", charge=90e-15)]
    cap = liberty.capacitance(data(pin_records(at + noise[:1], noise), "C2_1"), "A")
    assert cap["rise"] == near((2.5e-15, 2e-15, 3e-15))
    assert cap["fall"] == near((1e-15, 1e-15, 1e-15))


@pytest.mark.parametrize("case", ["no fall", "fall at another slew", "fall at a greater load"])
def test_no_record_of_an_edge_fails(case):
    least = min(LOADS)
    at = [record(least, "rise")]
    elsewhere = [record(least, "rise")]
    if case == "fall at another slew":
        elsewhere.append(record(least, "fall"))
    if case == "fall at a greater load":
        at.append(record(LOADS[1], "fall"))
    with pytest.raises(liberty.LibertyError, match="no fall of A to take its capacitance from"):
        liberty.capacitance(data(pin_records(at, elsewhere), "C2_1"), "A")


def test_own_energy_is_the_mean_of_held_steps():
    rows = [[record(LOADS[0], "rise", energy=e * FF, hidden=h) for e, h in ((2, True), (4, True), (50, False))]
            + [record(LOADS[0], "fall", energy=(3 + i) * FF, hidden=True)] for i in range(2)]
    own = liberty.hidden(data({"A": rows}, "C2_1"), "A")
    assert own["rise"] == near([3 * FF, 3 * FF]) and own["fall"] == near([3 * FF, 4 * FF])
    rows[1] = rows[1][:3]
    with pytest.raises(liberty.LibertyError, match="no fall of A with the output held"):
        liberty.hidden(data({"A": rows}, "C2_1"), "A")


# Writing a library

def copy_records(tmp_path, cells):
    folder = tmp_path / "char" / CORNER
    folder.mkdir(parents=True)
    for name, change in cells.items():
        d = json.loads((CASES / CORNER / "C2_1.json").read_text())
        d.update(change)
        (folder / f"{name}.json").write_text(json.dumps(d))
    lef = tmp_path / "lef"
    lef.mkdir()
    for name in cells:
        (lef / f"{name}.lef").write_text((CASES / "lef" / "C2_1.lef").read_text().replace("C2_1", name))
    return tmp_path / "char", lef


def test_missing_records_fail(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no records of C2_1 at typ_1p20V_25C"):
        liberty.write(CORNER, ["C2_1"], tmp_path, CASES / "lef", tmp_path / "out.lib")


def test_garbled_records_fail(tmp_path):
    (tmp_path / CORNER).mkdir()
    (tmp_path / CORNER / "C2_1.json").write_text('{"cell": "C2_1", "slews": [')
    with pytest.raises(liberty.LibertyError, match="no records of C2_1"):
        liberty.write(CORNER, ["C2_1"], tmp_path, CASES / "lef", tmp_path / "out.lib")


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no LEF for C2_1"):
        liberty.write(CORNER, ["C2_1"], CASES, tmp_path, tmp_path / "out.lib")
    (tmp_path / "C2_1.lef").write_text("MACRO C2_1\nEND C2_1\n")
    with pytest.raises(liberty.LibertyError, match="no SIZE"):
        liberty.write(CORNER, ["C2_1"], CASES, tmp_path, tmp_path / "out.lib")


@pytest.mark.parametrize("key, value", [
    ("slews", [18.6e-12, 96.6e-12, 175e-12]), ("loads", [1e-15, 23.4e-15, 40e-15]), ("vdd", 1.08),
    ("temp", 125.0), ("corner", "slow_1p08V_125C"), ("thresholds", {"input_threshold_pct_rise": 40.0})])
def test_cells_whose_grids_differ_fail(tmp_path, key, value):
    records, lef = copy_records(tmp_path, {"C2_1": {}, "ACP2_1": {"cell": "ACP2_1", key: value}})
    with pytest.raises(liberty.LibertyError, match=f"ACP2_1: {key} differs from C2_1's"):
        liberty.write(CORNER, ["C2_1", "ACP2_1"], records, lef, tmp_path / "out.lib")


def test_cells_of_one_grid_write_one_library(tmp_path):
    records, lef = copy_records(tmp_path, {"C2_1": {}, "ACP2_1": {"cell": "ACP2_1"}})
    liberty.write(CORNER, ["C2_1", "ACP2_1"], records, lef, tmp_path / "out.lib")
    lib = libread.read(tmp_path / "out.lib")
    assert [c["args"] for c in libread.children(lib, "cell")] == [["C2_1"], ["ACP2_1"]]


def test_cells_whose_constraint_grids_differ_fail(tmp_path):
    records, lef = copy_records(tmp_path, {"C2_1": {}, "ACP2_1": {
        "cell": "ACP2_1", "constraint_slews": [18.6e-12, 500e-12, 1263e-12, 2507.4e-12]}})
    with pytest.raises(liberty.LibertyError):
        liberty.write(CORNER, ["C2_1", "ACP2_1"], records, lef, tmp_path / "out.lib")


def test_the_written_library_reads_back(tmp_path):
    out = tmp_path / "lib" / "kocgen_typ.lib"
    liberty.write(CORNER, ["C2_1"], CASES, CASES / "lef", out)
    d = json.loads((CASES / CORNER / "C2_1.json").read_text())
    lib = libread.read(out)
    assert lib["args"] == [f"kocgen_{CORNER}"]
    cell = libread.find(lib, "cell", "C2_1")
    assert float(cell["attrs"]["area"]) == pytest.approx(3.36 * 3.78, abs=1e-4)
    assert float(cell["attrs"]["cell_leakage_power"]) == near(41.0)

    # Pin capacitance in pF from the charge at the second slew and least load
    pin = libread.find(cell, "pin", "A")
    rise = [abs(r["pin_charge"]) / 1.2 for r in d["records"]["A"][1] if r["edge"] == "rise" and r["load"] == 1e-15]
    assert len(rise) == 2
    assert float(pin["attrs"]["rise_capacitance"]) == near(sum(rise) / 2 / 1e-12, rel=1e-5)

    # The output names its node in state_function and internal_node, and has no function
    y = libread.find(cell, "pin", "Y")
    assert (y["attrs"]["state_function"], y["attrs"]["internal_node"]) == ("IQ", "IQ")
    assert "function" not in y["attrs"]
    assert libread.find(cell, "statetable")["args"] == ["A B", "IQ"]

    # Delays in ns at every point, by the arc's own side state
    for timing in libread.children(y, "timing"):
        related, when = timing["attrs"]["related_pin"], timing["attrs"]["when"]
        edge = "fall" if when.startswith("!") else "rise"
        index_1, index_2, grid = libread.table(libread.find(timing, f"cell_{edge}"))
        assert index_1 == near([s / 1e-9 for s in d["slews"]])
        assert index_2 == near([c / 1e-12 for c in d["loads"]])
        for i, records in enumerate(d["records"][related]):
            for r in records:
                for a in r["arcs"]:
                    if a["when"] == when:
                        assert grid[i][d["loads"].index(r["load"])] == near(a["delay"] / 1e-9, rel=1e-5)

    # Energy in pJ: the pin's own from its held steps, the arc's from its step
    own = libread.find(libread.find(pin, "internal_power"), "rise_power")
    held = [[r["energy"] for r in records if r["hidden"] and r["edge"] == "rise"] for records in d["records"]["A"]]
    assert libread.table(own)[2] == [near([sum(e) / len(e) / 1e-12 for e in held], rel=1e-5)]
    power = next(g for g in libread.children(y, "internal_power") if g["attrs"].get("when") == "B")
    _, _, grid = libread.table(libread.find(power, "rise_power"))
    step = d["records"]["A"][2][4]
    assert (step["arcs"][0]["when"], step["load"]) == ("B", d["loads"][2])
    assert grid[2][2] == near(step["energy"] / 1e-12, rel=1e-5)

    # The specify point is the second slew and second load
    got = specify.delays(lib, "C2_1")
    assert got[("A", "Y")]["rise"] == near(d["records"]["A"][1][3]["arcs"][0]["delay"] / 1e-9)
    assert d["records"]["A"][1][3]["load"] == d["loads"][1]
