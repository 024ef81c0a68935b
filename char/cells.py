# Cells to characterise

import importlib.util
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from . import library

ROOT = Path(__file__).resolve().parents[1]


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    """An output edge that a driven pin edge causes, and the side state that allows it."""
    output: str
    edge: str            # rise or fall, of the output
    when: str            # Liberty condition on the other inputs, "" for any


@dataclass(frozen=True)
class Step:
    pin: str
    value: int
    arcs: tuple = ()
    hidden: bool = False  # the output holds: the step gives the pin's own energy


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    statetable: tuple     # (inputs, internal nodes, rows)
    functions: dict       # output -> internal node
    experiments: dict     # driven pin -> sequences of (start vector, steps)
    leakage: list         # (Liberty condition, paths of input vectors in the inputs' order)
    constraints: list = field(default_factory=list)
    settle_per_farad: float = 1.2e4   # window of a step past its edge, per farad of load (s/F)
    inner: dict = field(default_factory=dict)   # state node -> the output it inverts
    reason: str = ""      # why the cell's sequence is what it is


def arc(output, edge, when=""):
    return (Arc(output, edge, when),)


def next_state(cell, inputs, state):
    """The internal nodes after the inputs settle, by the cell's statetable; None for X."""
    names, nodes, rows = cell.statetable
    names, nodes = names.split(), nodes.split()
    for row in rows:
        given, current, after = (part.split() for part in row.split(":"))
        if not all(g == "-" or (g == "H") == bool(inputs[n]) for g, n in zip(given, names)):
            continue
        if not all(c == "-" or (c == "H") == bool(state[n]) for c, n in zip(current, nodes)):
            continue
        out = {}
        for a, n in zip(after, nodes):
            out[n] = {"H": 1, "L": 0, "N": state[n], "X": None}[a]
        return out
    raise ValueError(f"{cell.name}: no statetable row for {inputs} in state {state}")


def outputs_after(cell, vectors, state=None):
    """Output levels after a sequence of input vectors, from a state of all zeros."""
    names, nodes, _ = cell.statetable
    state = state or {n: 0 for n in nodes.split()}
    for v in vectors:
        state = next_state(cell, v, state)
    return {o: state[cell.functions[o]] for o in cell.outputs}, state


def vector(cell, bits):
    return {p: int(b) for p, b in zip(cell.inputs, bits)}


def load(name, root=ROOT):
    """A cell's characterisation entry: the Cell named NAME in cells/NAME/char.py."""
    path = Path(root) / "cells" / name / "char.py"
    if not path.is_file():
        raise CellError(f"{path}: no characterisation entry of {name}")
    spec = importlib.util.spec_from_file_location(f"kocgen_cell_{name}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except SyntaxError as e:
        raise CellError(f"{path}:{e.lineno}: {e.msg}") from None
    except Exception as e:
        # Name the entry's own line, not the loader's
        lines = [f.lineno for f in traceback.extract_tb(e.__traceback__) if Path(f.filename) == path]
        raise CellError(f"{path}:{lines[-1] if lines else 1}: {type(e).__name__}: {e}") from None
    cell = getattr(module, name, None)
    if not isinstance(cell, Cell):
        raise CellError(f"{path}: defines no {name} = Cell(...)")
    if cell.name != name:
        raise CellError(f"{path}: {name} is named {cell.name!r}")
    return cell


def load_all(config=library.CONFIG, root=ROOT):
    """Every cell of [library] cells, in its order."""
    return {name: load(name, root) for name in library.cells(config)}


CELLS = load_all()
