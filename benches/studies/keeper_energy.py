#!/usr/bin/env python3
"""Keeper energy: C2_1's energy by device, a keeper sweep and the keeper pick."""
import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import keeper_stall  # noqa: E402
from char import arcs, edge, kitlib, leakage, spice  # noqa: E402
from char.cells import CELLS  # noqa: E402

OUT = ROOT / "build" / "keeper_energy"
MODELS = spice.MODELS
STDCELL = spice.STDCELL

# Study corners: process, vdd, temperature. tt and ss are the locked corners, sf and fs run as
# the skewed-corner study does; the hold test takes each of them to 125 C.
CORNERS = {"tt": ("tt", 1.2, 25.0), "ss": ("ss", 1.08, 125.0), "sf": ("sf", 1.2, 25.0),
           "fs": ("fs", 1.2, 25.0)}
HOT = {name: (process, vdd, 125.0) for name, (process, vdd, _) in CORNERS.items()}
CHARACTERISED = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C"}

# Sweep
DRAWN = (0.15, 0.15, 0.50)
WIDTHS = [0.15, 0.22, 0.30, 0.45]
LENGTHS = [0.13, 0.18, 0.25, 0.35, 0.50, 0.70, 1.00, 1.20, 1.40, 1.70, 2.00]
GRID_INDEX = 3                  # the middle slew (0.3294 ns) and load (0.0648 pF) of the kit's 7 x 7 grid
CANDIDATES = 6                  # keepers tried in the pick, least energy first, before it gives up

# Limits
LEAST_MARGIN = 2.0
BALANCE = 0.03                  # the parts of the energy sum to its total within 3%
HOLD_TIME = 1e-6
HOLD_SHARE = 0.10               # a held node ends within 10% of its rail

# Crosstalk case: 40 fF to ground on Y, 30 fF to each of two aggressor nets
AGGRESSOR_AT, WATCH_END = 3e-9, 23e-9
GROUND_F, COUPLING_F = 40e-15, 30e-15

# ACP2_1 as redrawn: x pulled low by A and B in series, high by A alone
ACP2_1_STAGE = ["XMN1 x A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1",
                "XMN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1",
                "XMP1 x A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1"]

# Held states with the inputs in disagreement: the vector that sets the state, then the held one
HELD = {
    "C2_1": {"ports": ["A", "B", "Y"],
             "states": [("y1_ab10", {"A": 1, "B": 1}, {"A": 1, "B": 0}, 1),
                        ("y1_ab01", {"A": 1, "B": 1}, {"A": 0, "B": 1}, 1),
                        ("y0_ab10", {"A": 0, "B": 0}, {"A": 1, "B": 0}, 0),
                        ("y0_ab01", {"A": 0, "B": 0}, {"A": 0, "B": 1}, 0)]},
    "C2R_1": {"ports": ["A", "B", "R", "Y"],
              "states": [("y1_ab10", {"A": 1, "B": 1, "R": 0}, {"A": 1, "B": 0, "R": 0}, 1),
                         ("y1_ab01", {"A": 1, "B": 1, "R": 0}, {"A": 0, "B": 1, "R": 0}, 1),
                         ("y0_ab10", {"A": 0, "B": 0, "R": 0}, {"A": 1, "B": 0, "R": 0}, 0),
                         ("y0_ab01", {"A": 0, "B": 0, "R": 0}, {"A": 0, "B": 1, "R": 0}, 0)]},
    "ACP2_1": {"ports": ["A", "B", "Y"],
               "states": [("y1_ab10", {"A": 1, "B": 1}, {"A": 1, "B": 0}, 1),
                          ("y0_ab10", {"A": 0, "B": 0}, {"A": 1, "B": 0}, 0)]},
}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


PRINTING = threading.Lock()


def say(text):
    with PRINTING:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()


class StudyError(Exception):
    pass


class PastGrowth(StudyError):
    """Y still switches at the stall bench's widest keeper side."""


# Netlist editing

def number(text):
    """A SPICE number with its scale suffix."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip(), re.I)
    if not m:
        raise StudyError(f"{text!r} is no number")
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def body(text, cell):
    """Line indices of the subcircuit's header and its .ends."""
    lines = text.splitlines()
    start = next((n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)),
                 None)
    if start is None:
        raise StudyError(f"no .subckt {cell} in the netlist")
    end = next((n for n in range(start + 1, len(lines)) if lines[n].lower().startswith(".ends")), None)
    if end is None:
        raise StudyError(f".subckt {cell} never ends")
    return lines, start, end


