#!/usr/bin/env python3
"""Drive of the C-elements against their kit builds."""
import argparse
import datetime
import itertools
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "block"))
import open_loops  # noqa: E402
import timing  # noqa: E402
from char import cells as cellmodel  # noqa: E402
from char import kitlib, libread, spice  # noqa: E402

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SPICE_CORNER = "typ_1p20V_25C"
FOLDER = ROOT / "build" / "drive"
NETLISTS = ROOT / "benches" / "drive"
KOCGEN_LIB = ROOT / "build" / "lib"
EXTRACTED = ROOT / "build" / "extracted"
TCL = ROOT / "benches" / "drive.tcl"
DOC = ROOT / "doc" / "cells.md"
HEADING = "## Drive against the kit builds"
NEXT_HEADING = "## Rules from the second review"
COMMAND = "python3 benches/drive.py --doc"
DRIVER = "sg13g2_inv_1"
LOADS = 4
BUILDS = ("kocgen", "kit")
EDGES = ("rise", "fall")
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}

# The cells, their kit builds and one handshake cycle of each. Every input starts low, and so
# does Y. The kit build's loop is opened at the feedback input of its o21ai_1.
CELLS = {
    "C2_1": {
        "inputs": ["A", "B"],
        "kit": [("sg13g2_nand2_1", "u_both", {"A": "a", "B": "b", "Y": "n1"}),
                ("sg13g2_o21ai_1", "u_keep", {"A1": "a", "A2": "b", "B1": "y", "Y": "n2"}),
                ("sg13g2_nand2_1", "u_out", {"A": "n1", "B": "n2", "Y": "y"})],
        "cut": ("u_keep", "B1"),
        "cycle": [("A", 1), ("B", 1), ("A", 0), ("B", 0)],
    },
    "C2R_1": {
        "inputs": ["A", "B", "R"],
        "kit": [("sg13g2_nand2_1", "u_both", {"A": "a", "B": "b", "Y": "n1"}),
                ("sg13g2_o21ai_1", "u_keep", {"A1": "a", "A2": "b", "B1": "y", "Y": "n2"}),
                ("sg13g2_a21oi_1", "u_out", {"A1": "n1", "A2": "n2", "B1": "r", "Y": "y"})],
        "cut": ("u_keep", "B1"),
        "cycle": [("A", 1), ("B", 1), ("A", 0), ("B", 0)],
    },
    "ACP2_1": {
        "inputs": ["A", "B"],
        "kit": [("sg13g2_o21ai_1", "u_keep", {"A1": "b", "A2": "y", "B1": "a", "Y": "n"}),
                ("sg13g2_inv_1", "u_out", {"A": "n", "Y": "y"})],
        "cut": ("u_keep", "A2"),
        "cycle": [("B", 1), ("A", 1), ("B", 0), ("A", 0)],
    },
}

# ngspice check: timeline, and how far each kind of figure may differ
LEAD = 0.5e-9
STEP = 2e-9
SETTLED = 0.02
AGREEMENT = {"delay": 0.15, "slew": 0.30, "capacitance": 0.20, "leakage": 0.25, "energy": 0.20}


class BenchError(Exception):
    pass


def edge_of(value):
    return "rise" if value else "fall"


# Liberty expressions

EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'()*&+|^]))")


def expression(text):
    """A Liberty Boolean expression as a tree: !, ' and & or * or a space bind before ^, then + or |."""
    tokens, pos, text = [], 0, text.strip()
    while pos < len(text):
        m = EXPRESSION_TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise BenchError(f"expression {text!r}: cannot read {text[pos:]!r}")
        if m.group(1):
            tokens.append(("name", m.group(1)))
        elif m.group(2):
            tokens.append(("const", int(m.group(2))))
        else:
            tokens.append((m.group(3), m.group(3)))
        pos = m.end()
    tokens.append(("end", ""))
    at = [0]

    def peek():
        return tokens[at[0]][0]

    def take(kind):
        if peek() != kind:
            raise BenchError(f"expression {text!r}: expected {kind!r}, found {tokens[at[0]][1] or 'the end'!r}")
        at[0] += 1
        return tokens[at[0] - 1][1]

    def either():
        tree = exclusive()
        while peek() in ("+", "|"):
            at[0] += 1
            tree = ("or", tree, exclusive())
        return tree

    def exclusive():
        tree = both()
        while peek() == "^":
            at[0] += 1
            tree = ("xor", tree, both())
        return tree

    def both():
        tree = unary()
        while peek() in ("*", "&", "name", "const", "(", "!"):
            if peek() in ("*", "&"):
                at[0] += 1
            tree = ("and", tree, unary())
        return tree

    def unary():
        if peek() == "!":
            at[0] += 1
            return ("not", unary())
        if peek() == "(":
            at[0] += 1
            tree = either()
            take(")")
        elif peek() == "name":
            tree = ("name", take("name"))
        elif peek() == "const":
            tree = ("const", take("const"))
        else:
            raise BenchError(f"expression {text!r}: expected a name, found {tokens[at[0]][1] or 'the end'!r}")
        while peek() == "'":
            at[0] += 1
            tree = ("not", tree)
        return tree

    if not text:
        raise BenchError("an empty expression")
    tree = either()
    take("end")
    return tree


def holds(tree, values):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in values:
            raise BenchError(f"expression names {tree[1]}, which is not among {', '.join(sorted(values))}")
        return int(bool(values[tree[1]]))
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - holds(tree[1], values)
    a, b = holds(tree[1], values), holds(tree[2], values)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


# Liberty reading

class Library:
    """The cells of several Liberty files, by name."""

    def __init__(self, paths):
        self.cells = {}
        for path in paths:
            if not Path(path).is_file():
                raise BenchError(f"{path}: no such file")
            try:
                library = libread.read(path)
            except libread.LibertyError as e:
                raise BenchError(str(e)) from None
            for key, unit in UNITS.items():
                if library["attrs"].get(key) != unit:
                    raise BenchError(f"{path}: {key} is {library['attrs'].get(key)!r}, not {unit!r}")
            if [a.lower() for a in library["complex"].get("capacitive_load_unit", [])] != ["1", "pf"]:
                raise BenchError(f"{path}: capacitive_load_unit is not (1,pf)")
            for cell in libread.children(library, "cell"):
                name = cell["args"][0]
                if name in self.cells:
                    raise BenchError(f"{path}: cell {name} is in two libraries")
                self.cells[name] = cell

    def cell(self, name):
        if name not in self.cells:
            raise BenchError(f"no cell {name} in the Liberty files")
        return self.cells[name]


def pins(cell, direction=None):
    return {p["args"][0]: p for p in libread.children(cell, "pin")
            if direction is None or p["attrs"].get("direction") == direction}


def number(group, key):
    try:
        value = float(group["attrs"][key])
    except KeyError:
        raise BenchError(f"{group['file']}:{group['line']}: {group['kind']} ({', '.join(group['args'])}) "
                         f"has no {key}") from None
    except ValueError:
        raise BenchError(f"{group['file']}:{group['line']}: {key} is no number") from None
    if not math.isfinite(value):
        raise BenchError(f"{group['file']}:{group['line']}: {key} is no number")
    return value


def capacitance(cell, pin):
    """A pin's capacitance (F)."""
    return number(pins(cell)[pin], "capacitance") * 1e-12


