# Delay, slew, energy and pin charge of every arc of one driven pin

from pathlib import Path

from . import cells as cellmodel
from . import edge as declared
from . import spice
from .spice import instance, level

SIDE_EDGE = 10e-12
LEAD = 0.5e-9
SETTLE = 1e-9
SETTLED = 0.02              # an output ends its step within 2% of its rail
KIT_INPUT = 50e-12          # a kit inverter's input ramp, rail to rail
TAIL = 6                    # a kit inverter's edge at the pin ends six slews after its input ramp


class ArcError(Exception):
    pass


def settle(cell, load):
    return SETTLE + cell.settle_per_farad * load


def edge_drive(slew, waveform, thresholds):
    """The pin driven from an ideal source of the declared edge, stretched to the slew."""
    return {"slew": slew, "waveform": waveform, "thresholds": thresholds}


def kit_length(slew):
    """How long a kit inverter's edge at the pin lasts: its input ramp, then six slews, past 99.9%
    of the swing where the net's capacitance sets the edge."""
    return KIT_INPUT + TAIL * slew


def kit_drive(slew, driver, nets):
    """The pin driven from a kit inverter whose input ramps in KIT_INPUT, with a net capacitance
    for each edge of the pin."""
    return {"slew": slew, "driver": driver, "input": KIT_INPUT, "net": dict(nets), "length": kit_length(slew)}


def ramp_of(drive, value):
    """Duration of the driven pin's rising (1) or falling (0) edge."""
    edge = "rise" if value else "fall"
    if "waveform" in drive:
        return declared.length(drive["waveform"], drive["slew"], edge, drive["thresholds"])
    return drive["length"]


def timeline(cell, pin, sequence, drive, load, stretch=1.0):
    """Start and end of every step, and the output levels that the statetable gives after it.
    stretch lengthens each step's settling time."""
    start, steps = sequence
    vector = dict(start)
    outs, state = cellmodel.outputs_after(cell, [vector])
    if None in outs.values():
        raise ArcError(f"{cell.name}: the start {vector} leaves an output unknown")
    t = LEAD
    rows = []
    for step in steps:
        before_vector = vector
        vector = dict(vector)
        vector[step.pin] = step.value
        before = outs
        outs, state = cellmodel.outputs_after(cell, [vector], state)
        if None in outs.values():
            raise ArcError(f"{cell.name}: step {step} leaves an output unknown")
        ramp = ramp_of(drive, step.value) if step.pin == pin else SIDE_EDGE

        # Wait for the load only where an output moves; inner nodes settle within SETTLE
        end = t + ramp + stretch * (settle(cell, load) if outs != before else SETTLE)
        rows.append({"step": step, "start": t, "ramp": ramp, "end": end, "before": before, "after": outs,
                     "vector": dict(vector), "previous": before_vector})
        t = end
    return dict(start), rows


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" if isinstance(v, float) else f"{t:.9g} {v}"
                             for t, v in points) + ")"


def pin_source(pin, start, rows, drive, vdd):
    """The driven pin's source: the declared edge on the pin itself, or a kit inverter's input,
    which moves the other way."""
    if "waveform" in drive:
        points = [(0.0, vdd * start[pin])]
        for row in rows:
            if row["step"].pin == pin:
                edge = "rise" if row["step"].value else "fall"
                points += declared.volts(drive["waveform"], drive["slew"], row["start"], edge,
                                         drive["thresholds"], vdd)
        return f"vin in 0 {pwl(points)}"
    points = [(0.0, level(1 - start[pin]))]
    for row in rows:
        if row["step"].pin == pin:
            value = row["step"].value
            points += [(row["start"], level(value)), (row["start"] + drive["input"], level(1 - value))]
    return f"vin in 0 {pwl(points)}"


