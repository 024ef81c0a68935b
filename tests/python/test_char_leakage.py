"""Leakage of each state from an operating point"""
import sys
from dataclasses import replace
from itertools import product
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import leakage  # noqa: E402
from char.cells import CELLS  # noqa: E402

C2_1, MUTEX2_1 = CELLS["C2_1"], CELLS["MUTEX2_1"]

VDD = 1.2
PORTS = ["A", "B", "Y", "VDD", "VSS"]

# C2_1 copies in the deck's order: 00, 11, 00-10, 11-10, 00-01, 11-01, and Y after each
LEVELS = [0, 1, 0, 1, 0, 1]
CURRENTS = [-20e-12, -60e-12, -10e-12, -30e-12, -44e-12, -40e-12]


def near(value, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any two values in ps, fF or fJ."""
    return pytest.approx(value, rel=rel, abs=0)


def simulator(monkeypatch, values=None):
    runs = []

    def run(folder, deck, names):
        runs.append(deck)
        v = {}
        for k, (level, current) in enumerate(zip(LEVELS, CURRENTS)):
            v[f"l{k}"], v[f"o{k}_y"] = current, level * VDD
        v.update(values or {})
        assert sorted(names) == sorted(v)
        return {n: v[n] for n in names}
    monkeypatch.setattr(leakage.spice, "run", run)
    return runs


def states():
    return leakage.run("/nonexistent", C2_1, "cell.spice", PORTS, "typ_1p20V_25C", VDD)


def test_power_is_the_mean_over_paths(monkeypatch):
    simulator(monkeypatch)
    got = {s["when"]: s for s in states()}
    assert list(got) == ["!A & !B", "A & B", "A & !B", "!A & B"]
    assert got["!A & !B"]["power"] == near(24e-12)
    assert got["A & !B"]["paths"] == near([12e-12, 36e-12])
    assert got["A & !B"]["power"] == near(24e-12)
    assert got["!A & B"]["power"] == near(1.2 * 42e-12)


@pytest.mark.parametrize("copy, level", [(3, 1), (2, 0), (5, 1), (0, 0)])
@pytest.mark.parametrize("share, fails", [(1.0, True), (0.11, True), (0.09, False)])
def test_an_output_at_the_wrong_level_fails(monkeypatch, copy, level, share, fails):
    got = VDD * (1 - share) if level else VDD * share
    simulator(monkeypatch, {f"o{copy}_y": got})
    if fails:
        with pytest.raises(leakage.LeakageError, match=f"Y settles at {got:.3f} V, not {level * VDD:.2f} V"):
            states()
    else:
        assert len(states()) == 4


def test_the_deck_holds_the_last_vector_and_sets_the_outputs(monkeypatch):
    runs = simulator(monkeypatch)
    states()
    deck = runs[0]
    assert deck.startswith("C2_1 leakage (kocgen char)\n")
    assert "v3_a l3_a 0 {vdd}" in deck and "v3_b l3_b 0 0" in deck
    assert ".nodeset v(l3_y)={vdd}" in deck and ".nodeset v(l2_y)=0" in deck
    assert "print l0 o0_y l1 o1_y l2 o2_y l3 o3_y l4 o4_y l5 o5_y" in deck


def test_a_path_that_leaves_an_output_unknown_fails():
    # Both requests rising at once from rest leave the mutex undecided
    cell = replace(MUTEX2_1, leakage=[("R1 & R2", [["11"]])])
    with pytest.raises(leakage.LeakageError, match="leaves an output unknown"):
        leakage.deck(cell, "cell.spice", ["R1", "R2", "G1", "G2", "VDD", "VSS"], "typ_1p20V_25C")


# State of an input vector

@pytest.mark.parametrize("when, vector, held", [
    ("!A & !B", {"A": 0, "B": 0}, True),
    ("!A & !B", {"A": 1, "B": 0}, False),
    ("!A & !B", {"A": 0, "B": 1}, False),
    ("A & B & !R", {"A": 1, "B": 1, "R": 0}, True),
    ("A & B & !R", {"A": 1, "B": 1, "R": 1}, False),
    ("A & B & !R", {"A": 1, "B": 0, "R": 0}, False),
    ("R", {"A": 0, "B": 0, "R": 1}, True),
    ("R", {"A": 1, "B": 1, "R": 0}, False),
])
def test_a_condition_holds_for_the_vectors_that_meet_it(when, vector, held):
    assert leakage.holds(when, vector) is held


def test_a_condition_on_a_pin_outside_the_vector_fails():
    with pytest.raises(leakage.LeakageError, match="names 'R'"):
        leakage.holds("A & !R", {"A": 1, "B": 0})


def test_quiet_picks_the_one_state_that_matches(monkeypatch):
    # Run's states: !A & !B 24 pW, A & B 72 pW, A & !B 24 pW, !A & B 50.4 pW
    simulator(monkeypatch)
    quiet = leakage.quiet(states())
    assert quiet({"A": 1, "B": 1}) == near(72e-12)
    assert quiet({"A": 0, "B": 1}) == near(50.4e-12)
    assert quiet({"A": 0, "B": 0}) == near(24e-12)


@pytest.mark.parametrize("results, count", [
    ([{"when": "A & B & !R", "power": 1e-12}, {"when": "!A & !B & !R", "power": 2e-12}], 0),
    ([{"when": "R", "power": 1e-12}, {"when": "A & R", "power": 2e-12}], 2),
])
def test_quiet_fails_unless_exactly_one_state_matches(results, count):
    with pytest.raises(leakage.LeakageError, match=f"{count} leakage states meet"):
        leakage.quiet(results)({"A": 1, "B": 1, "R": 1})


@pytest.mark.parametrize("cell", list(CELLS.values()), ids=list(CELLS))
def test_every_input_vector_of_a_cell_holds_one_state(cell):
    # Arc energies take the quiet leakage of every vector that a step starts from
    quiet = leakage.quiet([{"when": when, "power": n} for n, (when, _) in enumerate(cell.leakage)])
    for bits in product([0, 1], repeat=len(cell.inputs)):
        quiet(dict(zip(cell.inputs, bits)))