def load_range(cell, pin):
    """Least and greatest rise and fall capacitance of a pin (pF), as OpenSTA takes a pin's load."""
    group = pins(cell)[pin]
    out = []
    for edge in EDGES:
        span = group["complex"].get(f"{edge}_capacitance_range")
        if span:
            try:
                out += [float(v) for v in span]
            except ValueError:
                raise BenchError(f"{group['file']}:{group['line']}: {edge}_capacitance_range is no pair") from None
        else:
            value = number(group, f"{edge}_capacitance") if f"{edge}_capacitance" in group["attrs"] \
                else number(group, "capacitance")
            out += [value, value]
    if len(out) != 4:
        raise BenchError(f"{group['file']}:{group['line']}: a capacitance range that is no pair")
    return out


def one_by_when(groups, values, where):
    """The group whose `when` holds, or else the one without a `when`."""
    conditional = [g for g in groups if "when" in g["attrs"] and holds(expression(g["attrs"]["when"]), values)]
    if len(conditional) > 1:
        raise BenchError(f"{where}: {len(conditional)} groups hold for {values}")
    if conditional:
        return conditional[0]
    default = [g for g in groups if "when" not in g["attrs"]]
    if len(default) != 1:
        raise BenchError(f"{where}: no group holds for {values}")
    return default[0]


def interpolate(group, slew, load=None):
    """A table at an input slew (ns) and, for two indexes, an output load (pF); bilinear, inside
    the grid only."""
    first, second, rows = libread.table(group)
    template = group.get("template") or {"attrs": {}}
    variables = [template["attrs"].get("variable_1"), template["attrs"].get("variable_2")]
    where = f"{group['file']}:{group['line']}: {group['kind']}"
    if variables[0] not in ("input_transition_time", "input_net_transition"):
        raise BenchError(f"{where}: index_1 is {variables[0]}, not the input slew")
    if (load is None) != (second is None):
        raise BenchError(f"{where}: a table of {1 if second is None else 2} indexes")
    if second is not None and variables[1] != "total_output_net_capacitance":
        raise BenchError(f"{where}: index_2 is {variables[1]}, not the output load")

    def bracket(index, x, name):
        if not index[0] * (1 - 1e-9) <= x <= index[-1] * (1 + 1e-9):
            raise BenchError(f"{where}: {name} {x:g} lies outside {index[0]:g} to {index[-1]:g}")
        k = max(0, min(len(index) - 2, next((i for i in range(len(index) - 1) if x <= index[i + 1]), 0)))
        return k, (x - index[k]) / (index[k + 1] - index[k])

    i, u = bracket(first, slew, "slew")
    if second is None:
        row = rows[0]
        return row[i] + u * (row[i + 1] - row[i])
    j, w = bracket(second, load, "load")
    low = rows[i][j] + w * (rows[i][j + 1] - rows[i][j])
    high = rows[i + 1][j] + w * (rows[i + 1][j + 1] - rows[i + 1][j])
    return low + u * (high - low)


def internal_energy(cell, output, related, values, edge, slew, load):
    """Energy (J) of one output edge caused by one input: the internal_power table whose `when`
    holds, at the input's slew (s) and the output's load (F)."""
    pin = pins(cell)[output]
    where = f"{cell['args'][0]} {related} -> {output} {edge}"
    groups = [g for g in libread.children(pin, "internal_power") if g["attrs"].get("related_pin") == related]
    if not groups:
        raise BenchError(f"{where}: no internal_power")
    chosen = one_by_when(groups, values, where)
    tables = [t for t in chosen["groups"] if t["kind"] == f"{edge}_power"]
    if len(tables) != 1:
        raise BenchError(f"{where}: {len(tables)} {edge}_power tables")
    return interpolate(tables[0], slew * 1e9, load * 1e12) * 1e-12


def pin_energy(cell, pin, edge, slew):
    """A pin's own energy (J) on one edge; a pin with no internal_power has none."""
    groups = libread.children(pins(cell)[pin], "internal_power")
    if not groups:
        return 0.0
    if len(groups) != 1:
        raise BenchError(f"{cell['args'][0]} {pin}: {len(groups)} internal_power groups")
    tables = [t for t in groups[0]["groups"] if t["kind"] == f"{edge}_power"]
    if len(tables) != 1:
        raise BenchError(f"{cell['args'][0]} {pin}: {len(tables)} {edge}_power tables")
    return interpolate(tables[0], slew * 1e9) * 1e-12


def leakage(cell, values):
    """Leakage power (W) of the one leakage_power group whose `when` holds."""
    name = cell["args"][0]
    found = [g for g in libread.children(cell, "leakage_power")
             if "when" in g["attrs"] and holds(expression(g["attrs"]["when"]), values)]
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} leakage_power groups hold for {values}, not one")
    return number(found[0], "value") * 1e-12


# Gates and logic

def gate(instance, library, build):
    """An instance with its cell's output pin and its function or statetable."""
    cell = library.cell(instance["cell"])
    outputs = pins(cell, "output")
    if len(outputs) != 1:
        raise BenchError(f"{instance['cell']}: {len(outputs)} outputs")
    (output, pin), = outputs.items()
    g = {"name": instance["name"], "cell": cell, "pins": {p: (n or None) for p, n in instance["pins"]},
         "output": output, "inputs": list(pins(cell, "input")), "build": build}
    missing = [p for p in g["inputs"] if not g["pins"].get(p)]
    if missing:
        raise BenchError(f"{instance['name']}: input {', '.join(missing)} is not connected")
    if "function" in pin["attrs"]:
        g["function"] = expression(pin["attrs"]["function"])
        return g
    tables = libread.children(cell, "statetable")
    node = pin["attrs"].get("state_function", "").strip()
    if len(tables) != 1 or not node:
        raise BenchError(f"{instance['cell']}: output {output} has neither a function nor a statetable")
    rows = [r.strip() for r in tables[0]["attrs"].get("table", "").split(",") if r.strip()]
    if len(tables[0]["args"]) != 2 or not rows:
        raise BenchError(f"{instance['cell']}: a statetable without its names or rows")
    g["table"] = SimpleNamespace(name=instance["cell"], statetable=(tables[0]["args"][0], tables[0]["args"][1], rows))
    g["node"] = node
    return g


def evaluate(g, nets):
    values = {p: nets[g["pins"][p]] for p in g["inputs"]}
    if "function" in g:
        return holds(g["function"], values)
    out = g["pins"][g["output"]]
    try:
        after = cellmodel.next_state(g["table"], values, {g["node"]: nets[out] if out else 0})[g["node"]]
    except ValueError as e:
        raise BenchError(str(e)) from None
    if after is None:
        raise BenchError(f"{g['name']}: the statetable leaves {g['node']} unknown for {values}")
    return after


def settle(gates, nets, limit=20):
    """Evaluate every gate until no net moves."""
    for _ in range(limit):
        moved = False
        for g in gates:
            out = g["pins"][g["output"]]
            if out is not None and evaluate(g, nets) != nets[out]:
                nets[out] = 1 - nets[out]
                moved = True
        if not moved:
            return nets
    raise BenchError(f"the nets do not settle in {limit} rounds")


def propagate(gates, nets, changed, limit=20):
    """Move nets and follow the gates in waves of one gate delay each. Returns the output edges
    (gate, the input that caused it, its edge, the gate's inputs), the input edges at which the
    gate's output held, and the edges of the nets."""
    moves = {"outputs": [], "pins": [], "nets": []}
    wave = {n: v for n, v in changed.items() if nets[n] != v}
    for _ in range(limit):
        if not wave:
            return moves
        for net, value in wave.items():
            nets[net] = value
            moves["nets"].append((net, edge_of(value)))
        after = {}
        for g in gates:
            moved = [p for p in g["inputs"] if g["pins"][p] in wave]
            if not moved:
                continue
            out = g["pins"][g["output"]]
            value = evaluate(g, nets)
            if out is not None and value != nets[out]:
                if len(moved) > 1:
                    raise BenchError(f"{g['name']}: inputs {', '.join(moved)} move together")
                if out in after:
                    raise BenchError(f"net {out} has two drivers")
                after[out] = value
                moves["outputs"].append({"gate": g, "pin": moved[0], "pin_edge": edge_of(nets[g["pins"][moved[0]]]),
                                         "edge": edge_of(value),
                                         "values": {p: nets[g["pins"][p]] for p in g["inputs"]}})
            else:
                moves["pins"] += [{"gate": g, "pin": p, "edge": edge_of(nets[g["pins"][p]])} for p in moved]
        wave = after
    raise BenchError(f"the nets do not settle in {limit} gate delays")


