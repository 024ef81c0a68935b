"""Arc records from an arc deck's measurements"""
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import arcs  # noqa: E402
from char.cells import C2_1, MUTEX2_1, Step  # noqa: E402

VDD = 1.2
RAMPS = {"driver": "sg13g2_inv_1", "rise": 100e-12, "fall": 200e-12, "slew": 96.6e-12}
PORTS = {"C2_1": ["A", "B", "Y", "VDD", "VSS"], "MUTEX2_1": ["R1", "R2", "G1", "G2", "VDD", "VSS"]}


def near(value, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any two values in ps, fF or fJ."""
    return pytest.approx(value, rel=rel, abs=0)


def simulator(monkeypatch, cell, pin, sequence, loads, values=None):
    """A stand-in for ngspice: outputs settle on their statetable levels, the supply draws 50 fC
    and leaks 1 nA, and each delay, slew and charge is told apart by its step; `values` overrides."""
    _, rows = arcs.timeline(cell, pin, sequence, RAMPS, max(loads))
    runs = []

    def run(folder, deck, names):
        runs.append(deck)
        v = {}
        for s, row in enumerate(rows):
            for j, _ in enumerate(loads):
                tag = f"{s}_{j}"
                v[f"q{tag}"], v[f"i{tag}"] = -50e-15, -1e-9
                v[f"c{tag}"], v[f"s{tag}"] = (2 + s + j) * 1e-15, (90 + s) * 1e-12
                for o in cell.outputs:
                    v[f"v{o.lower()}{tag}"] = row["after"][o] * VDD
                for a, _ in enumerate(row["step"].arcs):
                    v[f"d{tag}_{a}"], v[f"t{tag}_{a}"] = (30 + s + 10 * j + a) * 1e-12, (40 + s + 10 * j) * 1e-12
        v.update(values or {})
        missing = [n for n in names if n not in v]
        assert not missing, f"the deck asks for {missing}"
        return {n: v[n] for n in names}
    monkeypatch.setattr(arcs.spice, "run", run)
    return runs


def records(cell, pin, sequence, loads):
    return arcs.run("/nonexistent", cell, pin, sequence, "cell.spice", PORTS[cell.name], "typ_1p20V_25C",
                    RAMPS, loads, VDD)


# C2_1 pin A: B rises, A rises (Y rises), B falls, A falls (Y falls)
SEQUENCE = C2_1.experiments["A"][1]


def test_one_record_for_each_step_of_the_pin_and_load(monkeypatch):
    loads = [1e-15, 20e-15]
    simulator(monkeypatch, C2_1, "A", SEQUENCE, loads)
    got = records(C2_1, "A", SEQUENCE, loads)
    assert [(r["step"], r["load"], r["edge"]) for r in got] == [
        (1, 1e-15, "rise"), (1, 20e-15, "rise"), (3, 1e-15, "fall"), (3, 20e-15, "fall")]
    first = got[0]
    assert first["when"] == {"B": 1} and got[2]["when"] == {"B": 0}
    assert first["pin_slew"] == 91 * 1e-12
    assert (first["pin_charge"], got[1]["pin_charge"]) == (3 * 1e-15, 4 * 1e-15)
    assert first["arcs"] == [{"output": "Y", "edge": "rise", "when": "B", "delay": 31 * 1e-12, "slew": 41 * 1e-12}]
    assert got[3]["arcs"] == [{"output": "Y", "edge": "fall", "when": "!B", "delay": 43 * 1e-12,
                               "slew": 53 * 1e-12}]
    assert not any(r["hidden"] for r in got)


def test_hidden_steps_give_records_without_arcs(monkeypatch):
    sequence = C2_1.experiments["A"][0]
    simulator(monkeypatch, C2_1, "A", sequence, [1e-15])
    got = records(C2_1, "A", sequence, [1e-15])
    assert [(r["edge"], r["hidden"], r["arcs"]) for r in got] == [("rise", True, []), ("fall", True, [])]


# Settling

@pytest.mark.parametrize("name, level", [("vy1_0", 1), ("vy2_0", 1), ("vy3_0", 0), ("vy0_0", 0), ("vy1_1", 1)])
@pytest.mark.parametrize("share, fails", [(0.03, True), (0.021, True), (0.019, False), (0.01, False)])
def test_an_output_off_its_rail_fails(monkeypatch, name, level, share, fails):
    loads = [1e-15, 20e-15]
    got = VDD * (1 - share) if level else VDD * share
    simulator(monkeypatch, C2_1, "A", SEQUENCE, loads, {name: got})
    if fails:
        with pytest.raises(arcs.ArcError, match=f"Y is {got:.3f} V, not {level * VDD:.2f} V"):
            records(C2_1, "A", SEQUENCE, loads)
    else:
        assert len(records(C2_1, "A", SEQUENCE, loads)) == 4


# Energy

@pytest.mark.parametrize("loads", [[10e-15, 100e-15], [100e-15, 10e-15]])
def test_energy_less_the_load_charge_on_a_rising_output(monkeypatch, loads):
    # Window of each step: its ramp and 1 ns + 12 ps/fF of the largest load
    small, large = loads.index(10e-15), loads.index(100e-15)
    simulator(monkeypatch, C2_1, "A", SEQUENCE, loads, {
        f"q1_{small}": -60e-15, f"q1_{large}": -200e-15, f"q3_{small}": -50e-15,
        f"i1_{small}": -2e-9, f"i1_{large}": -1e-9, f"i3_{small}": -1e-9})
    got = {(r["step"], r["load"]): r for r in records(C2_1, "A", SEQUENCE, loads)}

    # A rises, Y rises: 1.2 V * 60 fC, less 1.2 V * 2 nA * 2.3 ns of leakage, less 10 fF * 1.44 V^2
    assert got[(1, 10e-15)]["supply"] == near(72e-15)
    assert got[(1, 10e-15)]["energy"] == near(72e-15 - 5.52e-18 - 14.4e-15)
    assert got[(1, 100e-15)]["energy"] == near(240e-15 - 2.76e-18 - 144e-15)

    # A falls, Y falls: nothing of the load is taken off
    assert got[(3, 10e-15)]["energy"] == near(60e-15 - 2.88e-18)


def test_energy_of_a_step_where_one_output_falls_and_another_rises(monkeypatch):
    sequence = MUTEX2_1.experiments["R1"][1]
    simulator(monkeypatch, MUTEX2_1, "R1", sequence, [10e-15], {"q4_0": -60e-15, "i4_0": 0.0})
    got = {r["step"]: r for r in records(MUTEX2_1, "R1", sequence, [10e-15])}
    assert [a["output"] for a in got[4]["arcs"]] == ["G1", "G2"]
    assert got[4]["energy"] == near(72e-15 - 14.4e-15)


# Timeline

def test_steps_follow_one_another():
    _, rows = arcs.timeline(C2_1, "A", SEQUENCE, RAMPS, 10e-15)
    assert [row["start"] for row in rows[:2]] == [arcs.LEAD, rows[0]["end"]]
    assert [row["ramp"] for row in rows] == [arcs.SIDE_EDGE, 100e-12, arcs.SIDE_EDGE, 200e-12]
    assert rows[1]["end"] - rows[1]["start"] == near(100e-12 + 1e-9 + 120e-12)
    assert [(row["before"]["Y"], row["after"]["Y"]) for row in rows] == [(0, 0), (0, 1), (1, 1), (1, 0)]


def test_a_step_that_leaves_an_output_unknown_fails():
    unknown = replace(C2_1, statetable=("A B", "IQ", ["L L : - : L", "H H : - : X", "L H : - : N", "H L : - : N"]))
    with pytest.raises(arcs.ArcError, match="leaves an output unknown"):
        arcs.timeline(unknown, "A", SEQUENCE, RAMPS, 10e-15)


def test_a_start_that_leaves_an_output_unknown_fails():
    with pytest.raises(arcs.ArcError):
        arcs.timeline(MUTEX2_1, "R1", ({"R1": 1, "R2": 1}, [Step("R1", 0)]), RAMPS, 10e-15)


def test_the_deck_measures_every_arc(monkeypatch):
    runs = simulator(monkeypatch, C2_1, "A", SEQUENCE, [1e-15])
    records(C2_1, "A", SEQUENCE, [1e-15])
    deck = runs[0]
    assert deck.startswith("C2_1 pin A, slew 96.6 ps (kocgen char)\n")
    assert ".meas tran d1_0_0 trig v(p0) val={0.5*vdd} rise=1" in deck
    assert "targ v(y_0) val={0.5*vdd} fall=1" in deck
    assert "xdrv0 d0 in vdrv 0 sg13g2_inv_1" in deck