def device(line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS line, or None for another
    element."""
    words = line.split()
    if len(words) < 6 or words[0][0].lower() not in "xm" or not words[5].startswith("sg13_lv_"):
        return None
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise StudyError(f"{words[0]}: the parameter {word!r} has no value")
        params[key.lower()] = value
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def role(dev):
    """keeper (gate Y, a channel end at x), inverter (gate x, a channel end at Y) or stage."""
    _, drain, gate, source, _, _, _ = dev
    if gate == "Y" and "x" in (drain, source):
        return "keeper"
    if gate == "x" and "Y" in (drain, source):
        return "inverter"
    return "stage"


def resize(text, cell, wn, wp, length):
    """The netlist with the keeper pair at wn, wp and length (um). Junction areas scale with the
    width and perimeters grow by twice its change, as a wider drawn device would give."""
    lines, start, end = body(text, cell)
    found = {}
    for n in range(start + 1, end):
        dev = device(lines[n])
        if dev is None or role(dev) != "keeper":
            continue
        name, drain, gate, source, bulk, model, params = dev
        kind = "nmos" if model == "sg13_lv_nmos" else "pmos" if model == "sg13_lv_pmos" else None
        if kind is None or kind in found:
            raise StudyError(f"{cell}: keeper device {name} is a second {kind or model}")
        found[kind] = name
        old = number(params.get("w", "0"))
        if old <= 0:
            raise StudyError(f"{cell}: keeper device {name} has no width")
        new = (wn if kind == "nmos" else wp) * 1e-6
        params["w"], params["l"] = f"{new * 1e6:.4g}u", f"{length:.4g}u"
        for key in ("ad", "as"):
            if key in params:
                params[key] = f"{number(params[key]) * new / old * 1e12:.6g}p"
        for key in ("pd", "ps"):
            if key in params:
                params[key] = f"{(number(params[key]) + 2 * (new - old)) * 1e6:.6g}u"
        lines[n] = " ".join([name, drain, gate, source, bulk, model] + [f"{k}={v}" for k, v in params.items()])
    if sorted(found) != ["nmos", "pmos"]:
        raise StudyError(f"{cell}: found the keeper devices {sorted(found.values())}, not one NMOS and one PMOS "
                         f"with gate Y and a channel end at x")
    return "\n".join(lines) + "\n"


def probed(text, cell):
    """The netlist with a 0 V source between each rail and every device end, bulk group and
    wiring capacitor group on it, and the probes as (source, rail, group)."""
    lines, start, end = body(text, cell)
    out, probes, shared = lines[:start + 1], [], set()
    for n in range(start + 1, end):
        words = lines[n].split()
        if not words or words[0].startswith("*"):
            out.append(lines[n])
            continue
        dev = device(lines[n])
        if dev is not None:
            name, drain, gate, source, bulk, model, _ = dev
            ends = [drain, source]
            for k, node in enumerate(ends):
                if node in ("VDD", "VSS"):
                    tag = f"{node.lower()}_{name.lower()}"
                    ends[k] = tag
                    probes.append((f"vp_{tag}", node, f"{role(dev)}:{name}"))
                    out.append(f"vp_{tag} {node} {tag} 0" if node == "VDD" else f"vp_{tag} {tag} {node} 0")
            if bulk in ("VDD", "VSS"):
                shared.add((bulk, "bulk"))
                bulk = f"{bulk.lower()}_bulk"
            out.append(" ".join([name, ends[0], gate, ends[1], bulk] + words[5:]))
            continue
        if words[0][0].lower() == "c":
            nodes = words[1:3]
            for k, node in enumerate(nodes):
                if node in ("VDD", "VSS"):
                    shared.add((node, "wire"))
                    nodes[k] = f"{node.lower()}_wire"
            out.append(" ".join([words[0]] + nodes + words[3:]))
            continue
        raise StudyError(f"{cell}: {words[0]} is no element the probes know")
    for rail, group in sorted(shared):
        tag = f"{rail.lower()}_{group}"
        probes.append((f"vp_{tag}", rail, group))
        out.append(f"vp_{tag} {rail} {tag} 0" if rail == "VDD" else f"vp_{tag} {tag} {rail} 0")
    out += lines[end:]
    return "\n".join(out) + "\n", probes


def exposed(text, cell):
    """The netlist with the cell's state node x as its last port, under the name CELL_x."""
    lines, start, _ = body(text, cell)
    words = lines[start].split()
    lines[start] = " ".join([words[0], f"{cell}_x"] + words[2:] + ["x"])
    return "\n".join(lines) + "\n"


def acp2_1_schematic(cdl):
    """ACP2_1 as redrawn, from its CDL: the state stage replaced, every device a kit subcircuit."""
    lines, start, end = body(cdl, "ACP2_1")
    kept = []
    for line in lines[start + 1:end]:
        dev = device("X" + line[1:]) if line[:1].upper() == "M" else None
        if dev is not None and role(dev) in ("keeper", "inverter"):
            kept.append("X" + line[1:])
    if len(kept) != 4:
        raise StudyError(f"ACP2_1's CDL gives {len(kept)} output inverter and keeper devices, not 4")
    header = lines[start].split()
    return "\n".join(["* ACP2_1 redrawn: x low through A and B in series, high through A alone (keeper_energy)",
                      " ".join([".subckt"] + header[1:])] + ACP2_1_STAGE + kept + [".ends ACP2_1"]) + "\n"


# Energy of the output edges

def header(process, vdd, temp, stdcell=False):
    lines = [f"* mos_{process}, {vdd:g} V, {temp:g} C", f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".temp {temp:g}", f".param vdd={vdd:g}"]
    if stdcell:
        lines.append(f".include {STDCELL}")
    return "\n".join(lines) + "\n"


def grid_point(slew_index=GRID_INDEX, load_index=GRID_INDEX):
    kit = kitlib.read(CHARACTERISED["tt"])
    return (kit["delay"]["index_1"][slew_index] * 1e-9, kit["delay"]["index_2"][load_index] * 1e-12,
            kit["thresholds"])


def parts(rising, charge, vdd, leak, load_energy):
    """The internal energy of one output edge by where it goes, from the probes' charges (C, from
    VDD into a device or from a device into VSS) by group. On a falling output x rises: what leaves
    through the keeper NMOS is contention, the output PMOS conducts only through the falling output
    inverter, and the stage and keeper PMOS charge x with the rest. On a rising output x falls: the
    keeper PMOS feeds the pull-down, the output NMOS conducts only crowbar current, and the output
    PMOS charges Y's own capacitance besides the load."""
    def q(group, rail):
        return sum(value for (g, r), value in charge.items() if g == group and r == rail)

    other = vdd * (q("bulk", "VDD") + q("wire", "VDD"))
    if not rising:
        keeper = vdd * q("keeper", "VSS")
        out = {"keeper": keeper, "inverter": vdd * q("inverter", "VDD"),
               "stage": vdd * (q("stage", "VDD") + q("keeper", "VDD")) - keeper, "output node": -load_energy}
    else:
        crowbar = vdd * q("inverter", "VSS")
        out = {"keeper": vdd * q("keeper", "VDD"), "inverter": crowbar, "stage": vdd * q("stage", "VDD"),
               "output node": vdd * q("inverter", "VDD") - crowbar - load_energy}
    out["rails"] = other
    out["leakage"] = -leak
    return out


def balanced(split, energy, where):
    """The sum of the parts, which must equal the characterisation's energy within BALANCE."""
    total = sum(split.values())
    if not math.isfinite(total) or abs(total - energy) > BALANCE * abs(energy):
        raise StudyError(f"{where}: the parts sum to {total:.4g} J against {energy:.4g} J")
    return total


def energy_run(folder, cell, pin, netlist_path, ports, corner, probes, quiet, slew_index=GRID_INDEX):
    """One characterisation sequence of a pin at a slew of the grid and its middle load, with each
    probe's charge over every arc step: records of each arc's energy, delay and parts."""
    slew, load, thresholds = grid_point(slew_index)
    vdd = spice.corners()[corner]["vdd"]
    drive = arcs.edge_drive(slew, edge.shape(), thresholds)
    sequence = cell.experiments[pin][-1]
    text, rows, names = arcs.deck(cell, pin, sequence, netlist_path, ports, corner, drive, [load], vdd)
    extra = []
    for s, row in enumerate(rows):
        if row["step"].pin != pin:
            continue
        for source, _, _ in probes:
            extra.append(f".meas tran e{s}_{source} integ i(v.xc0.{source}) from={row['start']:.6g} "
                         f"to={row['end']:.6g}")
            names.append(f"e{s}_{source}")
    text = text.replace("\n.tran ", "\n" + "\n".join(extra) + "\n.tran ", 1) if extra else text
    v = spice.run(folder, text, names)

    records = []
    for s, row in enumerate(rows):
        step = row["step"]
        if step.pin != pin:
            continue
        got, want = v[f"vy{s}_0"], row["after"]["Y"] * vdd
        if abs(got - want) > arcs.SETTLED * vdd:
            raise StudyError(f"{folder}: Y is {got:.3f} V, not {want:.2f} V, after step {s}")
        window = row["end"] - row["start"]
        supply = -vdd * v[f"q{s}_0"]
        leak = quiet(row["previous"]) * window
        charged = load * vdd * arcs.rise(row, "Y", v[f"uy{s}_0"], v[f"vy{s}_0"], v[f"wy{s}_0"])
        energy = supply - leak - charged
        charge = {}
        for source, rail, group in probes:
            key = (group.split(":")[0], rail)
            charge[key] = charge.get(key, 0.0) + v[f"e{s}_{source}"]
        split = parts(bool(step.value), charge, vdd, leak, charged)
        record = {"pin": pin, "edge": "rise" if step.value else "fall", "energy": energy, "supply": supply,
                  "leakage": leak, "load": charged, "parts": split, "sum": balanced(split, energy, folder)}
        for a, arc in enumerate(step.arcs):
            record["arc"] = arc.edge
            record["delay"] = v[f"d{s}_0_{a}"]
            record["slew"] = v[f"t{s}_0_{a}"]
        records.append(record)
    return records


def cell_energy(folder, cell, netlist, corner, slew_index=GRID_INDEX):
    """Leakage and the two pins' arcs of a netlist (text) at a characterised corner."""
    folder.mkdir(parents=True, exist_ok=True)
    text, probes = probed(netlist, cell.name)
    path = folder / f"{cell.name}.spice"
    path.write_text(text)
    ports = keeper_ports(text, cell.name)
    vdd = spice.corners()[corner]["vdd"]
    quiet = leakage.quiet(leakage.run(folder / "leakage", cell, path, ports, corner, vdd))
    out = []
    for pin in cell.inputs:
        out += energy_run(folder / f"pin_{pin}", cell, pin, path, ports, corner, probes, quiet, slew_index)
    return out


def keeper_ports(text, cell):
    lines, start, _ = body(text, cell)
    return lines[start].split()[2:]


def cycle(records):
    """Energy per cycle: a rising and a falling output edge of each pin, the mean over the pins."""
    per_pin = {}
    for r in records:
        per_pin.setdefault(r["pin"], {})[r["edge"]] = r["energy"]
    if not per_pin or any(set(edges) != {"rise", "fall"} for edges in per_pin.values()):
        raise StudyError(f"records miss an edge: {sorted((p, sorted(e)) for p, e in per_pin.items())}")
    return sum(e["rise"] + e["fall"] for e in per_pin.values()) / len(per_pin)


# Stall width of each keeper side

def stall(folder, cell, netlist, corner, side, drawn):
    """The bench's bisection of one keeper side: the total width (um) at which Y stalls, None where
    the drawn side already stalls."""
    process, vdd, temp = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    head = folder / "header.spice"
    head.write_text(header(process, vdd, temp))
    length = keeper_length(netlist, cell)
    count = iter(range(1000))

    def flips(total):
        return keeper_stall.switches(cell, side, total - drawn, length, vdd, folder / f"{side}_{next(count):02d}",
                                     head, netlist)
    try:
        return keeper_stall.bisect(flips, drawn)
    except keeper_stall.BenchError as e:
        if "already stalls" in str(e):
            return None
        if "still switches" in str(e):
            raise PastGrowth(f"{folder}: {e}") from None
        raise StudyError(f"{folder}: {e}") from None


def keeper_length(netlist, cell):
    lines, start, end = body(netlist, cell)
    lengths = {number(dev[6]["l"]) * 1e6 for dev in (device(line) for line in lines[start + 1:end])
               if dev is not None and role(dev) == "keeper"}
    if len(lengths) != 1:
        raise StudyError(f"{cell}: the keeper devices have the lengths {sorted(lengths)}, not one")
    return round(lengths.pop(), 6)


def margin(stalls, wn, wp):
    """The weaker side's stall width over its drawn width, from {"nmos": um, "pmos": um}; 0 where
    a side stalls as drawn."""
    values = []
    for side, drawn in (("nmos", wn), ("pmos", wp)):
        if side not in stalls:
            raise StudyError(f"no {side} stall width")
        values.append(0.0 if stalls[side] is None else stalls[side] / drawn)
    return min(values)


# Crosstalk and hold decks

def level(value):
    return "{vdd}" if value else "0"


def crosstalk_case(k, cell, first, held, y, target, aggressor, coupling, tag):
    """One bench: the inputs through kit inverters, the cell, 40 fF on Y and the coupling from the
    node under attack to two aggressor nets, each driven by a kit sg13g2_inv_4."""
    lines, nets = [], []
    for port in HELD[cell]["ports"][:-1]:
        a, b = 1 - first[port], 1 - held[port]
        name = f"{k}{port.lower()}"
        lines += [f"vi{name} i{name} 0 pwl(0 {level(a)} 1n {level(a)} 1.1n {level(b)})",
                  f"xd{name} p{name} i{name} vdd 0 sg13g2_inv_1"]
        nets.append(f"p{name}")
    node = f"y{k}" if target == "y" else f"x{k}"
    lines += [f"xc{k} {' '.join(nets)} y{k} vdd 0 x{k} {cell}_x", f"cg{k} y{k} 0 {GROUND_F:.6g}",
              f"cc{k}a {node} g{k}a {coupling:.6g}", f"cc{k}b {node} g{k}b {coupling:.6g}",
              f"xg{k}a g{k}a ag{aggressor[0]} vdd 0 sg13g2_inv_4", f"xg{k}b g{k}b ag{aggressor[0]} vdd 0 sg13g2_inv_4"]

    # Measure the held node's worst excursion and where both nodes end
    window = f"from={AGGRESSOR_AT:.6g} to={WATCH_END:.6g}"
    lines += [f".meas tran {tag}_xpeak {'max' if y else 'min'} v(x{k}) {window}",
              f".meas tran {tag}_xend find v(x{k}) at={WATCH_END:.6g}",
              f".meas tran {tag}_yend find v(y{k}) at={WATCH_END:.6g}",
              f".meas tran {tag}_ypre find v(y{k}) at={AGGRESSOR_AT - 0.1e-9:.6g}",
              f".meas tran {tag}_ypeak {'min' if y else 'max'} v(y{k}) {window}"]
    return lines


def crosstalk_deck(process, vdd, temp, netlists, couplings=(COUPLING_F,), targets=("y", "x")):
    """Each cell held in each state with A high and B low, a bench for each node under attack (Y,
    the pin, or x), each edge of the aggressors and each coupling to one aggressor net."""
    lines = ["C-element held state against two coupled aggressors (keeper_energy)",
             header(process, vdd, temp, stdcell=True)] + [f".include {p}" for p in netlists.values()]
    lines += ["vdd vdd 0 {vdd}",
              f"vagf agf 0 pwl(0 0 {AGGRESSOR_AT:.6g} 0 {AGGRESSOR_AT + 50e-12:.6g} {{vdd}})",
              f"vagr agr 0 pwl(0 {{vdd}} {AGGRESSOR_AT:.6g} {{vdd}} {AGGRESSOR_AT + 50e-12:.6g} 0)"]
    cases = []
    for cell in netlists:
        for state, first, held, y in HELD[cell]["states"]:
            if not state.endswith("ab10"):
                continue
            for target in targets:
                for aggressor in ("fall", "rise"):
                    for coupling in couplings:
                        tag = f"{cell.lower()}_{state}_{target}_{aggressor}"
                        if len(couplings) > 1:
                            tag += f"_c{coupling * 1e15:g}".replace(".", "p")
                        lines += crosstalk_case(len(cases), cell, first, held, y, target, aggressor, coupling, tag)
                        cases.append({"tag": tag, "cell": cell, "state": state, "target": target,
                                      "aggressor": aggressor, "y": y, "coupling": 2 * coupling})
    lines += [f".tran 1p {WATCH_END + 0.1e-9:.6g} 0 5p", ".end"]
    names = [f"{c['tag']}_{m}" for c in cases for m in ("xpeak", "xend", "yend", "ypre", "ypeak")]
    return "\n".join(lines) + "\n", cases, names


def held_sources(k, cell, source):
    """Sources on case k's inputs, each given by source(port); the source lines and the nets."""
    lines, nets = [], []
    for port in HELD[cell]["ports"][:-1]:
        net = f"p{k}{port.lower()}"
        lines.append(f"v{k}{port.lower()} {net} 0 {source(port)}")
        nets.append(net)
    return lines, nets


def hold_deck(process, vdd, temp, netlists):
    """Each cell set by agreeing inputs, then held by disagreeing ones for HOLD_TIME."""
    end = 1.1e-9 + HOLD_TIME
    lines = ["C-element held state against leakage (keeper_energy)", header(process, vdd, temp)]
    lines += [f".include {p}" for p in netlists.values()] + ["vdd vdd 0 {vdd}"]
    cases = []
    for cell in netlists:
        for state, first, held, y in HELD[cell]["states"]:
            k = len(cases)
            tag = f"{cell.lower()}_{state}"
            sources, nets = held_sources(
                k, cell, lambda port: f"pwl(0 {level(first[port])} 1n {level(first[port])} 1.05n {level(held[port])})")
            lines += sources
            lines.append(f"xc{k} {' '.join(nets)} y{k} vdd 0 x{k} {cell}_x")
            lines += [f".meas tran {tag}_xend find v(x{k}) at={end:.6g}",
                      f".meas tran {tag}_yend find v(y{k}) at={end:.6g}"]
            cases.append({"tag": tag, "cell": cell, "state": state, "y": y})
    lines += [f".tran 100p {end + 1e-9:.6g}", ".end"]
    names = [f"{c['tag']}_{m}" for c in cases for m in ("xend", "yend")]
    return "\n".join(lines) + "\n", cases, names


def hold_op_deck(process, vdd, temp, netlists):
    """The held states as operating points: the disagreeing inputs at DC, x and Y set near their
    held levels."""
    lines = ["C-element held state, operating point (keeper_energy)", header(process, vdd, temp)]
    lines += [f".include {p}" for p in netlists.values()] + ["vdd vdd 0 {vdd}"]
    cases, prints = [], []
    for cell in netlists:
        for state, _, held, y in HELD[cell]["states"]:
            k = len(cases)
            tag = f"{cell.lower()}_{state}"
            sources, nets = held_sources(k, cell, lambda port: level(held[port]))
            lines += sources
            lines += [f"xc{k} {' '.join(nets)} y{k} vdd 0 x{k} {cell}_x", f".nodeset v(x{k})={level(1 - y)}",
                      f".nodeset v(y{k})={level(y)}"]
            prints.append(f"let {tag}_xop = v(x{k})")
            cases.append({"tag": tag, "cell": cell, "state": state, "y": y})
    lines += [".control", "op"] + prints + ["print " + " ".join(f"{c['tag']}_xop" for c in cases), ".endc", ".end"]
    return "\n".join(lines) + "\n", cases, [f"{c['tag']}_xop" for c in cases]


def near_rail(value, high, vdd, share=HOLD_SHARE):
    return abs(value - (vdd if high else 0.0)) <= share * vdd


def judge_crosstalk(cases, v, vdd):
    """Each case survives when x never crosses mid-rail and both x and Y end within 10% of their
    held rails."""
    out = []
    for c in cases:
        x_high = not c["y"]
        peak, x_end, y_end, y_peak = (v[f"{c['tag']}_{m}"] for m in ("xpeak", "xend", "yend", "ypeak"))
        crossed = peak < vdd / 2 if x_high else peak > vdd / 2
        ok = not crossed and near_rail(x_end, x_high, vdd) and near_rail(y_end, c["y"], vdd)
        out.append(dict(c, xpeak=peak, xend=x_end, yend=y_end, ypeak=y_peak, ok=ok))
    return out


def judge_hold(cases, v, vdd):
    out = []
    for c in cases:
        x_end, y_end = v[f"{c['tag']}_xend"], v[f"{c['tag']}_yend"]
        out.append(dict(c, xend=x_end, yend=y_end, ok=near_rail(x_end, not c["y"], vdd)))
    return out


# Picking

def pick(rows, least=LEAST_MARGIN):
    """The keeper of least energy per cycle whose every check passes: the rows sorted by energy
    (a missing energy is a stalled keeper and never a pick) and the first whose margins at every
    corner reach `least` and whose crosstalk and hold checks hold. Rows name each check; a check
    that was not run (None) stops the pick, since an unrun check is never a pass."""
    ranked = sorted((r for r in rows if r.get("energy") is not None), key=lambda r: (r["energy"], r["l"], r["wn"]))
    for r in ranked:
        margins = r.get("margins")
        if not margins:
            raise StudyError(f"keeper {r['wn']}/{r['wp']}/{r['l']} has no margins")
        if min(margins.values()) < least:
            continue
        for check in ("crosstalk", "hold"):
            if r.get(check) is None:
                return None, r
        if r["crosstalk"] and r["hold"]:
            return r, None
    return None, None


# Runs

class Runner:
    def __init__(self, workers):
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)

    def map(self, function, jobs):
        futures = [self.pool.submit(function, *job) for job in jobs]
        try:
            return [f.result() for f in futures]
        except BaseException:
            # Stop the queued runs, so that a failed study ends now
            for f in futures:
                f.cancel()
            raise