# Bench netlists

def module(cell, build, inputs, gates):
    """A bench: a kit inverter on each input, the cell or its kit build, four kit inverters on y."""
    name = f"drive_{cell}_{build}"
    ports = [f"{p.lower()}_in" for p in inputs] + ["y"]
    instances = [{"cell": DRIVER, "name": f"u_drive_{p.lower()}", "pins": [["A", f"{p.lower()}_in"], ["Y", p.lower()]]}
                 for p in inputs]
    instances += [{"cell": c, "name": n, "pins": [[p, net] for p, net in connections.items()]}
                  for c, n, connections in gates]
    instances += [{"cell": DRIVER, "name": f"u_load{k}", "pins": [["A", "y"], ["Y", ""]]} for k in range(LOADS)]
    nets = sorted({net for i in instances for _, net in i["pins"] if net} - set(ports))
    return {"name": name, "ports": ports,
            "declarations": [["input", ports[:-1]], ["output", ["y"]], ["wire", nets]],
            "assigns": [], "instances": instances}


def open_copy(cell):
    """The kit build's bench with its loop opened, the input port that now feeds the opened pin,
    and the text of the committed copy."""
    spec = CELLS[cell]
    opened = module(cell, "kit", spec["inputs"], spec["kit"])
    try:
        loops = open_loops.open_loops(opened, [spec["cut"]])
    except open_loops.NetlistError as e:
        raise BenchError(str(e)) from None
    (port, net), = loops
    if net != "y":
        raise BenchError(f"{cell}: the opened pin {'/'.join(spec['cut'])} is on {net}, not on y")
    text = (f"// {cell}'s kit build on the drive bench, its loop opened at {'/'.join(spec['cut'])}, which the "
            f"input {port} feeds. Generated by benches/drive.py --netlists through block/open_loops.py.\n"
            + open_loops.write(opened))
    return opened, port, text


def committed(cell):
    return NETLISTS / f"{cell}_kit_open.v"


def bench(cell, build, library, vdd):
    """One bench: its netlist as timed, the gates of both its netlists, the loads and the build's
    own capacitance on each net."""
    spec = CELLS[cell]
    gates = spec["kit"] if build == "kit" else [(cell, "u_cell", {**{p: p.lower() for p in spec["inputs"]}, "Y": "y"})]
    closed = module(cell, build, spec["inputs"], gates)
    b = {"cell": cell, "build": build, "inputs": spec["inputs"], "vdd": vdd, "cut": None, "closed": closed}
    if build == "kit":
        opened, port, text = open_copy(cell)
        path = committed(cell)
        if not path.is_file():
            raise BenchError(f"{path}: no such file (python3 benches/drive.py --netlists)")
        if path.read_text() != text:
            raise BenchError(f"{path} differs from the netlist that benches/drive.py makes "
                             f"(python3 benches/drive.py --netlists)")
        b.update(timed=opened, netlist=path, cut=port)
    else:
        b.update(timed=closed, netlist=None)
    names = [i["name"] for i in closed["instances"]]
    if len(set(names)) != len(names):
        raise BenchError(f"{cell} {build}: two instances of one name")
    b["own"] = {n for _, n, _ in gates}
    b["gates"] = [gate(i, library, i["name"] in b["own"]) for i in b["timed"]["instances"]]
    b["closed_gates"] = [gate(i, library, i["name"] in b["own"]) for i in closed["instances"]]

    # Load on every net of the closed bench, and the part of it inside the build
    b["loads"], b["inner"] = {}, {}
    inputs = {p.lower() for p in spec["inputs"]}
    for netlist, key in ((b["closed_gates"], "loads"), (b["gates"], "inner")):
        for g in netlist:
            for p in g["inputs"]:
                net = g["pins"][p]
                if key == "inner" and (not g["build"] or net in inputs):
                    continue
                b[key][net] = b[key].get(net, 0.0) + capacitance(g["cell"], p)
    if build == "kit":
        owner = next(g for g in b["gates"] if g["name"] == spec["cut"][0])
        b["cut_load"] = load_range(owner["cell"], spec["cut"][1])
    return b


def write_netlist(b, folder):
    """The netlist that OpenSTA reads: the committed opened copy, or the plain bench."""
    if b["netlist"]:
        return b["netlist"]
    path = Path(folder) / f"{b['timed']['name']}.v"
    path.write_text(f"// {b['cell']} on the drive bench. Generated by benches/drive.py.\n"
                    + open_loops.write(b["timed"]))
    return path


# States, arcs and the cycle

def statetable(library, cell):
    connections = [[p, p.lower()] for p in CELLS[cell]["inputs"]] + [["Y", "y"]]
    return gate({"cell": cell, "name": "u_cell", "pins": connections}, library, True)


def states(library, cell):
    """Every (input vector, Y) that the kocgen cell's statetable holds."""
    model = statetable(library, cell)
    inputs = CELLS[cell]["inputs"]
    out = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        for y in (0, 1):
            nets = {p.lower(): v for p, v in zip(inputs, bits)}
            nets["y"] = y
            if evaluate(model, nets) == y:
                out.append((dict(zip(inputs, bits)), y))
    return out


def settled(b, vector, y):
    """The bench's nets in a state: inputs as given, Y held."""
    nets = {n: 0 for g in b["gates"] for n in g["pins"].values() if n}
    nets.update({p: 0 for p in b["timed"]["ports"]})
    for p in b["inputs"]:
        nets[f"{p.lower()}_in"] = 1 - vector[p]
        nets[p.lower()] = vector[p]
    nets["y"] = y
    if b["cut"]:
        nets[b["cut"]] = y
    settle(b["gates"], nets)
    if nets["y"] != y:
        raise BenchError(f"{b['cell']} {b['build']}: Y does not hold {y} with {vector}")
    return nets


def step(b, nets, pin, value):
    """One input step on settled nets: first with the opened pin held, then, where Y moved, the
    opened pin's own move. Returns the two parts and the nets after."""
    nets = dict(nets)
    port = f"{pin.lower()}_in"
    held = {p: nets[p] for p in b["timed"]["ports"] if p not in (port, "y")}
    before = nets["y"]
    first = propagate(b["gates"], nets, {port: 1 - value})
    parts = [{"port": port, "edge": edge_of(1 - value), "pin": pin, "held": held, "moves": first,
              "y": edge_of(nets["y"]) if nets["y"] != before else None}]
    if b["cut"] and nets["y"] != before:
        held = {p: nets[p] for p in b["timed"]["ports"] if p not in (b["cut"], "y")}
        second = propagate(b["gates"], nets, {b["cut"]: nets["y"]})
        if any(net == "y" for net, _ in second["nets"]):
            raise BenchError(f"{b['cell']} kit: Y moves again once its loop closes after {pin}={value}")
        parts.append({"port": b["cut"], "edge": edge_of(nets["y"]), "pin": None, "held": held, "moves": second,
                      "y": None, "after": parts[0]})
    return parts, nets


