# Driver ramps that give each index slew at a pin

import json
import math
from pathlib import Path

from . import spice

# Kit inverters, weakest first: the weakest that reaches a slew drives it
DRIVERS = ["sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_inv_8"]
SWEEP = {"sg13g2_inv_1": [1e-11, 1e-10, 1e-9, 1e-8, 4e-8], "sg13g2_inv_4": [1e-11, 1e-10],
         "sg13g2_inv_8": [1e-11, 1e-10]}
TOLERANCE = 0.005       # the pin's slew lies within 0.5% of the index value,
RESOLUTION = 0.5e-12    # or within 0.5 ps, the jitter of the fastest edge between runs
ROUNDS = 8              # refinement runs before the search gives up
SETTLE = 1e-9
START = 0.1e-9
FLOOR = 0.7


class RampError(Exception):
    pass


def subckt_ports(netlist, cell):
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise RampError(f"no subcircuit {cell} in the netlist")


def instance(name, cell, ports, nets):
    return f"x{name} " + " ".join(nets[p] for p in ports) + f" {cell}"


def level(value):
    return "{vdd}" if value else "0"


def pulse(name, node, start, rise, hold, fall):
    """Driver input that makes the pin rise over `rise` seconds, then fall over `fall`."""
    t1 = start + rise
    t2 = t1 + hold
    t3 = t2 + fall
    return f"v{name} {node} 0 pwl(0 {{vdd}} {start:.6g} {{vdd}} {t1:.6g} 0 {t2:.6g} 0 {t3:.6g} {{vdd}})", t3


def deck(cell, pin, side, netlist_path, ports, corner, copies):
    """copies: (driver, ramp for the pin's rise, ramp for its fall), the rise None for a copy that
    only falls. Prints r<k> where the pin rises, f<k> and h<k>."""
    lines = [f"{cell} pin {pin} driver ramps (kocgen char)", spice.header(corner),
             f".include {netlist_path}", "vdrv vdrv 0 {vdd}", "vcell vcell 0 {vdd}"]
    end = 0.0
    for k, (driver, rise, fall) in enumerate(copies):
        nets = {p: (f"s{k}_{p.lower()}" if p not in side else p.lower()) for p in ports}
        nets.update({pin: f"p{k}", "VDD": "vcell", "VSS": "0"})
        if rise is None:
            stop = START + fall
            line = f"vin{k} in{k} 0 pwl(0 0 {START:.6g} 0 {stop:.6g} {{vdd}})"
        else:
            line, stop = pulse(f"in{k}", f"in{k}", START, rise, SETTLE, fall)
            lines.append(f".meas tran r{k} trig v(p{k}) val={{0.2*vdd}} rise=1 targ v(p{k}) val={{0.8*vdd}} rise=1")
        lines += [line, f"xdrv{k} p{k} in{k} vdrv 0 {driver}", instance(f"c{k}", cell, ports, nets)]
        end = max(end, stop + SETTLE)
        lines += [f".meas tran f{k} trig v(p{k}) val={{0.8*vdd}} fall=1 targ v(p{k}) val={{0.2*vdd}} fall=1",
                  f".meas tran h{k} when v(p{k})={{0.5*vdd}} fall=1"]
    for p, value in side.items():
        lines.append(f"v{p.lower()} {p.lower()} 0 {level(value)}")
    step = spice.max_step(min(min(r or f, f) for _, r, f in copies) / 4)
    lines += [spice.tran(end, step), ".end"]
    return "\n".join(lines) + "\n"


def measure(folder, cell, pin, side, netlist_path, ports, corner, copies):
    """(rise slew, fall slew, time from the start of the driver's input ramp to the pin's 50%
    fall) of each copy, each in a run of its own: the runs' lengths differ by a thousand times."""
    out = []
    for k, copy in enumerate(copies):
        _, rise, _ = copy
        names = ["f0", "h0"] if rise is None else ["r0", "f0", "h0"]
        v = spice.run(Path(folder) / f"copy{k}", deck(cell, pin, side, netlist_path, ports, corner, [copy]), names)
        fall_start = START if rise is None else START + rise + SETTLE
        out.append((v.get("r0"), v["f0"], v["h0"] - fall_start))
    return out