def energy_job(w, length, corner, base, out, slew_index=GRID_INDEX):
    wn, wp = w
    cell = CELLS["C2_1"]
    netlist = resize(base, "C2_1", wn, wp, length)
    folder = out / "energy" / f"w{wn:.2f}_{wp:.2f}_l{length:.2f}" / f"{corner}_s{slew_index}"
    try:
        records = cell_energy(folder, cell, netlist, CHARACTERISED[corner], slew_index)
    except (StudyError, spice.SpiceError) as e:
        # Y that never switches leaves a delay unmeasured or an output off its rail; the pick
        # checks each such keeper against its stall widths
        if "after step" in str(e) or "out of interval" in str(e):
            say(f"energy {wn:.2f}/{wp:.2f}/{length:.2f} {corner} slew {slew_index}: Y does not switch")
            return {"error": str(e)}
        raise
    say(f"energy {wn:.2f}/{wp:.2f}/{length:.2f} {corner} slew {slew_index}: {cycle(records) * 1e15:.2f} fJ a cycle")
    return {"records": records, "cycle": cycle(records)}


def kit_netlist(variant):
    """The kit build, nand2_1 of A and B, o21ai_1 of A, B and Y, nand2_1 of the two: on the kit's
    schematic cells, or on their extracted netlists renamed beside them."""
    suffix = "" if variant == "schematic" else "_extracted"
    text = ""
    if variant == "extracted":
        for name in ("sg13g2_nand2_1", "sg13g2_o21ai_1"):
            path = ROOT / "build" / "extracted" / f"{name}.spice"
            cell_text = path.read_text()
            if not re.search(rf"^\.subckt\s+{name}\s", cell_text, re.M | re.I):
                raise StudyError(f"{path}: no subcircuit {name}")
            cell_text = re.sub(rf"^(\.subckt\s+){name}(\s)", rf"\g<1>{name}_extracted\2", cell_text, flags=re.M | re.I)
            text += re.sub(rf"^(\.ends)\b.*$", r"\1", cell_text, flags=re.M | re.I) + "\n"
    return text + (f".subckt KITC2 A B Y VDD VSS\nxn1 n1 A B VDD VSS sg13g2_nand2_1{suffix}\n"
                   f"xo n2 A B Y VDD VSS sg13g2_o21ai_1{suffix}\nxn2 Y n1 n2 VDD VSS sg13g2_nand2_1{suffix}\n"
                   ".ends KITC2\n")


