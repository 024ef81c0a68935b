# Delay, slew, energy and pin charge of every arc of one driven pin

from pathlib import Path

from . import cells as cellmodel
from . import spice
from . import ramp as driver_ramps
from .ramp import instance, level

SIDE_EDGE = 10e-12
LEAD = 0.5e-9
SETTLE = 1e-9
SETTLED = 0.02              # an output ends its step within 2% of its rail


class ArcError(Exception):
    pass


def settle(cell, load):
    return SETTLE + cell.settle_per_farad * load


def timeline(cell, pin, sequence, ramps, load):
    """Start and end of every step, and the output levels that the statetable gives after it."""
    start, steps = sequence
    vector = dict(start)
    outs, state = cellmodel.outputs_after(cell, [vector])
    if None in outs.values():
        raise ArcError(f"{cell.name}: the start {vector} leaves an output unknown")
    t = LEAD
    rows = []
    tuned = ramps.get("steps") or [None] * len(steps)
    for n, step in enumerate(steps):
        vector = dict(vector)
        vector[step.pin] = step.value
        before = outs
        outs, state = cellmodel.outputs_after(cell, [vector], state)
        if None in outs.values():
            raise ArcError(f"{cell.name}: step {step} leaves an output unknown")
        if step.pin == pin:
            ramp = tuned[n] or ramps["rise" if step.value else "fall"]
        else:
            ramp = SIDE_EDGE
        end = t + ramp + settle(cell, load)
        rows.append({"step": step, "start": t, "ramp": ramp, "end": end, "before": before, "after": outs,
                     "vector": dict(vector)})
        t = end
    return dict(start), rows


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def deck(cell, pin, sequence, netlist_path, ports, corner, ramps, loads):
    """One copy of driver, cell and load for each load, all on the timeline of the largest."""
    start, rows = timeline(cell, pin, sequence, ramps, max(loads))
    lines = [f"{cell.name} pin {pin}, slew {ramps['slew'] * 1e12:.1f} ps (kocgen char)", spice.header(corner),
             f".include {netlist_path}", "vdrv vdrv 0 {vdd}"]

    # Side inputs, ideal; the driven pin through the kit inverter, whose input moves the other way
    levels = {p: [(0.0, start[p])] for p in cell.inputs}
    for row in rows:
        p, value, t = row["step"].pin, row["step"].value, row["start"]
        levels[p] += [(t, 1 - value), (t + row["ramp"], value)]
    for p in cell.inputs:
        points = [(t, level(1 - v if p == pin else v)) for t, v in levels[p]]
        lines.append(f"v{p.lower()} {('in' if p == pin else p.lower())} 0 {pwl(points)}")

    names = []
    for j, load in enumerate(loads):
        nets = {p: p.lower() for p in cell.inputs}
        nets.update({o: f"{o.lower()}_{j}" for o in cell.outputs})
        nets.update({pin: f"p{j}", "VDD": f"vc{j}", "VSS": "0"})
        lines += [f"vc{j} vc{j} 0 {{vdd}}", f"xdrv{j} d{j} in vdrv 0 {ramps['driver']}", f"vs{j} d{j} p{j} 0",
                  instance(f"c{j}", cell.name, ports, nets)]
        lines += [f"cl{o.lower()}_{j} {o.lower()}_{j} 0 {load:.6g}" for o in cell.outputs]

        for s, row in enumerate(rows):
            step, t0, t1 = row["step"], row["start"], row["end"]
            tag = f"{s}_{j}"
            lines.append(f".meas tran q{tag} integ i(vc{j}) from={t0:.6g} to={t1:.6g}")
            lines.append(f".meas tran i{tag} find i(vc{j}) at={t1:.6g}")
            names += [f"q{tag}", f"i{tag}"]
            for o in cell.outputs:
                lines.append(f".meas tran v{o.lower()}{tag} find v({o.lower()}_{j}) at={t1:.6g}")
                names.append(f"v{o.lower()}{tag}")
            if step.pin != pin:
                continue
            edge = "rise" if step.value else "fall"
            lo, hi = ("0.2", "0.8") if step.value else ("0.8", "0.2")
            lines.append(f".meas tran c{tag} integ i(vs{j}) from={t0:.6g} to={t1:.6g}")
            lines.append(f".meas tran s{tag} trig v(p{j}) val={{{lo}*vdd}} {edge}=1 td={t0:.6g} "
                         f"targ v(p{j}) val={{{hi}*vdd}} {edge}=1 td={t0:.6g}")
            names += [f"c{tag}", f"s{tag}"]
            for a, arc in enumerate(step.arcs):
                o = f"{arc.output.lower()}_{j}"
                lo, hi = ("0.2", "0.8") if arc.edge == "rise" else ("0.8", "0.2")
                lines.append(f".meas tran d{tag}_{a} trig v(p{j}) val={{0.5*vdd}} {edge}=1 td={t0:.6g} "
                             f"targ v({o}) val={{0.5*vdd}} {arc.edge}=1 td={t0:.6g}")
                lines.append(f".meas tran t{tag}_{a} trig v({o}) val={{{lo}*vdd}} {arc.edge}=1 td={t0:.6g} "
                             f"targ v({o}) val={{{hi}*vdd}} {arc.edge}=1 td={t0:.6g}")
                names += [f"d{tag}_{a}", f"t{tag}_{a}"]
    lines += [spice.tran(rows[-1]["end"], spice.max_step(ramps["slew"] * 2)), ".end"]
    return "\n".join(lines) + "\n", rows, names