def arcs(b, library):
    """Every input step that moves Y, from every state: (pin, pin edge, Y edge, state, part)."""
    model = statetable(library, b["cell"])
    out = []
    for vector, y in states(library, b["cell"]):
        start = settled(b, vector, y)
        for pin in b["inputs"]:
            value = 1 - vector[pin]
            parts, nets = step(b, start, pin, value)
            want = evaluate(model, {**{p.lower(): v for p, v in vector.items()}, pin.lower(): value, "y": y})
            if nets["y"] != want:
                raise BenchError(f"{b['cell']} {b['build']}: {pin}={value} from {vector}, Y={y} leaves Y at "
                                 f"{nets['y']}, where the statetable gives {want}")
            if parts[0]["y"]:
                out.append({"pin": pin, "edge": edge_of(value), "y": parts[0]["y"], "state": (vector, y),
                            "part": parts[0]})
    return out


def cycle(b):
    """The parts of each step of the cell's cycle, from all inputs and Y low back to it."""
    vector = {p: 0 for p in b["inputs"]}
    nets = settled(b, vector, 0)
    steps = []
    for pin, value in CELLS[b["cell"]]["cycle"]:
        parts, nets = step(b, nets, pin, value)
        steps.append(parts)
    if nets["y"] != 0 or any(nets[p.lower()] for p in b["inputs"]):
        raise BenchError(f"{b['cell']} {b['build']}: the cycle does not return to its start")
    return steps


def when_text(vector, y):
    return " & ".join((p if v else f"!{p}") for p, v in vector.items()) + f", Y {y}"


# OpenSTA

def case_key(b, part):
    return (b["cell"], b["build"], part["port"], part["edge"], tuple(sorted(part["held"].items())))


def plan(benches, cases, slew, loops, folder):
    """The Tcl plan of one pass: each bench, then its cases. The first pass holds every step, the
    second the opened pins' moves, each at the slew that Y had in the first."""
    lines = []
    for b in benches:
        mine = [(name, part) for name, (owner, part) in cases.items() if owner is b and (part["pin"] is None) == loops]
        if not mine:
            continue
        loads = ""
        if b["cut"]:
            loads = "y " + " ".join(f"{v:.6g}" for v in b["cut_load"])
        lines.append(f"bench_design {{{write_netlist(b, folder)}}} {b['timed']['name']} {slew * 1e9:.6g} {{{loads}}}")
        for name, part in mine:
            held = " ".join(f"{p} {v}" for p, v in sorted(part["held"].items())) if holds_inputs(b, part) else ""
            moving = {net for net, _ in part["moves"]["nets"]}
            disabled = " ".join(f"{g['name']} {p} {g['output']}" for g in b["gates"] if g["build"]
                                for p in g["inputs"] if g["pins"][p] not in moving)
            transition = part["slew"] if loops else slew
            lines.append(f"bench_case {name} {{{held}}} {{{disabled}}} {part['port']} {part['edge']} "
                         f"{transition * 1e9:.6g} {part['y'] or 'none'}")
    return "\n".join(lines) + "\n"


def holds_inputs(b, part):
    """Whether a case holds its other inputs by case analysis, so that `when` picks one arc. A kocgen
    cell's are held only where it has several arcs from the pin for Y's edge."""
    if b["build"] == "kit" or not part["y"]:
        return True
    cell = next(g["cell"] for g in b["gates"] if g["build"])
    timings = [t for t in libread.children(pins(cell)["Y"], "timing") if t["attrs"].get("related_pin") == part["pin"]
               and any(g["kind"] == f"cell_{part['y']}" for g in t["groups"])]
    return len(timings) > 1


def parse_sta(text):
    """Each case's pin slews as text, from OpenSTA's output. A warning, an edge disabled before the
    cases or a line not understood fails."""
    cases, current, disabled, done, design = {}, None, False, False, None
    for line in text.splitlines():
        if not line.strip():
            continue
        if disabled:
            if line.strip() == "disabled end":
                disabled = False
                continue
            raise BenchError(f"OpenSTA disabled an edge of {design}: {line.strip()}")
        if line.startswith(("Warning", "Error")) or "No paths found" in line:
            raise BenchError(f"OpenSTA: {line.strip()}")
        words = line.split()
        if words[0] == "design" and len(words) == 2:
            design, current = words[1], None
        elif line.strip() == "disabled begin":
            disabled = True
        elif words[0] == "case" and len(words) == 2:
            if words[1] in cases:
                raise BenchError(f"OpenSTA: case {words[1]} twice")
            current = cases[words[1]] = {}
        elif words[0] == "slew" and len(words) == 4 and current is not None:
            current[words[1]] = {"rise": words[2], "fall": words[3]}
        elif line.strip() == "drive: done":
            done = True
        else:
            raise BenchError(f"OpenSTA: line not read: {line.strip()!r}")
    if disabled:
        raise BenchError("OpenSTA: the list of disabled edges does not end")
    if not done:
        raise BenchError("OpenSTA stopped before the end of benches/drive.tcl")
    return cases


def slew_at(slews, case, pin, edge):
    """A pin's slew (s) in one case."""
    try:
        value = float(slews[case][pin][edge]) * 1e-9
    except KeyError:
        raise BenchError(f"case {case}: no slew at {pin}") from None
    except ValueError:
        raise BenchError(f"case {case}: the slew at {pin} is {slews[case][pin][edge]!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"case {case}: the slew at {pin} is {value:g} s")
    return value


def run_sta(corner, text, folder, libraries, expected):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.json"):
        old.unlink()
    (folder / "plan.tcl").write_text(text)
    env = dict(os.environ, DRIVE_OUT=str(folder), DRIVE_PLAN=str(folder / "plan.tcl"),
               DRIVE_LIBS=" ".join(str(p) for p in libraries))
    try:
        r = subprocess.run(["sta", "-no_splash", "-exit", str(TCL)], capture_output=True, text=True, env=env)
    except OSError as e:
        raise BenchError(f"cannot run sta ({e})") from None
    (folder / "sta.txt").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"sta exited {r.returncode} at {corner}; see {folder}/sta.txt")
    slews = parse_sta(r.stdout + r.stderr)
    if sorted(slews) != sorted(expected):
        raise BenchError(f"OpenSTA reported cases {sorted(slews)}, where {sorted(expected)} were asked for")
    return slews


def path_figures(folder, name, part):
    """Delay from the input pin to Y, the slew at each and Y's load, from a case's path."""
    try:
        points = timing.read_path(folder / f"{name}.json")
    except timing.TimingError as e:
        raise BenchError(str(e)) from None
    driver = f"u_drive_{part['pin'].lower()}/Y"
    found = {p[0]: p for p in points}
    if points[0][0] != part["port"] or points[-1][0] != "y" or driver not in found:
        raise BenchError(f"{name}: the path runs {points[0][0]} to {points[-1][0]}, not {part['port']} "
                         f"through {driver} to y")
    _, start, pin_slew, _ = found[driver]
    _, end, y_slew, _ = points[-1]
    load = [p[3] for p in points if p[3] is not None][-1]
    if end - start <= 0:
        raise BenchError(f"{name}: a delay of {(end - start) * 1e12:.2f} ps")
    return {"delay": end - start, "pin_slew": pin_slew, "slew": y_slew, "load": load}


def worst(found):
    """The slowest arc of each input and Y edge, with the state it starts from, and the slowest Y
    slew of each edge."""
    out = {"delay": {}, "worst": {}, "slew": {}}
    for a in found:
        key = (a["pin"], a["y"])
        if key not in out["delay"] or a["delay"] > out["delay"][key]:
            out["delay"][key], out["worst"][key] = a["delay"], when_text(*a["state"])
        out["slew"][a["y"]] = max(out["slew"].get(a["y"], 0.0), a["slew"])
    return out