def arc_records(folder, cell, path, ports, corner, slew_index=GRID_INDEX):
    """Each pin's last sequence through the characterisation's arcs.run at one grid point."""
    vdd = spice.corners()[corner]["vdd"]
    quiet = leakage.quiet(leakage.run(folder / "leakage", cell, path, ports, corner, vdd))
    slew, load, thresholds = grid_point(slew_index)
    drive = arcs.edge_drive(slew, edge.shape(), thresholds)
    records = []
    for pin in cell.inputs:
        for r in arcs.run(folder / f"pin_{pin}", cell, pin, cell.experiments[pin][-1], path, ports, corner, drive,
                          [load], vdd, quiet):
            for arc in r["arcs"]:
                records.append({"pin": pin, "edge": r["edge"], "energy": r["energy"], "delay": arc["delay"],
                                "arc": arc["edge"]})
    return records


def kit_job(corner, out, variant="schematic", slew_index=GRID_INDEX):
    folder = out / "kit" / variant / f"{corner}_s{slew_index}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "KITC2.spice"
    path.write_text(kit_netlist(variant))
    cell = dataclasses.replace(CELLS["C2_1"], name="KITC2", inner={})
    records = arc_records(folder, cell, path, ["A", "B", "Y", "VDD", "VSS"], CHARACTERISED[corner], slew_index)
    say(f"kit build, {variant} cells, {corner} slew {slew_index}: {cycle(records) * 1e15:.2f} fJ a cycle")
    return {"records": records, "cycle": cycle(records)}


