# Kit inverters that drive a pin, and the net capacitance that sets its slew

from pathlib import Path

from . import arcs, spice

# Kit inverters, weakest first: the weakest whose bare edge is faster than a slew drives it
DRIVERS = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8"]
PROBE = 20e-15          # a second net capacitance beside none, for each inverter's first slope
TOLERANCE = 0.005       # the pin's slew lies within 0.5% of the index value,
RESOLUTION = 0.5e-12    # or within 0.5 ps, the jitter of the fastest edge between runs
ROUNDS = 8              # secant runs before the search gives up


class DriverError(Exception):
    pass


def reference(cell, pin, edge):
    """The step at which a pin's edge is set to its slew: the first step of that edge that moves
    an output, else the first step of that edge. Returns (sequence, step index)."""
    value = 1 if edge == "rise" else 0
    found = []
    for sequence in cell.experiments.get(pin, []):
        for s, step in enumerate(sequence[1]):
            if step.pin == pin and step.value == value:
                found.append((not step.arcs, sequence, s))
    if not found:
        raise DriverError(f"{cell.name}: no {edge} of {pin} in its sequences")
    _, sequence, s = min(found, key=lambda f: f[0])
    return sequence, s


def tolerance(target):
    return max(TOLERANCE * target, RESOLUTION)


def secant(points, target):
    """The net capacitance at which the slew meets the target, through the two observations nearest
    to it. A pin's slew grows almost linearly with its net's capacitance."""
    points = sorted(set(points), key=lambda p: abs(p[1] - target))
    if len(points) < 2:
        raise DriverError("too few observations for the secant")
    (c0, s0), (c1, s1) = points[0], points[1]
    if s1 == s0:
        raise DriverError(f"two net capacitances ({c0 * 1e15:.3g}, {c1 * 1e15:.3g} fF) give one slew")
    return max(0.0, c0 + (target - s0) * (c1 - c0) / (s1 - s0))


def run(folder, cell, pin, sequence, netlist, ports, corner, vdd, load, slew, copies):
    """Slew and 50% time of the pin at every step of a sequence, for copies (driver, net capacitance)
    on the timeline of one slew: [{step: (slew, middle)}] by copy."""
    return arcs.pin_steps(folder, cell, pin, sequence, netlist, ports, corner, slew, copies, load, vdd)


def search(folder, cell, pin, netlist, ports, corner, vdd, load, slews, edges=("rise", "fall")):
    """For each target slew (s), the kit drive that gives it at the pin's reference step of each
    edge with the outputs at one load: the weakest inverter whose bare edge is faster, and the net
    capacitance of each edge."""
    folder = Path(folder)
    refs = {edge: reference(cell, pin, edge) for edge in edges}
    groups = {}
    for edge, (sequence, s) in refs.items():
        groups.setdefault(id(sequence), (sequence, []))[1].append((edge, s))

    # Bare edges and a first slope of every inverter, on the fastest slew's timeline
    seen = {(d, e): [] for d in DRIVERS for e in edges}
    fastest = min(slews)
    for g, (sequence, members) in enumerate(groups.values()):
        copies = [(d, net) for d in DRIVERS for net in (0.0, PROBE)]
        got = run(folder / f"slope{g}", cell, pin, sequence, netlist, ports, corner, vdd, load, fastest, copies)
        for (d, net), steps in zip(copies, got):
            for edge, s in members:
                seen[(d, edge)].append((net, steps[s][0]))

    chosen = []
    for target in slews:
        for d in DRIVERS:
            if all(seen[(d, e)][0][1] < target for e in edges):
                break
        else:
            raise DriverError(f"{cell.name} {pin}: no kit inverter gives a slew of {target * 1e12:.1f} ps")
        chosen.append(d)

    found = [None] * len(slews)
    history = {(k, e): list(seen[(chosen[k], e)]) for k in range(len(slews)) for e in edges}
    for round_ in range(ROUNDS):
        open_ = [k for k, f in enumerate(found) if f is None]
        if not open_:
            break
        for k in open_:
            target, d = slews[k], chosen[k]
            trial = {e: secant(history[(k, e)], target) for e in edges}
            result = {"slew": target, "driver": d, "net": {}, "pin_slew": {}, "middle": {}}
            for g, (sequence, members) in enumerate(groups.values()):
                # One copy an edge: each edge's capacitance is tried where its reference step lies
                copies = [(d, trial[e]) for e, _ in members]
                got = run(folder / f"slew{k}" / f"round{round_}_{g}", cell, pin, sequence, netlist, ports, corner,
                          vdd, load, target, copies)
                for (edge, s), steps in zip(members, got):
                    measured, middle = steps[s]
                    history[(k, edge)].append((trial[edge], measured))
                    result["net"][edge], result["pin_slew"][edge], result["middle"][edge] = \
                        trial[edge], measured, middle
            if all(abs(result["pin_slew"][e] - target) <= tolerance(target) for e in edges):
                found[k] = result
    missed = [f"{t * 1e12:.1f} ps" for t, f in zip(slews, found) if f is None]
    if missed:
        raise DriverError(f"{cell.name} {pin}: no net capacitance within {TOLERANCE:.1%} after {ROUNDS} rounds "
                          f"for {', '.join(missed)}")
    return [dict(f, input=arcs.KIT_INPUT, length=arcs.kit_length(f["slew"])) for f in found]