def part_energy(b, part, slews, name):
    """Internal energy (J) of one part of a step: each build gate's output edge from its table,
    each build pin that moved under a holding output from its own table, and C VDD^2 for each
    net inside the build that rose."""
    energy = 0.0
    for move in part["moves"]["outputs"]:
        g = move["gate"]
        if not g["build"]:
            continue
        pin_slew = slew_at(slews, name, f"{g['name']}/{move['pin']}", move["pin_edge"])
        load = b["loads"][g["pins"][g["output"]]]
        energy += internal_energy(g["cell"], g["output"], move["pin"], move["values"], move["edge"], pin_slew, load)
    for move in part["moves"]["pins"]:
        g = move["gate"]
        if g["build"]:
            energy += pin_energy(g["cell"], move["pin"], move["edge"],
                                 slew_at(slews, name, f"{g['name']}/{move['pin']}", move["edge"]))
    for net, edge in part["moves"]["nets"]:
        if edge == "rise":
            energy += b["inner"].get(net, 0.0) * b["vdd"] ** 2
    return energy


def corner_figures(corner, library, benches, slew, folder, libraries):
    """Every figure of every bench at one corner."""
    folder.mkdir(parents=True, exist_ok=True)
    cases, arcs_of, cycles = {}, {}, {}
    keys = {}

    def register(b, part):
        key = case_key(b, part)
        if key not in keys:
            keys[key] = f"{b['cell']}_{b['build']}_{len([k for k in keys if k[:2] == key[:2]])}"
            cases[keys[key]] = (b, part)
        return keys[key]

    for b in benches:
        arcs_of[id(b)] = [dict(a, case=register(b, a["part"])) for a in arcs(b, library)]
        steps = cycle(b)
        for part in (p for parts in steps for p in parts):
            part["case"] = register(b, part)
        cycles[id(b)] = steps

    # Time every step with the opened pins held
    print(f"drive: OpenSTA at {corner}, {sum(1 for _, p in cases.values() if p['pin'])} steps")
    first = {n: c for n, c in cases.items() if c[1]["pin"]}
    slews = run_sta(corner, plan(benches, cases, slew, False, folder), folder / "steps", libraries, first)
    paths = {n: path_figures(folder / "steps", n, p) for n, (_, p) in first.items() if p["y"]}

    # Move each opened pin at the slew that Y had
    loops = {n: c for n, c in cases.items() if not c[1]["pin"]}
    for name, (b, part) in loops.items():
        part["slew"] = paths[part["after"]["case"]]["slew"]
    if loops:
        print(f"drive: OpenSTA at {corner}, {len(loops)} moves of an opened pin")
        slews.update(run_sta(corner, plan(benches, cases, slew, True, folder), folder / "loops", libraries, loops))

    figures = {}
    for b in benches:
        f = worst([dict(a, **paths[a["case"]]) for a in arcs_of[id(b)]])
        f["capacitance"] = {}
        for p in b["inputs"]:
            f["capacitance"][p] = sum(capacitance(g["cell"], q) for g in b["gates"] if g["build"]
                                      for q in g["inputs"] if g["pins"][q] == p.lower())

        # Leakage: the mean over the states that the statetable holds
        values = {}
        for vector, y in states(library, b["cell"]):
            nets = settled(b, vector, y)
            values[(tuple(vector.values()), y)] = sum(
                leakage(g["cell"], {p: nets[n] for p, n in g["pins"].items() if n}) for g in b["gates"] if g["build"])
        f["leakage"] = sum(values.values()) / len(values)
        f["leakage_start"] = values[((0,) * len(b["inputs"]), 0)]

        # Energy of one cycle, step by step
        f["steps"] = [{"energy": sum(part_energy(b, part, slews, part["case"]) for part in parts),
                       "path": paths.get(parts[0]["case"])} for parts in cycles[id(b)]]
        f["energy"] = sum(s["energy"] for s in f["steps"])
        figures[(b["cell"], b["build"])] = f
    return figures


# ngspice

def extracted(folder, cells):
    """The kit cells' extracted netlists, renamed so that they stand beside the kit's own."""
    lines = []
    for cell in cells:
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path}: no such file (signoff extract signoff/kocgen.toml {cell})")
        text = path.read_text()
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I):
            raise BenchError(f"{path}: no subcircuit {cell}")
        text = re.sub(rf"^(\.subckt\s+){cell}(\s)", rf"\1{cell}_extracted\2", text, flags=re.M | re.I)
        text = re.sub(rf"^(\.ends\s+){cell}\s*$", rf"\1{cell}_extracted", text, flags=re.M | re.I)
        lines.append(text)
    path = Path(folder) / "extracted.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def spice_bench(b, folder, capacitor=None):
    """The closed bench for ngspice: kit inverters from the kit's netlist on vdrv, the build from
    extracted netlists on its own supply vdut, and 0 V sources that sense each input pin and Y's
    load. A capacitor (F) can stand for the load inverters."""
    kit = spice.STDCELL.read_text()
    if b["build"] == "kit":
        cells = sorted({i["cell"] for i in b["closed"]["instances"] if i["name"] in b["own"]})
        include = extracted(folder, cells)
        names = {c: f"{c}_extracted" for c in cells}
    else:
        include = EXTRACTED / f"{b['cell']}.spice"
        if not include.is_file():
            raise BenchError(f"{include}: no such file (make lib)")
        names = {b["cell"]: b["cell"]}
    text = include.read_text()
    lines = [f".include {include}", "vdrv vdrv 0 {vdd}", "vdut vdut 0 {vdd}", "vsy y yl 0"]
    try:
        for i in b["closed"]["instances"]:
            nets = {p: (n or f"{i['name']}_{p.lower()}") for p, n in i["pins"]}
            if i["name"] in b["own"]:
                cell, supply = names[i["cell"]], "vdut"
            elif i["name"].startswith("u_drive_"):
                pin = nets["Y"]
                nets["Y"] = f"{pin}_drv"
                lines.append(f"vs_{pin} {pin}_drv {pin} 0")
                cell, supply = DRIVER, "vdrv"
            elif capacitor is None:
                nets["A"] = "yl"
                cell, supply = DRIVER, "vdrv"
            else:
                continue
            nets.update({"VDD": supply, "VSS": "0"})
            ports = spice.subckt_ports(kit if cell == DRIVER else text, cell)
            lines.append(spice.instance(i["name"][2:], cell, ports, nets))
    except (spice.SpiceError, KeyError) as e:
        raise BenchError(f"{b['cell']} {b['build']}: cannot place an instance ({e})") from None
    if capacitor is not None:
        lines.append(f"cload yl 0 {capacitor:.6g}")
    return lines