def char_check_job(corner, base_path, out):
    """The drawn keeper through the characterisation's own arcs.run, without probes."""
    ports = keeper_ports(Path(base_path).read_text(), "C2_1")
    return arc_records(out / "check" / corner, CELLS["C2_1"], base_path, ports, CHARACTERISED[corner])


def stall_job(cell, length, corner, side, base, out, drawn=0.15):
    """The stall width of one side at one length. A long keeper's PMOS side can stall past the
    bench's 64 times 0.15 um, so the bisection then starts again from a keeper 8 times as wide:
    the total width that stalls does not hang on the drawn width."""
    for width in (drawn, drawn * 8):
        netlist = resize(base, cell, width, width, length)
        folder = out / "stall" / cell / f"l{length:.2f}_w{width:.2f}" / corner
        try:
            value = stall(folder, cell, netlist, corner, side, width)
        except PastGrowth as e:
            say(f"stall {cell} l={length:.2f} {corner} {side}: past {width * keeper_stall.GROWTH:.1f} um")
            last = e
            continue
        shown = "stalls as drawn" if value is None else f"{value:.4f} um"
        say(f"stall {cell} l={length:.2f} {corner} {side}: {shown}")
        return value
    raise last


def single_job(cell, length, corner, width, base, out):
    """Whether Y still switches against a single drawn NMOS keeper side of this width, with no
    device added: the stall bench's added device is narrower than the kit's least width wherever
    the stall width is within 0.15 um of the drawn one."""
    process, vdd, temp = CORNERS[corner]
    folder = out / "single" / cell / f"l{length:.2f}_w{width:.2f}" / corner
    folder.mkdir(parents=True, exist_ok=True)
    head = folder / "header.spice"
    head.write_text(header(process, vdd, temp))
    netlist = resize(base, cell, width, width, length)
    flips = keeper_stall.switches(cell, "nmos", 0.0, length, vdd, folder / "run", head, netlist)
    say(f"single {cell} l={length:.2f} {corner} nmos {width:.2f} um: {'switches' if flips else 'stalls'}")
    return flips