def deck(cell, pin, sequence, netlist_path, ports, corner, drive, copies, vdd, stretch=1.0):
    """One copy of the cell for each of copies, (load, pin edge measured, driver, net capacitance),
    all on the timeline of the largest load. A copy with no edge measures both edges of the pin;
    one with no driver takes the declared edge straight from the source."""
    start, rows = timeline(cell, pin, sequence, drive, max(c[0] for c in copies), stretch)
    lines = [f"{cell.name} pin {pin}, slew {drive['slew'] * 1e12:.1f} ps (kocgen char)", spice.header(corner),
             f".include {netlist_path}", "vdrv vdrv 0 {vdd}"]

    # Side inputs with ideal edges
    levels = {p: [(0.0, start[p])] for p in cell.inputs if p != pin}
    for row in rows:
        p, value, t = row["step"].pin, row["step"].value, row["start"]
        if p != pin:
            levels[p] += [(t, 1 - value), (t + row["ramp"], value)]
    for p, points in levels.items():
        lines.append(f"v{p.lower()} {p.lower()} 0 {pwl([(t, level(v)) for t, v in points])}")
    lines.append(pin_source(pin, start, rows, drive, vdd))

    names = []
    for j, (load, measured, driver, net) in enumerate(copies):
        nets = {p: p.lower() for p in cell.inputs}
        nets.update({o: f"{o.lower()}_{j}" for o in cell.outputs})
        nets.update({pin: f"p{j}", "VDD": f"vc{j}", "VSS": "0"})
        lines.append(f"vc{j} vc{j} 0 {{vdd}}")
        if driver is None:
            lines.append(f"vs{j} in p{j} 0")
        else:
            lines += [f"xdrv{j} d{j} in vdrv 0 {driver}", f"cn{j} d{j} 0 {net:.6g}", f"vs{j} d{j} p{j} 0"]
        lines.append(instance(f"c{j}", cell.name, ports, nets))
        lines += [f"cl{o.lower()}_{j} {o.lower()}_{j} 0 {load:.6g}" for o in cell.outputs]

        for s, row in enumerate(rows):
            step, t0, t1 = row["step"], row["start"], row["end"]
            tag = f"{s}_{j}"
            lines.append(f".meas tran q{tag} integ i(vc{j}) from={t0:.6g} to={t1:.6g}")
            names.append(f"q{tag}")
            for o in cell.outputs:
                lines.append(f".meas tran u{o.lower()}{tag} find v({o.lower()}_{j}) at={t0:.6g}")
                lines.append(f".meas tran v{o.lower()}{tag} find v({o.lower()}_{j}) at={t1:.6g}")
                lines.append(f".meas tran w{o.lower()}{tag} max v({o.lower()}_{j}) from={t0:.6g} to={t1:.6g}")
                names += [f"u{o.lower()}{tag}", f"v{o.lower()}{tag}", f"w{o.lower()}{tag}"]
            edge = "rise" if step.value else "fall"
            if step.pin != pin or measured not in (None, edge):
                continue
            lo, hi = ("0.2", "0.8") if step.value else ("0.8", "0.2")
            lines.append(f".meas tran c{tag} integ i(vs{j}) from={t0:.6g} to={t1:.6g}")
            lines.append(f".meas tran s{tag} trig v(p{j}) val={{{lo}*vdd}} {edge}=1 td={t0:.6g} "
                         f"targ v(p{j}) val={{{hi}*vdd}} {edge}=1 td={t0:.6g}")
            lines.append(f".meas tran h{tag} when v(p{j})={{0.5*vdd}} {edge}=1 td={t0:.6g}")
            names += [f"c{tag}", f"s{tag}", f"h{tag}"]
            for a, arc in enumerate(step.arcs):
                o = f"{arc.output.lower()}_{j}"
                lo, hi = ("0.2", "0.8") if arc.edge == "rise" else ("0.8", "0.2")
                lines.append(f".meas tran d{tag}_{a} trig v(p{j}) val={{0.5*vdd}} {edge}=1 td={t0:.6g} "
                             f"targ v({o}) val={{0.5*vdd}} {arc.edge}=1 td={t0:.6g}")
                lines.append(f".meas tran t{tag}_{a} trig v({o}) val={{{lo}*vdd}} {arc.edge}=1 td={t0:.6g} "
                             f"targ v({o}) val={{{hi}*vdd}} {arc.edge}=1 td={t0:.6g}")
                names += [f"d{tag}_{a}", f"t{tag}_{a}"]
    lines += [spice.tran(rows[-1]["end"], spice.max_step(drive["slew"] * 2)), ".end"]
    return "\n".join(lines) + "\n", rows, names


