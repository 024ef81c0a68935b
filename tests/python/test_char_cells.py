"""Statetables and experiments of the cells"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import cells  # noqa: E402
from char.cells import CELLS  # noqa: E402

C2_1, C2R_1, MUTEX2_1 = CELLS["C2_1"], CELLS["C2R_1"], CELLS["MUTEX2_1"]


def holds(when, vector):
    """A Liberty condition of ANDed pins, such as "!A & B", on a vector; "" always holds."""
    for term in filter(None, (t.strip() for t in when.split("&"))):
        if vector[term.lstrip("!")] != (0 if term.startswith("!") else 1):
            return False
    return True


# Next state

def test_a_vector_with_no_row_fails():
    with pytest.raises(ValueError, match="MUTEX2_1: no statetable row"):
        cells.next_state(MUTEX2_1, {"R1": 1, "R2": 1}, {"G1Q": 1, "G2Q": 1})


def test_c_element_holds_on_unequal_inputs():
    for state in (0, 1):
        assert cells.next_state(C2_1, {"A": 1, "B": 0}, {"IQ": state}) == {"IQ": state}
        assert cells.next_state(C2_1, {"A": 0, "B": 1}, {"IQ": state}) == {"IQ": state}
    assert cells.next_state(C2_1, {"A": 1, "B": 1}, {"IQ": 0}) == {"IQ": 1}
    assert cells.next_state(C2_1, {"A": 0, "B": 0}, {"IQ": 1}) == {"IQ": 0}


def test_reset_wins_over_the_inputs():
    assert cells.next_state(C2R_1, {"A": 1, "B": 1, "R": 1}, {"IQ": 1}) == {"IQ": 0}
    assert cells.next_state(C2R_1, {"A": 1, "B": 1, "R": 0}, {"IQ": 0}) == {"IQ": 1}


@pytest.mark.parametrize("first, second", [("R1", "R2"), ("R2", "R1")])
def test_mutex_keeps_the_first_grant(first, second):
    grant = {"R1": "G1", "R2": "G2"}
    outs, state = cells.outputs_after(MUTEX2_1, [{first: 1, second: 0}, {first: 1, second: 1}])
    assert outs == {grant[first]: 1, grant[second]: 0}

    # The second grant follows once the first request falls
    outs, _ = cells.outputs_after(MUTEX2_1, [{first: 0, second: 1}], state)
    assert outs == {grant[first]: 0, grant[second]: 1}


def test_mutex_is_unknown_when_both_requests_rise_at_once():
    outs, _ = cells.outputs_after(MUTEX2_1, [{"R1": 1, "R2": 1}])
    assert outs == {"G1": None, "G2": None}


def test_vector_in_the_inputs_order():
    assert cells.vector(C2R_1, "101") == {"A": 1, "B": 0, "R": 1}


# Experiments of every cell

def steps_of(cell):
    """(pin, sequence number, step, before, after, vector) of every step of every experiment."""
    for pin, sequences in cell.experiments.items():
        for n, (start, steps) in enumerate(sequences):
            vector = dict(start)
            outs, state = cells.outputs_after(cell, [vector])
            assert None not in outs.values(), f"{cell.name} {pin} sequence {n} starts unknown"
            for step in steps:
                vector = dict(vector, **{step.pin: step.value})
                before = outs
                outs, state = cells.outputs_after(cell, [vector], state)
                yield pin, n, step, before, outs, vector


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_arc_is_an_output_edge_under_its_condition(name):
    cell = CELLS[name]
    for pin, n, step, before, after, vector in steps_of(cell):
        for arc in step.arcs:
            assert step.pin == pin, f"{name} {pin} sequence {n}: an arc on a side step"
            assert (before[arc.output], after[arc.output]) == ((0, 1) if arc.edge == "rise" else (1, 0))
            assert holds(arc.when, vector), f"{name} {pin} sequence {n}: {arc.when} does not hold"
        if step.hidden:
            assert step.pin == pin and before == after, f"{name} {pin} sequence {n}: a hidden step moves"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_output_edge_of_a_driven_step_is_measured(name):
    # A step that repeats an edge already measured in its sequence, from the same vector, may go without arcs
    cell = CELLS[name]
    measured = set()
    for pin, n, step, before, after, vector in steps_of(cell):
        if step.pin != pin:
            continue
        key = (pin, n, tuple(sorted(vector.items())))
        moved = {(o, "rise" if after[o] else "fall") for o in cell.outputs if after[o] != before[o]}
        arcs = {(arc.output, arc.edge) for arc in step.arcs}
        measured |= {key + edge for edge in arcs}
        assert all(edge in arcs or key + edge in measured for edge in moved), f"{name} {pin} sequence {n}"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_pin_is_driven_both_ways_with_the_output_held(name):
    cell = CELLS[name]
    for pin in cell.inputs:
        edges = {step.value for p, _, step, *_ in steps_of(cell) if p == pin and step.hidden}
        assert edges == {0, 1}, f"{name} {pin}"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_leakage_path_ends_in_its_condition(name):
    cell = CELLS[name]
    for when, paths in cell.leakage:
        for path in paths:
            outs, _ = cells.outputs_after(cell, [cells.vector(cell, bits) for bits in path])
            assert None not in outs.values() and holds(when, cells.vector(cell, path[-1])), f"{name} {when} {path}"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_the_model_paths_are_the_arcs(name):
    cell = CELLS[name]
    arcs = {(pin, arc.output) for pin, _, step, *_ in steps_of(cell) for arc in step.arcs}
    model = (ROOT / "cells" / name / f"{name}.v").read_text()
    paths = set(re.findall(r"^\s*\((\w+)\s*=>\s*(\w+)\)", model, re.M))
    assert paths == arcs


def test_holds():
    assert holds("", {"A": 0}) and holds("!A & B", {"A": 0, "B": 1})
    assert not holds("!A & B", {"A": 1, "B": 1}) and not holds("A & B & !R", {"A": 1, "B": 1, "R": 1})