def keeper_netlists(folder, bases, keeper):
    """Each cell's netlist with this keeper and its state node exposed, written into folder."""
    wn, wp, length = keeper
    folder.mkdir(parents=True, exist_ok=True)
    netlists = {}
    for cell, base in bases.items():
        path = folder / f"{cell}_x.spice"
        path.write_text(exposed(resize(base, cell, wn, wp, length), cell))
        netlists[cell] = path
    return netlists


def checks_job(kind, corner, keeper, bases, out, **options):
    wn, wp, length = keeper
    process, vdd, temp = (CORNERS if kind != "hold" else HOT)[corner]
    folder = out / kind / f"w{wn:.2f}_{wp:.2f}_l{length:.2f}" / corner
    netlists = keeper_netlists(folder, bases, keeper)
    deck = hold_deck if kind == "hold" else crosstalk_deck
    text, cases, names = deck(process, vdd, temp, netlists, **options)
    v = spice.run(folder, text, names)
    judged = (judge_hold if kind == "hold" else judge_crosstalk)(cases, v, vdd)
    for c in judged:
        c["corner"] = corner
    say(f"{kind} {wn:.2f}/{wp:.2f}/{length:.2f} {corner}: {sum(c['ok'] for c in judged)} of {len(judged)} hold")
    return judged


def hold_op_job(corner, keeper, bases, out):
    wn, wp, length = keeper
    process, vdd, temp = HOT[corner]
    folder = out / "hold_op" / f"w{wn:.2f}_{wp:.2f}_l{length:.2f}" / corner
    netlists = keeper_netlists(folder, bases, keeper)
    text, cases, names = hold_op_deck(process, vdd, temp, netlists)
    v = spice.run(folder, text, names)
    return [dict(c, xop=v[f"{c['tag']}_xop"]) for c in cases]


def table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    lines += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return "\n".join(lines)


def fj(value):
    return "stalls" if value is None else f"{value * 1e15:.2f}"


def ps(value):
    return f"{value * 1e12:.1f}"


def delays(records):
    """Delay of each pin and output edge, as pin plus edge (A rise, ...)."""
    return {f"{r['pin']} {r['edge']}": r["delay"] for r in records}


def tables(results):
    """The study's figures as Markdown tables."""
    out = []
    keepers = results["keepers"]
    drawn = keepers[f"{DRAWN[0]}/{DRAWN[1]}/{DRAWN[2]}"]

    # Energy by part, the drawn keeper and the chosen one
    names = ["keeper", "inverter", "stage", "output node", "rails", "leakage"]
    columns = [(corner, pin, e) for corner in CHARACTERISED for pin in ("A", "B") for e in ("fall", "rise")]
    shown = [("drawn", drawn)]
    if results.get("chosen"):
        shown.append(("chosen", keepers[results["chosen"]["key"]]))
    for title, k in shown:
        found = {(c, r["pin"], r["edge"]): r for c in CHARACTERISED for r in k[c]["records"]}
        rows = []
        for name in names + ["sum", "energy"]:
            rows.append([name] + [fj(found[key]["parts"][name] if name in names else found[key][name])
                                  for key in columns])
        out += [f"Energy by part (fJ), {title} keeper {k['wn']}/{k['wp']}/{k['l']}", "",
                table(["part"] + [f"{c} {p} {e}" for c, p, e in columns], rows), ""]

    # Characterisation check
    rows = []
    for corner in CHARACTERISED:
        mine = {(r["pin"], r["edge"]): r for r in drawn[corner]["records"]}
        for r in results["check"][corner]:
            m = mine[(r["pin"], r["edge"])]
            rows.append([corner, r["pin"], r["edge"], fj(r["energy"]), fj(m["energy"]), ps(r["delay"]), ps(m["delay"])])
    out += ["Drawn keeper against arcs.run on the unprobed netlist", "",
            table(["corner", "pin", "Y edge", "arcs.run (fJ)", "probed (fJ)", "arcs.run (ps)", "probed (ps)"], rows), ""]

    # Sweep
    rows = []
    for k in keepers.values():
        row = [k["wn"], k["l"]]
        for corner in CHARACTERISED:
            row.append(fj(None if "error" in k[corner] else k[corner]["cycle"]))
        for corner in CHARACTERISED:
            d = {} if "error" in k[corner] else delays(k[corner]["records"])
            row += [ps(d[n]) if n in d else "-" for n in ("A rise", "A fall", "B rise", "B fall")]
        margins = [r for r in results["rows"] if r["key"] == f"{k['wn']}/{k['wp']}/{k['l']}"][0]["margins"]
        worst = min((v, c) for c, v in margins.items() if c.startswith("C2_1/"))
        row += [f"{worst[0]:.2f}", worst[1].split("/")[1]]
        rows.append(row)
    heads = ["w (um)", "l (um)", "E tt (fJ)", "E ss (fJ)"]
    heads += [f"{c} {n} (ps)" for c in CHARACTERISED for n in ("A rise", "A fall", "B rise", "B fall")]
    out += ["Sweep on C2_1 (wn = wp = w)", "", table(heads + ["margin", "at"], rows), ""]

    # Stall widths
    rows = []
    for key, sides in sorted(results["stall"].items()):
        cell, length, corner = key.split("/")
        rows.append([cell, length, corner] + [("stalls" if sides.get(s) is None else f"{sides[s]:.4f}")
                                              if s in sides else "-" for s in ("nmos", "pmos")])
    out += ["Stall width of each keeper side (um), drawn 0.15 um", "",
            table(["cell", "l (um)", "corner", "NMOS side", "PMOS side"], rows), ""]

    # Kit build
    rows = []
    for variant, by_corner in results["kit"].items():
        for corner, k in by_corner.items():
            d = delays(k["records"])
            rows.append([variant, corner, fj(k["cycle"])] + [ps(d[n]) for n in ("A rise", "A fall", "B rise", "B fall")])
    out += ["Kit build", "", table(["cells", "corner", "E (fJ)", "A rise (ps)", "A fall (ps)", "B rise (ps)",
                                    "B fall (ps)"], rows), ""]

    # Pick
    rows = []
    for r in results["rows"]:
        if r.get("crosstalk") is None:
            continue
        worst = {cell: min(v for c, v in r["margins"].items() if c.startswith(cell + "/"))
                 for cell in ("C2_1", "C2R_1", "ACP2_1")}
        rows.append([r["wn"], r["l"], fj(r["energy"])] + [f"{worst[c]:.2f}" for c in worst]
                    + [r["crosstalk"], r["hold"]])
    out += ["Keepers tried in the pick", "", table(["w (um)", "l (um)", "E tt (fJ)", "C2_1 margin", "C2R_1 margin",
                                                    "ACP2_1 margin", "crosstalk on Y", "hold"], rows), ""]
    for r in results["rows"]:
        for kind in ("crosstalk_cases", "hold_cases"):
            if r.get(kind):
                rows = [[c["corner"], c["cell"], c["state"], c.get("target", ""), c.get("aggressor", ""),
                         f"{c.get('ypeak', float('nan')):.3f}", f"{c.get('xpeak', float('nan')):.3f}",
                         f"{c['xend']:.3f}", f"{c['yend']:.3f}", c["ok"]] for c in r[kind]]
                out += [f"{kind} of {r['wn']}/{r['wp']}/{r['l']}", "",
                        table(["corner", "cell", "state", "node", "aggressors", "Y peak", "x peak", "x end", "Y end",
                               "holds"], rows), ""]

    # Extras
    for title, key in (("Energy per cycle across the slews, middle load (fJ)", "slews"),):
        if key in results:
            rows = [[name, corner] + [fj(v) for v in values] for (name, corner, values) in results[key]]
            out += [title, "", table(["build", "corner"] + [f"slew {i}" for i in range(7)], rows), ""]
    if "x_coupling" in results:
        rows = [[c["keeper"], c["corner"], c["cell"], c["state"], c["aggressor"], f"{c['coupling'] * 1e15:g}",
                 f"{c['xpeak']:.3f}", f"{c['xend']:.3f}", c["ok"]] for c in results["x_coupling"]]
        out += ["Coupling onto x", "", table(["keeper", "corner", "cell", "state", "aggressors", "coupling (fF)",
                                              "x peak", "x end", "holds"], rows), ""]
    for key in ("wide_check", "single_check"):
        if key in results:
            out += [f"{key}: " + ", ".join(f"{k} {v}" for k, v in results[key].items()), ""]
    if "hold_op" in results:
        rows = [[c["corner"], c["cell"], c["state"], f"{c['xop']:.6f}", f"{c['xend']:.6f}"] for c in results["hold_op"]]
        out += ["Held x, operating point against the 1 us transient (V)", "",
                table(["corner", "cell", "state", "op", "transient"], rows), ""]
    return "\n".join(out) + "\n"