def interpolate(points, target):
    """The ramp, from (ramp, slew) observations of one driver, at which the slew meets the target:
    log-log through the nearest observation below the target and the nearest above, or through
    the two nearest on one side where the target lies beyond them all."""
    points = sorted(set(points))
    if len(points) < 2:
        raise RampError("too few observations to interpolate")
    below = [p for p in points if p[1] <= target]
    above = [p for p in points if p[1] > target]
    if below and above:
        a, b = max(below, key=lambda p: p[1]), min(above, key=lambda p: p[1])
    else:
        side = sorted(below or above, key=lambda p: abs(math.log(p[1] / target)))
        a, b = side[0], side[1]
    (r0, s0), (r1, s1) = sorted((a, b))
    if s1 <= s0 or r1 <= r0:
        return r1 if target > max(s0, s1) else r0
    slope = (math.log(s1) - math.log(s0)) / (math.log(r1) - math.log(r0))
    return math.exp(math.log(r0) + (math.log(target) - math.log(s0)) / slope)


def search(folder, cell, pin, side, netlist_path, ports, corner, targets, edges=("rise", "fall")):
    """For each target slew (s), the driver and the ramps that give it at the pin, for the pin's
    rise and fall, or its fall alone. Returns a list of {slew, driver, rise, fall, rise_slew,
    fall_slew, fall_middle}, the rise's None where only the fall is searched."""
    folder = Path(folder)
    rising = "rise" in edges
    sweep = [(d, r if rising else None, r) for d in DRIVERS for r in SWEEP[d]]
    seen = {d: {"rise": [], "fall": []} for d in DRIVERS}
    for (driver, _, ramp), (rs, fs, _) in zip(sweep, measure(folder / "sweep", cell, pin, side, netlist_path,
                                                             ports, corner, sweep)):
        if rising:
            seen[driver]["rise"].append((ramp, rs))
        seen[driver]["fall"].append((ramp, fs))

    # Weakest driver whose fastest edge is well under the target: near its floor the slew hardly
    # moves with the ramp, and the search cannot settle
    chosen = []
    for target in targets:
        for driver in DRIVERS:
            floor = max(min(s for _, s in seen[driver][edge]) for edge in edges)
            if floor < FLOOR * target:
                break
        else:
            raise RampError(f"{pin}: no kit inverter gives a slew of {target * 1e12:.1f} ps at the pin")
        chosen.append(driver)

    result = [None] * len(targets)
    for round_ in range(ROUNDS):
        open_ = [k for k, r in enumerate(result) if r is None]
        if not open_:
            return result
        copies = [(chosen[k], interpolate(seen[chosen[k]]["rise"], targets[k]) if rising else None,
                   interpolate(seen[chosen[k]]["fall"], targets[k])) for k in open_]
        got = measure(folder / f"round{round_}", cell, pin, side, netlist_path, ports, corner, copies)
        for k, (d, rr, fr), (rs, fs, middle) in zip(open_, copies, got):
            t = targets[k]
            if rising:
                seen[d]["rise"].append((rr, rs))
            seen[d]["fall"].append((fr, fs))
            if (not rising or abs(rs - t) <= tolerance(t)) and abs(fs - t) <= tolerance(t):
                result[k] = {"slew": t, "driver": d, "rise": rr, "fall": fr, "rise_slew": rs, "fall_slew": fs,
                             "fall_middle": middle}
    if None not in result:
        return result
    missed = [f"{t * 1e12:.1f} ps" for t, r in zip(targets, result) if r is None]
    raise RampError(f"{pin}: no ramp found within {TOLERANCE:.1%} after {ROUNDS} rounds for {', '.join(missed)}")


def tolerance(target):
    return max(TOLERANCE * target, RESOLUTION)


def load(path):
    return json.loads(Path(path).read_text())