def copies_of(drive, loads):
    """The copies of one slew's run: one a load on the declared edge. A kit inverter's net
    capacitance sets the slew of one edge, so it takes a copy a load for each edge of the pin."""
    if "waveform" in drive:
        return [(load, None, None, None) for load in loads]
    return [(load, edge, drive["driver"], drive["net"][edge]) for load in loads for edge in ("rise", "fall")]


def pin_steps(folder, cell, pin, sequence, netlist_path, ports, corner, slew, drivers, load, vdd):
    """The pin's slew and its 50% time from the step's start, at each of its steps, for one copy a
    (kit inverter, net capacitance) of drivers, on the timeline of one slew: [{step: (slew, middle)}]
    by copy."""
    copies = [(load, None, name, net) for name, net in drivers]
    drive = kit_drive(slew, drivers[0][0], {"rise": drivers[0][1], "fall": drivers[0][1]})
    text, rows, names = deck(cell, pin, sequence, netlist_path, ports, corner, drive, copies, vdd)
    v = spice.run(folder, text, names)
    return [{s: (v[f"s{s}_{j}"], v[f"h{s}_{j}"] - row["start"]) for s, row in enumerate(rows)
             if row["step"].pin == pin} for j in range(len(copies))]


def rise(row, output, start, end, top):
    """How far the supply charged an output's load within a step. An output that ends high rose
    from its start to its end. One that falls may first finish the rise of the step before, which
    ended its window a little short of the rail, so it rose from its start to its highest point."""
    if row["after"][output]:
        return max(0.0, end - start)
    if row["before"][output]:
        return max(0.0, top - start)
    return 0.0


def run(folder, cell, pin, sequence, netlist_path, ports, corner, drive, loads, vdd, quiet, stretch=1.0):
    """Measurements of one sequence of a driven pin at one slew, a record for each step and load.
    quiet(vector) gives the leakage power (W) of the settled state that an input vector holds."""
    copies = copies_of(drive, loads)
    text, rows, names = deck(cell, pin, sequence, netlist_path, ports, corner, drive, copies, vdd, stretch)
    v = spice.run(folder, text, names)
    records = []
    for s, row in enumerate(rows):
        step = row["step"]
        edge = "rise" if step.value else "fall"
        for j, (load, measured, _, net) in enumerate(copies):
            tag = f"{s}_{j}"
            for o in cell.outputs:
                got, want = v[f"v{o.lower()}{tag}"], row["after"][o] * vdd
                if abs(got - want) > SETTLED * vdd:
                    raise ArcError(f"{folder}: {o} is {got:.3f} V, not {want:.2f} V, at the end of step {s} "
                                   f"({step.pin}={step.value}), load {load * 1e15:.1f} fF")
            if step.pin != pin or measured not in (None, edge):
                continue

            # Internal energy: supply less the quiet state's leakage and the load's charge. The
            # current at the window's end is no leakage while an output still moves.
            window = row["end"] - row["start"]
            supply = -vdd * v[f"q{tag}"]
            leak = quiet(row["previous"]) * window
            swings = {o: (v[f"u{o.lower()}{tag}"], v[f"v{o.lower()}{tag}"], v[f"w{o.lower()}{tag}"])
                      for o in cell.outputs}
            charged = sum(load * vdd * rise(row, o, *swings[o]) for o in cell.outputs)
            record = {"step": s, "load": load, "edge": edge, "ramp": row["ramp"], "net": net,
                      "pin_slew": v[f"s{tag}"], "pin_middle": v[f"h{tag}"] - row["start"],
                      "pin_charge": v[f"c{tag}"], "supply": supply,
                      "energy": supply - leak - charged, "leakage": leak, "window": window,
                      "outputs": {o: list(swing) for o, swing in swings.items()}, "hidden": step.hidden,
                      "when": {p: row["vector"][p] for p in cell.inputs if p != pin}, "arcs": []}
            for a, arc in enumerate(step.arcs):
                record["arcs"].append({"output": arc.output, "edge": arc.edge, "when": arc.when,
                                       "delay": v[f"d{tag}_{a}"], "slew": v[f"t{tag}_{a}"]})
            records.append(record)
    return records