def spice_cycle(b, model, corner, slew, folder, capacitor=None):
    """ngspice run of the cell's cycle on the extracted netlists: each Y edge's delay and slew,
    each input's charge on its rise, and the internal energy of the whole cycle. Each driver's
    input is a straight ramp whose 20-80% time is the bench's slew."""
    vdd = spice.corners()[corner]["vdd"]
    length = slew / 0.6
    steps = CELLS[b["cell"]]["cycle"]
    drive = {p: [(0.0, "{vdd}")] for p in b["inputs"]}
    levels, y, names, lines, expected = {p: 0 for p in b["inputs"]}, 0, [], [], []
    for k, (pin, value) in enumerate(steps):
        start, end = LEAD + k * STEP, LEAD + (k + 1) * STEP
        drive[pin] += [(start, "{vdd}" if value else "0"), (start + length, "0" if value else "{vdd}")]
        levels[pin] = value
        after = evaluate(model, {**{p.lower(): v for p, v in levels.items()}, "y": y})
        expected.append(after)
        lines.append(f".meas tran q{k} integ i(vdut) from={start:.6g} to={end:.6g}")
        lines.append(f".meas tran e{k} find v(y) at={end:.6g}")
        names += [f"q{k}", f"e{k}"]
        if after != y:
            edge = edge_of(after)
            lo, hi = ("0.2", "0.8") if after else ("0.8", "0.2")
            lines.append(f".meas tran d{k} trig v({pin.lower()}) val={{0.5*vdd}} {edge_of(value)}=1 td={start:.6g} "
                         f"targ v(y) val={{0.5*vdd}} {edge}=1 td={start:.6g}")
            lines.append(f".meas tran s{k} trig v(y) val={{{lo}*vdd}} {edge}=1 td={start:.6g} "
                         f"targ v(y) val={{{hi}*vdd}} {edge}=1 td={start:.6g}")
            lines.append(f".meas tran l{k} integ i(vsy) from={start:.6g} to={end:.6g}")
            names += [f"d{k}", f"s{k}", f"l{k}"]
        if value:
            lines.append(f".meas tran c{k} integ i(vs_{pin.lower()}) from={start:.6g} to={end:.6g}")
            names.append(f"c{k}")
        y = after
    deck = [f"{b['cell']} {b['build']} build, drive cycle (kocgen bench)", spice.header(corner)]
    deck += spice_bench(b, folder, capacitor)
    deck += [f"v{p.lower()}_in {p.lower()}_in 0 pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"
             for p, points in drive.items()]
    deck += lines + [spice.tran(LEAD + len(steps) * STEP, spice.max_step(50e-12)), ".end"]
    try:
        v = spice.run(folder / ("cycle" if capacitor is None else "capacitor"), "\n".join(deck) + "\n", names)
    except spice.SpiceError as e:
        raise BenchError(str(e)) from None

    # Check each step's end against the statetable, then read the figures
    out = {"steps": [], "capacitance": {}}
    y = 0
    for k, ((pin, value), after) in enumerate(zip(steps, expected)):
        if abs(v[f"e{k}"] - after * vdd) > SETTLED * vdd:
            raise BenchError(f"{folder}: Y is {v[f'e{k}']:.3f} V after {pin}={value}, not {after * vdd:.2f} V")
        figures = {"energy": -vdd * v[f"q{k}"], "edge": None}
        if after != y:
            figures.update(delay=v[f"d{k}"], slew=v[f"s{k}"], edge=edge_of(after))
            if after:
                figures["energy"] -= vdd * v[f"l{k}"]
        out["steps"].append(figures)
        if value:
            out["capacitance"][pin] = (v[f"c{k}"] / vdd, after != y)
        y = after
    out["energy"] = sum(f["energy"] for f in out["steps"])
    return out


def spice_leakage(b, corner, folder):
    """Leakage power (W) of the build with every input and Y low, from an operating point."""
    deck = [f"{b['cell']} {b['build']} build, leakage with every input low (kocgen bench)", spice.header(corner)]
    deck += spice_bench(b, folder)
    deck += [f"v{p.lower()}_in {p.lower()}_in 0 {{vdd}}" for p in b["inputs"]]
    deck += [".control", "op", "let leak = i(vdut)", "let level = v(y)", "print leak level", ".endc", ".end"]
    try:
        v = spice.run(folder / "leakage", "\n".join(deck) + "\n", ["leak", "level"])
    except spice.SpiceError as e:
        raise BenchError(str(e)) from None
    vdd = spice.corners()[corner]["vdd"]
    if abs(v["level"]) > SETTLED * vdd:
        raise BenchError(f"{folder}: Y is {v['level']:.3f} V with every input low")
    return -vdd * v["leak"]


def difference(got, want):
    if not want:
        raise BenchError("a figure of zero to compare against")
    return got / want - 1


def spice_checks(b, model, figures, slew, folder):
    """Each kind of figure of one bench at the ngspice corner against ngspice: (figure, bench's
    value, ngspice's value, kind, whether the limit applies). A pin's charge on a step that holds
    Y is listed with no limit, because it moves with the state of the other inputs."""
    cycle = spice_cycle(b, model, SPICE_CORNER, slew, folder)
    capacitor = LOADS * capacitance(next(g for g in b["closed_gates"] if g["name"] == "u_load0")["cell"], "A")
    lumped = spice_cycle(b, model, SPICE_CORNER, slew, folder, capacitor)
    rows = []
    for k, (sim, mine, lumped_step) in enumerate(zip(cycle["steps"], figures["steps"], lumped["steps"])):
        if (sim["edge"] is None) != (mine["path"] is None):
            raise BenchError(f"{b['cell']} {b['build']}: step {k} moves Y in one of OpenSTA and ngspice only")
        pin, value = CELLS[b["cell"]]["cycle"][k]
        if sim["edge"]:
            name = f"{pin} {edge_of(value)} -> Y {sim['edge']}"
            rows.append((f"{name}, delay", mine["path"]["delay"], sim["delay"], "delay", True))
            rows.append((f"{name}, Y slew", mine["path"]["slew"], sim["slew"], "slew", True))
            rows.append((f"{name}, Y slew with {capacitor * 1e15:.2f} fF for the loads", mine["path"]["slew"],
                         lumped_step["slew"], "slew", False))
    for pin, (charge, moves) in cycle["capacitance"].items():
        rows.append((f"{pin} capacitance, on a rise that {'moves' if moves else 'holds'} Y",
                     figures["capacitance"][pin], charge, "capacitance", moves))
    rows.append(("energy per cycle", figures["energy"], cycle["energy"], "energy", True))
    for k, (sim, mine) in enumerate(zip(cycle["steps"], figures["steps"])):
        pin, value = CELLS[b["cell"]]["cycle"][k]
        rows.append((f"energy of step {k + 1}, {pin} {edge_of(value)}", mine["energy"], sim["energy"], "energy", False))
    rows.append(("leakage, every input and Y low", figures["leakage_start"], spice_leakage(b, SPICE_CORNER, folder),
                 "leakage", True))
    return rows


def misses(checks):
    """Every limited figure that differs from ngspice by more than its kind allows."""
    return [f"{cell} {build} {name} ({difference(mine, sim) * 100:+.1f}%)" for (cell, build), rows in checks.items()
            for name, mine, sim, kind, limited in rows if limited and abs(difference(mine, sim)) > AGREEMENT[kind]]


# Report

def scaled(value, kind):
    return value * {"delay": 1e12, "slew": 1e12, "capacitance": 1e15, "leakage": 1e12, "energy": 1e15}[kind]


UNIT = {"delay": "ps", "slew": "ps", "capacitance": "fF", "leakage": "pW", "energy": "fJ"}


