# Recovery and removal of a reset pin against a related input

from pathlib import Path

from . import spice
from .ramp import instance, level

LEAD = 0.2e-9
SETTLE = 3e-9
SPAN = 1.5e-9          # the flip lies within 1.5 ns of both pins' 50% points meeting
RESOLUTION = 2e-12     # the bisection stops once the two offsets are 2 ps apart


class ConstraintError(Exception):
    pass


def deck(cell, constrained, related, side, netlist_path, ports, corner, copies):
    """copies: (driver ramp of the constrained pin, of the related pin, start of the related
    ramp after the constrained one's), each ramp a {driver, fall} of the ramp search. Both pins
    fall from 1 while the other inputs hold `side`. Prints m<k>, the related pin's 50% time less
    the constrained pin's, and y<k>, the output at the end."""
    lines = [f"{cell.name} {constrained} against {related} (kocgen char)", spice.header(corner),
             f".include {netlist_path}", "vdrv vdrv 0 {vdd}", "vcell vcell 0 {vdd}"]
    for p, value in side.items():
        lines.append(f"v{p.lower()} {p.lower()} 0 {level(value)}")
    names, end, finest = [], 0.0, spice.MAX_STEP
    output = cell.outputs[0].lower()
    for k, (ramp_c, ramp_r, offset) in enumerate(copies):
        start_c = LEAD + max(0.0, -offset)
        start_r = start_c + offset
        nets = {p: p.lower() for p in side}
        nets.update({constrained: f"c{k}", related: f"r{k}", "VDD": "vcell", "VSS": "0"})
        nets.update({o: f"{o.lower()}_{k}" for o in cell.outputs})
        lines += [f"vic{k} ic{k} 0 pwl(0 0 {start_c:.6g} 0 {start_c + ramp_c['fall']:.6g} {{vdd}})",
                  f"vir{k} ir{k} 0 pwl(0 0 {start_r:.6g} 0 {start_r + ramp_r['fall']:.6g} {{vdd}})",
                  f"xdc{k} c{k} ic{k} vdrv 0 {ramp_c['driver']}",
                  f"xdr{k} r{k} ir{k} vdrv 0 {ramp_r['driver']}",
                  instance(f"x{k}", cell.name, ports, nets)]
        stop = max(start_c + ramp_c["fall"], start_r + ramp_r["fall"]) + SETTLE
        end = max(end, stop)
        finest = min(finest, spice.max_step(max(ramp_c["slew"], ramp_r["slew"])))
        lines += [f".meas tran m{k} trig v(c{k}) val={{0.5*vdd}} fall=1 targ v(r{k}) val={{0.5*vdd}} fall=1",
                  f".meas tran y{k} find v({output}_{k}) at={stop:.6g}"]
        names += [f"m{k}", f"y{k}"]
    lines += [spice.tran(end, finest), ".end"]
    return "\n".join(lines) + "\n", names


def measure(folder, cell, constrained, related, side, netlist_path, ports, corner, copies, vdd):
    """(offset of the 50% points, captured) for each copy: captured when the output ends high,
    that is, the released reset let the related pin's fall keep the state. Copies run in groups
    of the same slower slew, because a run lasts as long as its slowest copy."""
    groups = {}
    for k, copy in enumerate(copies):
        groups.setdefault(max(copy[0]["slew"], copy[1]["slew"]), []).append(k)
    out = [None] * len(copies)
    for g, members in enumerate(sorted(groups.items())):
        text, names = deck(cell, constrained, related, side, netlist_path, ports, corner,
                           [copies[k] for k in members[1]])
        where = Path(folder) / f"group{g}"
        v = spice.run(where, text, names)
        for n, k in enumerate(members[1]):
            y = v[f"y{n}"]
            if 0.1 * vdd < y < 0.9 * vdd:
                raise ConstraintError(f"{where}: copy {n} ends with the output at {y:.3f} V, between the rails")
            out[k] = (v[f"m{n}"], y > vdd / 2)
    return out


def search(folder, cell, constrained, related, side, netlist_path, ports, corner, ramps_c, ramps_r, vdd):
    """Recovery and removal (s) for every pair of index slews: the flip between a reset released
    in time (the output ends high) and one still held (it stays low), bisected on the offset of
    the related pin's fall. Returns grids indexed [constrained slew][related slew]."""
    folder = Path(folder)
    points = [(i, k) for i in range(len(ramps_c)) for k in range(len(ramps_r))]

    # Offsets that make the 50% points meet
    first = measure(folder / "meet", cell, constrained, related, side, netlist_path, ports, corner,
                    [(ramps_c[i], ramps_r[k], 0.0) for i, k in points], vdd)
    meet = [-m for m, _ in first]
    low = [o - SPAN for o in meet]
    high = [o + SPAN for o in meet]
    ends = measure(folder / "ends", cell, constrained, related, side, netlist_path, ports, corner,
                   [(ramps_c[i], ramps_r[k], o) for (i, k), pair in zip(points, zip(low, high)) for o in pair], vdd)
    low_m = [ends[2 * n][0] for n in range(len(points))]
    high_m = [ends[2 * n + 1][0] for n in range(len(points))]
    for n, (i, k) in enumerate(points):
        if ends[2 * n][1] or not ends[2 * n + 1][1]:
            raise ConstraintError(f"{constrained} against {related} at slews {i}, {k}: the output does not flip "
                                  f"within {SPAN * 1e9:.1f} ns of the 50% points meeting")

    round_ = 0
    while max(h - l for l, h in zip(low, high)) > RESOLUTION:
        middle = [(l + h) / 2 for l, h in zip(low, high)]
        got = measure(folder / f"round{round_}", cell, constrained, related, side, netlist_path, ports, corner,
                      [(ramps_c[i], ramps_r[k], o) for (i, k), o in zip(points, middle)], vdd)
        for n, (m, captured) in enumerate(got):
            if captured:
                high[n], high_m[n] = middle[n], m
            else:
                low[n], low_m[n] = middle[n], m
        round_ += 1

    recovery = [[0.0] * len(ramps_r) for _ in ramps_c]
    removal = [[0.0] * len(ramps_r) for _ in ramps_c]
    for n, (i, k) in enumerate(points):
        recovery[i][k] = high_m[n]
        removal[i][k] = -low_m[n]
    return {"recovery": recovery, "removal": removal, "rounds": round_}