def tune(folder, cell, pin, sequence, netlist_path, ports, corner, found, load):
    """The driver ramp of each step of the driven pin that gives the index slew at the pin in that
    step's own state. The pin's ramp from its quiet state is the start: where the step moves the
    cell's inner nodes, their charge through the pin's gates slows its edge by up to a quarter."""
    steps = sequence[1]
    target = found["slew"]
    current = [(found["rise"] if st.value else found["fall"]) if st.pin == pin else None for st in steps]
    seen = {n: [] for n, st in enumerate(steps) if st.pin == pin}
    for round_ in range(driver_ramps.ROUNDS):
        text, _, names = deck(cell, pin, sequence, netlist_path, ports, corner, dict(found, steps=current), [load])
        v = spice.run(Path(folder) / f"tune{round_}", text, names)
        open_ = False
        for n in seen:
            got = v[f"s{n}_0"]
            seen[n].append((current[n], got))
            if abs(got - target) <= driver_ramps.tolerance(target):
                continue
            open_ = True
            if len(seen[n]) == 1:
                current[n] = current[n] * target / got
            else:
                current[n] = driver_ramps.interpolate(seen[n], target)
        if not open_:
            return current
    raise ArcError(f"{folder}: the steps of {pin} miss the slew of {target * 1e12:.1f} ps after "
                   f"{driver_ramps.ROUNDS} rounds")


def run(folder, cell, pin, sequence, netlist_path, ports, corner, ramps, loads, vdd):
    """Measurements of one sequence of a driven pin at one slew, a record for each step and load."""
    text, rows, names = deck(cell, pin, sequence, netlist_path, ports, corner, ramps, loads)
    v = spice.run(folder, text, names)
    records = []
    for s, row in enumerate(rows):
        step = row["step"]
        for j, load in enumerate(loads):
            tag = f"{s}_{j}"
            for o in cell.outputs:
                got, want = v[f"v{o.lower()}{tag}"], row["after"][o] * vdd
                if abs(got - want) > SETTLED * vdd:
                    raise ArcError(f"{folder}: {o} is {got:.3f} V, not {want:.2f} V, at the end of step {s} "
                                   f"({step.pin}={step.value}), load {load * 1e15:.1f} fF")
            if step.pin != pin:
                continue
            window = row["end"] - row["start"]
            supply = -vdd * v[f"q{tag}"]
            leak = -vdd * v[f"i{tag}"] * window
            charged = sum(load * vdd * vdd for o in cell.outputs if row["after"][o] > row["before"][o])
            record = {"step": s, "load": load, "edge": "rise" if step.value else "fall", "ramp": row["ramp"],
                      "pin_slew": v[f"s{tag}"], "pin_charge": v[f"c{tag}"], "supply": supply,
                      "energy": supply - leak - charged, "hidden": step.hidden,
                      "when": {p: row["vector"][p] for p in cell.inputs if p != pin}, "arcs": []}
            for a, arc in enumerate(step.arcs):
                record["arcs"].append({"output": arc.output, "edge": arc.edge, "when": arc.when,
                                       "delay": v[f"d{tag}_{a}"], "slew": v[f"t{tag}_{a}"]})
            records.append(record)
    return records