def lines(figures, checks):
    """The name = value lines of every figure."""
    out = []
    for (cell, build, corner), f in figures.items():
        base = f"{cell}.{build}.{corner}"
        for (pin, edge), delay in sorted(f["delay"].items()):
            out.append(f"{base}.{pin}.{edge}_delay_ps = {delay * 1e12:.2f}")
        for pin, value in f["capacitance"].items():
            out.append(f"{base}.{pin}.capacitance_fF = {value * 1e15:.3f}")
        for edge, value in sorted(f["slew"].items()):
            out.append(f"{base}.Y.{edge}_slew_ps = {value * 1e12:.2f}")
        out.append(f"{base}.leakage_pW = {f['leakage'] * 1e12:.2f}")
        out.append(f"{base}.energy_fJ = {f['energy'] * 1e15:.3f}")
    for (cell, build), rows in checks.items():
        for name, mine, sim, kind, _ in rows:
            key = re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_")
            out.append(f"spice.{cell}.{build}.{key}_{UNIT[kind]} = {scaled(sim, kind):.3f}")
            if kind == "energy" and name.startswith("energy of step"):
                out.append(f"{cell}.{build}.{SPICE_CORNER}.{key}_{UNIT[kind]} = {scaled(mine, kind):.3f}")
            else:
                out.append(f"spice.{cell}.{build}.{key}_difference = {difference(mine, sim):.4f}")
    return out