def save(results, out):
    (out / "results.json").write_text(json.dumps(results, indent=1, default=str) + "\n")


def candidate_rows(results):
    """A row of each keeper of the sweep. A keeper whose output did not switch in the energy run
    must also stall in the bench, at tt or ss, or the study stops."""
    rows = []
    for key, k in results["keepers"].items():
        energy = None if "error" in k["tt"] or "error" in k["ss"] else k["tt"]["cycle"]
        margins = {f"C2_1/{c}": margin(results["stall"][f"C2_1/{k['l']}/{c}"], k["wn"], k["wp"]) for c in CORNERS}
        for corner in CHARACTERISED:
            if "error" in k[corner] and margins[f"C2_1/{corner}"] >= 1.0:
                raise StudyError(f"keeper {key} at {corner}: the energy run failed ({k[corner]['error']}), yet the "
                                 f"bench finds a margin of {margins[f'C2_1/{corner}']:.2f}")
        rows.append({"key": key, "wn": k["wn"], "wp": k["wp"], "l": k["l"], "energy": energy, "margins": margins,
                     "crosstalk": None, "hold": None})
    return rows


def try_candidate(runner, results, row, bases, out):
    """Margins of C2R_1 and ACP2_1, then the crosstalk and hold checks of all three cells."""
    keeper = (row["wn"], row["wp"], row["l"])
    for cell in ("C2R_1", "ACP2_1"):
        jobs = [(cell, row["l"], corner, side, bases[cell], out) for corner in CORNERS for side in ("nmos", "pmos")
                if side not in results["stall"].get(f"{cell}/{row['l']}/{corner}", {})]
        for job, value in zip(jobs, runner.map(stall_job, jobs)):
            results["stall"].setdefault(f"{cell}/{job[1]}/{job[2]}", {})[job[3]] = value
        for corner in CORNERS:
            row["margins"][f"{cell}/{corner}"] = margin(results["stall"][f"{cell}/{row['l']}/{corner}"],
                                                        row["wn"], row["wp"])
    judged = runner.map(checks_job, [(kind, corner, keeper, bases, out) for kind in ("crosstalk", "hold")
                                     for corner in CORNERS])
    row["crosstalk_cases"] = [c for cases in judged[:len(CORNERS)] for c in cases]
    row["hold_cases"] = [c for cases in judged[len(CORNERS):] for c in cases]

    # x under 60 fF of coupling is reported; only the pin's cases gate the pick
    row["crosstalk"] = all(c["ok"] for c in row["crosstalk_cases"] if c["target"] == "y")
    row["hold"] = all(c["ok"] for c in row["hold_cases"])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workers", type=int, default=4)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--also", action="append", default=[], metavar="WN/WP/L",
                    help="a keeper of the sweep to check in full beside the pick")
    a = ap.parse_args(argv)
    out = a.out
    began = time.time()
    out.mkdir(parents=True, exist_ok=True)
    os.environ["OMP_NUM_THREADS"] = "1"
    runner = Runner(a.workers)
    results = {"keepers": {}, "stall": {}}
    try:
        # Read the netlists
        bases = {cell: (ROOT / "build" / "extracted" / f"{cell}.spice").read_text() for cell in ("C2_1", "C2R_1")}
        acp = out / "ACP2_1_redrawn.spice"
        acp.write_text(acp2_1_schematic((ROOT / "cells" / "ACP2_1" / "ACP2_1.cdl").read_text()))
        bases["ACP2_1"] = acp.read_text()
        for cell, text in bases.items():
            keeper_length(text, cell)

        # Check the probed deck against the characterisation's own run; the kit build
        say("== characterisation check and kit build")
        base_path = ROOT / "build" / "extracted" / "C2_1.spice"
        results["check"] = dict(zip(CHARACTERISED, runner.map(char_check_job, [(c, base_path, out)
                                                                               for c in CHARACTERISED])))
        results["kit"] = {}
        for variant in ("extracted", "schematic"):
            results["kit"][variant] = dict(zip(CHARACTERISED, runner.map(kit_job, [(c, out, variant)
                                                                                   for c in CHARACTERISED])))

        # Sweep C2_1's energy and delay
        say("== energy sweep")
        jobs = [((w, w), length, corner, bases["C2_1"], out) for length in LENGTHS for w in WIDTHS
                for corner in CHARACTERISED]
        for job, value in zip(jobs, runner.map(energy_job, jobs)):
            (wn, wp), length, corner = job[:3]
            results["keepers"].setdefault(f"{wn}/{wp}/{length}", {"wn": wn, "wp": wp, "l": length})[corner] = value

        # Bisect C2_1's stall widths once a length: the stall width does not hang on the drawn width
        say("== stall widths of C2_1")
        jobs = [("C2_1", length, corner, side, bases["C2_1"], out) for length in LENGTHS for corner in CORNERS
                for side in ("nmos", "pmos")]
        for job, value in zip(jobs, runner.map(stall_job, jobs)):
            results["stall"].setdefault(f"C2_1/{job[1]}/{job[2]}", {})[job[3]] = value
        wide = runner.map(stall_job, [("C2_1", DRAWN[2], "tt", "nmos", bases["C2_1"], out, 0.30)])[0]
        results["wide_check"] = {"drawn": 0.30, "l": DRAWN[2], "corner": "tt", "side": "nmos", "stall": wide}
        narrow = results["stall"]["C2_1/0.13/tt"]["nmos"]
        results["single_check"] = {"l": 0.13, "corner": "tt", "stall": narrow, "drawn": 0.30,
                                   "switches": runner.map(single_job, [("C2_1", 0.13, "tt", 0.30, bases["C2_1"], out)])[0]}
        save(results, out)

        # Pick, least energy first; each candidate's other cells and checks run as it comes up
        say("== pick")
        rows = candidate_rows(results)
        results["rows"] = rows
        chosen = None
        for _ in range(CANDIDATES):
            chosen, pending = pick(rows)
            if chosen is not None or pending is None:
                break
            try_candidate(runner, results, pending, bases, out)
        else:
            chosen, _ = pick(rows)
        results["chosen"] = chosen
        save(results, out)
        if chosen is None:
            print("keeper_energy: no keeper of the sweep passes every check", file=sys.stderr)
            (out / "tables.md").write_text(tables(results))
            return 1
        keeper = (chosen["wn"], chosen["wp"], chosen["l"])
        say(f"chosen_wn_um = {keeper[0]}")
        say(f"chosen_wp_um = {keeper[1]}")
        say(f"chosen_l_um = {keeper[2]}")

        # The drawn keeper's checks, and those of any other keeper asked for, for comparison
        say("== the drawn keeper's checks and --also")
        drawn_row = next(r for r in rows if (r["wn"], r["wp"], r["l"]) == DRAWN)
        others = [drawn_row]
        for text in a.also:
            found = [r for r in rows if r["key"] == text]
            if not found:
                raise StudyError(f"--also {text}: no such keeper in the sweep (WN/WP/L as in {rows[0]['key']})")
            others += found
        for r in others:
            if r.get("crosstalk") is None:
                try_candidate(runner, results, r, bases, out)

        # Energy across the slews: the drawn and chosen keepers and the kit build
        say("== slews")
        jobs, names = [], []
        for name, k in (("drawn", DRAWN), ("chosen", keeper)):
            for corner in CHARACTERISED:
                jobs.append((energy_job, ((k[0], k[1]), k[2], corner, bases["C2_1"], out)))
                names.append((name, corner))
        for corner in CHARACTERISED:
            jobs.append((kit_job, (corner, out, "extracted")))
            names.append(("kit build", corner))
        flat = [(function, args + (i,)) for function, args in jobs for i in range(7)]
        values = runner.map(lambda function, args: function(*args), flat)
        results["slews"] = [(name, corner, [None if "error" in v else v["cycle"] for v in values[n * 7:(n + 1) * 7]])
                            for n, (name, corner) in enumerate(names)]

        # Coupling onto x, each size of coupling, the chosen and drawn keepers
        say("== coupling onto x")
        couplings = tuple(c * 1e-15 for c in (0.5, 1, 2, 5, 10, 30))
        results["x_coupling"] = []
        for k in (keeper, DRAWN):
            cases = runner.map(lambda corner, k=k: checks_job("xcoupling", corner, k, {"C2_1": bases["C2_1"]}, out,
                                                              couplings=couplings, targets=("x",)),
                               [(c,) for c in CHARACTERISED])
            for c in (c for corner_cases in cases for c in corner_cases):
                results["x_coupling"].append(dict(c, keeper=f"{k[0]}/{k[1]}/{k[2]}"))

        # Check the held x of the chosen keeper against an operating point
        say("== hold, operating point")
        results["hold_op"] = []
        for corner, ops in zip(HOT, runner.map(hold_op_job, [(corner, keeper, bases, out) for corner in HOT])):
            ends = {(c["cell"], c["state"]): c["xend"] for c in chosen["hold_cases"] if c["corner"] == corner}
            for c in ops:
                results["hold_op"].append(dict(c, corner=corner, xend=ends[(c["cell"], c["state"])]))
    except (StudyError, spice.SpiceError, leakage.LeakageError, arcs.ArcError, kitlib.KitError, edge.EdgeError,
            keeper_stall.BenchError, OSError) as e:
        print(f"keeper_energy: {e}", file=sys.stderr)
        save(results, out)
        return 1
    save(results, out)
    (out / "tables.md").write_text(tables(results))

    # Report the figures that chose the keeper
    print(f"ngspice_runs = {sum(1 for p in out.rglob('run.log') if p.stat().st_mtime >= began)}")
    print(f"study_seconds = {time.time() - began:.0f}")
    print(f"chosen_energy_tt_fj = {chosen['energy'] * 1e15:.3f}")
    print(f"chosen_energy_ss_fj = {results['keepers'][chosen['key']]['ss']['cycle'] * 1e15:.3f}")
    print(f"drawn_energy_tt_fj = {drawn_row['energy'] * 1e15:.3f}")
    for corner in CHARACTERISED:
        print(f"kit_energy_{corner}_fj = {results['kit']['extracted'][corner]['cycle'] * 1e15:.3f}")
    for name, value in sorted(chosen["margins"].items()):
        print(f"margin_{name.replace('/', '_')} = {value:.3f}")
    ss = results["stall"][f"C2_1/{chosen['l']}/ss"]["nmos"]
    print(f"chosen_stall_nmos_ss_um = {ss:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