def compact(checks):
    """The ngspice check as one row of differences a bench, with the limits on top."""
    columns = [("Y rise delay", "delay", lambda n: n.endswith("Y rise, delay")),
               ("Y fall delay", "delay", lambda n: n.endswith("Y fall, delay")),
               ("Y rise slew", "slew", lambda n: n.endswith("Y rise, Y slew")),
               ("Y fall slew", "slew", lambda n: n.endswith("Y fall, Y slew")),
               ("Y slews, capacitor for the loads", "slew", lambda n: "for the loads" in n),
               ("C of the pin whose rise moves Y", "capacitance", lambda n: n.endswith("moves Y")),
               ("C of the pin whose rise holds Y", "capacitance", lambda n: n.endswith("holds Y")),
               ("energy per cycle", "energy", lambda n: n == "energy per cycle"),
               ("leakage, inputs low", "leakage", lambda n: n.startswith("leakage"))]
    out = ["| bench | " + " | ".join(c[0] for c in columns) + " |", "|---" * (len(columns) + 1) + "|"]
    limits = []
    for title, kind, _ in columns:
        limited = not title.startswith(("Y slews,", "C of the pin whose rise holds"))
        limits.append(f"{AGREEMENT[kind] * 100:.0f}%" if limited else "none")
    out.append("| limit | " + " | ".join(limits) + " |")
    for (name, build), rows in checks.items():
        cells = []
        for _, _, pick in columns:
            found = [f"{difference(mine, sim) * 100:+.1f}%" for figure, mine, sim, _, _ in rows if pick(figure)]
            cells.append(", ".join(found) or "-")
        out.append(f"| {name} {build} | " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"


def table(figures, checks, full=True):
    """The Markdown tables: delays and capacitance, slews, leakage and energy, and the ngspice
    check, in full or as differences only."""
    def cell(f, key, kind):
        return f"{scaled(f[key[0]][key[1]], kind):.1f}" if key[1] in f[key[0]] else "never"

    out = ["| cell | input | corner | Y rise delay, kocgen (ps) | kit (ps) | Y fall delay, kocgen (ps) | kit (ps) | "
           "C in, kocgen (fF) | kit (fF) |", "|---|---|---|---|---|---|---|---|---|"]
    for name in CELLS:
        for pin in CELLS[name]["inputs"]:
            for corner in CORNERS:
                k, t = figures[(name, "kocgen", corner)], figures[(name, "kit", corner)]
                row = [name, pin, corner]
                for edge in EDGES:
                    row += [cell(k, ("delay", (pin, edge)), "delay"), cell(t, ("delay", (pin, edge)), "delay")]
                row += [f"{k['capacitance'][pin] * 1e15:.2f}", f"{t['capacitance'][pin] * 1e15:.2f}"]
                out.append("| " + " | ".join(row) + " |")
    out += ["", "| cell | corner | Y rise slew, kocgen (ps) | kit (ps) | Y fall slew, kocgen (ps) | kit (ps) | "
                "leakage, kocgen (pW) | kit (pW) | energy per cycle, kocgen (fJ) | kit (fJ) |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for name in CELLS:
        for corner in CORNERS:
            k, t = figures[(name, "kocgen", corner)], figures[(name, "kit", corner)]
            row = [name, corner]
            for edge in EDGES:
                row += [cell(k, ("slew", edge), "slew"), cell(t, ("slew", edge), "slew")]
            row += [f"{k['leakage'] * 1e12:.1f}", f"{t['leakage'] * 1e12:.1f}",
                    f"{k['energy'] * 1e15:.2f}", f"{t['energy'] * 1e15:.2f}"]
            out.append("| " + " | ".join(row) + " |")
    if not full:
        return "\n".join(out + ["", compact(checks)])
    out += ["", "| build | figure | bench | ngspice | difference | limit |", "|---|---|---|---|---|---|"]
    for (name, build), rows in checks.items():
        for figure, mine, sim, kind, limited in rows:
            if figure.startswith("energy of step"):
                continue
            out.append(f"| {name} {build} | {figure} | {scaled(mine, kind):.2f} {UNIT[kind]} | "
                       f"{scaled(sim, kind):.2f} {UNIT[kind]} | {difference(mine, sim) * 100:+.1f}% | "
                       + (f"{AGREEMENT[kind] * 100:.0f}% |" if limited else "none |"))
    return "\n".join(out) + "\n"


def spread(checks, build, kind, limited=True, slew_rows=None):
    """Least and greatest difference from ngspice of one kind of figure over one build's benches."""
    found = [difference(mine, sim) * 100 for (_, b), rows in checks.items() if b == build
             for name, mine, sim, k, lim in rows
             if k == kind and lim == limited and (slew_rows is None or ("with" in name) == slew_rows)]
    if not found:
        raise BenchError(f"no {kind} figure of the {build} builds was compared with ngspice")
    return f"{min(found):+.1f}% to {max(found):+.1f}%"


def section(tables, date, checks, slew, cpu):
    """The doc section: the bench, the tables and the run that made them."""
    held = [(f"{cell} {name.split(',')[0]}", difference(mine, sim) * 100) for (cell, build), rows in checks.items()
            if build == "kocgen" for name, mine, sim, kind, limited in rows if kind == "capacitance" and not limited]
    if not held:
        raise BenchError("no pin charge on a step that holds Y was compared with ngspice")
    pin, most = max(held, key=lambda h: abs(h[1]))
    delay = {build: spread(checks, build, "delay") for build in BUILDS}
    slews = {build: spread(checks, build, "slew", slew_rows=False) for build in BUILDS}
    lumped = {build: spread(checks, build, "slew", False, True) for build in BUILDS}
    energy = {build: spread(checks, build, "energy") for build in BUILDS}
    return f"""{HEADING}

Each C-element is timed against its kit build from "Area against the kit" on one bench. A kit
sg13g2_inv_1 drives each input, and the inputs of four sg13g2_inv_1 load Y. The drivers' own
inputs take {slew * 1e12:.1f} ps, the middle slew of the kit's grid, so each pin sees the edge of an
inv_1 rather than an ideal ramp. OpenSTA times every bench at both corners with the kit's
Liberty and build/lib/kocgen_CORNER.lib, and ngspice runs each bench once at {SPICE_CORNER}
on the extracted netlists.

OpenSTA breaks a kit build's loop at an arc of its own choice and does not take
set_disable_timing there, so each kit build is timed as an open-loop copy. The feedback input
of its o21ai_1 is fed from an input port of its own: u_keep/B1 (port u_keep_B1) in the builds
of C2_1 and C2R_1, and u_keep/A2 (port u_keep_A2) in that of ACP2_1. The pin's capacitance is
put back on Y with set_load, so Y carries the load of the closed loop. The copies are
benches/drive/CELL_kit_open.v, written by `python3 benches/drive.py --netlists`. They are kept
beside the bench because they are its circuit and not the input of a test, and a run fails if
they differ from what the script makes.

Each arc is timed from every state that the cell holds. The other inputs and the opened pin
are held at that state by case analysis, and the arcs from every pin that does not move are
disabled, because OpenSTA takes a pin's slew as the largest over all arcs into it, held ones
included. A kocgen cell's inputs are held only where its Liberty has more than one arc from the
pin for that edge of Y, so that `when` picks the arc of the state. A delay runs from the input pin's
50% point to Y's, and the table gives the slowest over the states (the script prints the state
of each). The Y slew is the slowest of its edge.

The input capacitance is the sum of the Liberty `capacitance` of the pins on the input net.
Leakage is the mean over the states that the cell holds, each the sum of the `leakage_power`
of every gate whose `when` holds. The drivers and the loads count in neither.

The energy per cycle is the internal energy of the steps A rise, B rise, A fall and B fall (B
rise, A rise, B fall and A fall for ACP2_1), with R low, in which Y rises and falls once. It is
read from the Liberty tables in Python with char/libread.py, not from OpenSTA's power report.
Each step adds the following:

- Every gate whose output moves adds the internal_power table of that arc, from the group whose
  `when` holds, at the slew that OpenSTA gives its input pin and at the load on its output net.
- Every input pin that moves while its gate's output holds adds the pin's own table. kocgen's
  pins have one, and the kit's have none.
- Every rise of a net inside a kit build (n1, n2 and the opened pin on Y) adds C VDD^2. The
  kit's Liberty books this as switching power, and a kocgen cell holds such nets inside.

The load on Y and the drivers' energy are left out.

{tables}
The ngspice check runs the cycle on the closed bench, with the build on a supply of its own.
The build comes from the netlists of `signoff extract` (build/extracted/CELL.spice, for the kit
cells too, which `make pytest` extracts first) and the inverters from the kit's netlist. Each driver's input is a straight ramp of
the same 20-80% slew, and an operating point with every input low gives the leakage.

The last table gives each bench's difference from ngspice, and the run prints both figures of
every point (build/drive/table.md holds them). The delays differ by {delay["kocgen"]} for
kocgen's cells and by {delay["kit"]} for the kit builds, so the kit's Liberty makes its builds
slower than ngspice finds them on the kit's own extracted cells. OpenSTA's Y slews differ by
{slews["kocgen"]} for kocgen's cells and by {slews["kit"]} for the kit builds. The four load
inverters draw more charge late in Y's edge than their Liberty capacitance gives, and with a
capacitor of that value in their place the slews differ by {lumped["kocgen"]} and by
{lumped["kit"]}. A pin's charge on a rise that holds Y depends on the other inputs ({pin}
differs by {most:+.1f}%), so only the pin whose rise moves Y is held to the limit. The energy per
cycle differs by {energy["kocgen"]} for kocgen's cells and by {energy["kit"]} for the kit
builds, whose Liberty gives no energy to an input that moves while its gate's output holds.

Run: `{COMMAND}`, {date}, {cpu:.0f} s of CPU.
"""


def write_doc(text, doc=DOC):
    """Put the section into the document: in place of its earlier text, or else just before the
    rules of the second review."""
    lines_ = Path(doc).read_text().splitlines(keepends=True)
    starts = [k for k, line in enumerate(lines_) if line.rstrip() == HEADING]
    if len(starts) > 1:
        raise BenchError(f"{doc}: {HEADING!r} stands {len(starts)} times")
    if starts:
        end = next((k for k in range(starts[0] + 1, len(lines_)) if lines_[k].startswith("## ")), None)
        if end is None:
            raise BenchError(f"{doc}: no heading after {HEADING!r}")
        lines_[starts[0]:end] = [text, "\n"]
    else:
        after = [k for k, line in enumerate(lines_) if line.rstrip() == NEXT_HEADING]
        if len(after) != 1:
            raise BenchError(f"{doc}: {NEXT_HEADING!r} stands {len(after)} times, not once")
        lines_[after[0]:after[0]] = [text, "\n"]
    Path(doc).write_text("".join(lines_))


def middle_slew(corner):
    """The middle input slew (s) of the kit's delay grid."""
    try:
        grid = kitlib.read(corner)["delay"]["index_1"]
    except kitlib.KitError as e:
        raise BenchError(str(e)) from None
    return grid[len(grid) // 2] * 1e-9


def run(out, kocgen_lib):
    figures, checks = {}, {}
    for corner in CORNERS:
        try:
            vdd = spice.corners()[corner]["vdd"]
        except spice.SpiceError as e:
            raise BenchError(str(e)) from None
        slew = middle_slew(corner)
        libraries = [kitlib.path(corner), Path(kocgen_lib) / f"kocgen_{corner}.lib"]
        print(f"drive: {corner}, driver input slew {slew * 1e12:.1f} ps, {LOADS} {DRIVER} on Y")
        library = Library(libraries)
        benches = [bench(cell, build, library, vdd) for cell in CELLS for build in BUILDS]
        found = corner_figures(corner, library, benches, slew, Path(out) / corner, libraries)
        for (cell, build), f in found.items():
            figures[(cell, build, corner)] = f
            for (pin, edge), when in sorted(f["worst"].items()):
                print(f"drive: {cell} {build} {corner}: {pin} -> Y {edge} is slowest from {when}")
        if corner != SPICE_CORNER:
            continue

        # Compare one point of each bench with ngspice
        for b in benches:
            print(f"drive: ngspice, {b['cell']} {b['build']} at {corner}")
            checks[(b["cell"], b["build"])] = spice_checks(
                b, statetable(library, b["cell"]), found[(b["cell"], b["build"])], slew,
                Path(out) / "spice" / f"{b['cell']}_{b['build']}")
    return figures, checks


def write_netlists():
    NETLISTS.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        _, port, text = open_copy(cell)
        committed(cell).write_text(text)
        print(f"drive: wrote {committed(cell).relative_to(ROOT)}, opened at {'/'.join(CELLS[cell]['cut'])}, "
              f"fed by {port}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--doc", action="store_true", help=f"write the tables into doc/cells.md, {HEADING[3:]}")
    ap.add_argument("--netlists", action="store_true", help="write the opened kit builds into benches/drive and stop")
    ap.add_argument("--lib", type=Path, default=KOCGEN_LIB, help="folder of kocgen_CORNER.lib")
    ap.add_argument("--out", type=Path, default=FOLDER, help="run folder")
    a = ap.parse_args(argv)
    try:
        if a.netlists:
            write_netlists()
            return 0
        started = time.time()
        figures, checks = run(a.out, a.lib)
        for line in lines(figures, checks):
            print(line)
        text = table(figures, checks)
        (a.out / "table.md").write_text(text)
        slew_of_run = middle_slew(SPICE_CORNER)
    except (BenchError, OSError) as e:
        print(f"drive: {e}", file=sys.stderr)
        return 1
    print(text, end="")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(u.ru_utime + u.ru_stime for u in usage)
    print(f"cpu_seconds = {cpu:.1f}")
    print(f"wall_seconds = {time.time() - started:.1f}")

    far = misses(checks)
    if far:
        print(f"drive: ngspice differs beyond the limit at {', '.join(far)}", file=sys.stderr)
        return 1
    if a.doc:
        try:
            write_doc(section(table(figures, checks, full=False), datetime.date.today().isoformat(), checks,
                              slew_of_run, cpu))
        except (BenchError, OSError) as e:
            print(f"drive: {e}", file=sys.stderr)
            return 1
        print(f"drive: wrote {HEADING[3:]} into {DOC.relative_to(ROOT)}")
    print("drive: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
