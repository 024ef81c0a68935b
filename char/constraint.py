# Recovery and removal of a reset pin against a related input

from pathlib import Path

from . import edge as declared
from . import spice
from .spice import instance

LEAD = 0.2e-9
SETTLE = 3e-9          # the output settles this long after the later pin has fallen
TAIL = 3               # a pin has fallen three slews past its 50% point
WIDTH = 25e-12         # half-width of a bracket about a seed from one or two neighbours
NARROW = 8e-12         # the same about a seed from three, which lie on a plane within 6 ps
WIDENINGS = 8          # a bracket that misses the flip doubles its width at most this often
RESOLUTION = 2e-12     # the bisection stops once the two offsets are 2 ps apart


class ConstraintError(Exception):
    pass


def middle(stimulus):
    """Time from the start of a pin's falling stimulus to the pin's 50% point: the declared edge's
    own, or the kit inverter's as its net search measured it at the pin's reference step."""
    if "waveform" in stimulus:
        return declared.middle(stimulus["waveform"], stimulus["slew"], "fall", stimulus["thresholds"])
    return stimulus["middle"]["fall"]


def source(name, node, stimulus, start, vdd):
    """Lines that make a pin fall from vdd at start: the declared edge on the pin, or a kit
    inverter whose input rises over its ramp into the pin's net capacitance. Also the time by
    which the pin has fallen, three slews past its 50% point (99.3% of the declared edge)."""
    done = start + middle(stimulus) + TAIL * stimulus["slew"]
    if "waveform" in stimulus:
        points = [(0.0, vdd)] + declared.volts(stimulus["waveform"], stimulus["slew"], start, "fall",
                                               stimulus["thresholds"], vdd)
        return [f"v{name} {node} 0 pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"], done
    ramp_in = f"pwl(0 0 {start:.9g} 0 {start + stimulus['input']:.9g} {{vdd}})"
    return [f"vi{name} i{name} 0 {ramp_in}", f"xd{name} {node} i{name} vdrv 0 {stimulus['driver']}",
            f"cn{name} {node} 0 {stimulus['net']['fall']:.6g}"], done


def deck(cell, constrained, copies, netlist_path, ports, corner, vdd):
    """copies: (related pin, side inputs held, stimulus of the constrained pin, of the related pin,
    start of the related pin's edge after the constrained one's). Both pins fall from 1. Prints
    m<k>, the related pin's 50% time less the constrained pin's, and y<k>, the output at the end."""
    lines = [f"{cell.name} {constrained} recovery and removal (kocgen char)", spice.header(corner),
             f".include {netlist_path}", "vdrv vdrv 0 {vdd}", "vcell vcell 0 {vdd}", "vhigh high 0 {vdd}"]
    names, end, finest = [], 0.0, spice.MAX_STEP
    output = cell.outputs[0].lower()
    for k, (related, side, stimulus_c, stimulus_r, offset) in enumerate(copies):
        start_c = LEAD + max(0.0, -offset)
        start_r = start_c + offset
        nets = {p: ("high" if value else "0") for p, value in side.items()}
        nets.update({constrained: f"c{k}", related: f"r{k}", "VDD": "vcell", "VSS": "0"})
        nets.update({o: f"{o.lower()}_{k}" for o in cell.outputs})
        lines_c, stop_c = source(f"c{k}", f"c{k}", stimulus_c, start_c, vdd)
        lines_r, stop_r = source(f"r{k}", f"r{k}", stimulus_r, start_r, vdd)
        lines += lines_c + lines_r + [instance(f"x{k}", cell.name, ports, nets)]
        stop = max(stop_c, stop_r) + SETTLE
        end = max(end, stop)
        finest = min(finest, spice.max_step(max(stimulus_c["slew"], stimulus_r["slew"])))
        lines += [f".meas tran m{k} trig v(c{k}) val={{0.5*vdd}} fall=1 targ v(r{k}) val={{0.5*vdd}} fall=1",
                  f".meas tran y{k} find v({output}_{k}) at={stop:.9g}"]
        names += [f"m{k}", f"y{k}"]
    lines += [spice.tran(end, finest), ".end"]
    return "\n".join(lines) + "\n", names


def measure(folder, cell, constrained, copies, netlist_path, ports, corner, vdd):
    """(offset of the 50% points, captured) for each copy: captured when the output ends high,
    that is, the released reset let the related pin's fall keep the state. Copies run in groups
    of the same slower slew and stimulus, because a run lasts as long as its slowest copy."""
    groups = {}
    for k, copy in enumerate(copies):
        groups.setdefault((max(copy[2]["slew"], copy[3]["slew"]), "waveform" in copy[2]), []).append(k)
    out = [None] * len(copies)
    for g, (_, members) in enumerate(sorted(groups.items())):
        text, names = deck(cell, constrained, [copies[k] for k in members], netlist_path, ports, corner, vdd)
        where = Path(folder) / f"group{g}"
        v = spice.run(where, text, names)
        for n, k in enumerate(members):
            y = v[f"y{n}"]
            if 0.1 * vdd < y < 0.9 * vdd:
                raise ConstraintError(f"{where}: copy {n} ends with the output at {y:.3f} V, between the rails")
            out[k] = (v[f"m{n}"], y > vdd / 2)
    return out


class Search:
    """Bisection of the flip between a reset still held (the output stays low) and one released in
    time (it ends high) over the 50% offset of the two pins' falls, for every pair of index slews.
    Each grid point is seeded by the flips of its finished neighbours, with a narrow bracket that
    is checked at both ends and widened where it misses."""

    def __init__(self, name, related, side, stimuli_c, stimuli_r):
        self.name, self.related, self.side = name, related, side
        self.stimuli_c, self.stimuli_r = stimuli_c, stimuli_r
        self.points = [(i, k) for i in range(len(stimuli_c)) for k in range(len(stimuli_r))]
        self.zero = {(i, k): middle(r) - middle(c) for i, c in enumerate(stimuli_c)
                     for k, r in enumerate(stimuli_r)}     # 50% offset at a start offset of 0
        self.flips = {}             # point -> (held offset, captured offset), measured
        self.aims = {}              # point -> the offset aimed at, midway in its final bracket
        self.copies = {}            # point -> copies run
        self.open = {}
        self.runs = 0

    def copy(self, point, end, target):
        i, k = point
        offset = target - self.zero[point]
        return (self.related, self.side, self.stimuli_c[i], self.stimuli_r[k], offset)

    def flip(self, point):
        """A finished point's flip in the offsets aimed at, which seed its neighbours: a kit
        inverter's 50% point moves with the cell's state, so the measured offset differs from the
        aimed one by a few ps that vary slowly over the grid."""
        return self.aims.get(point)

    def seed(self, point):
        """A first guess at a point's flip and the half-width of its bracket. Inside the grid the
        flips lie near a plane in the two slews' indices. Along an edge of the grid they grow about
        linearly with the root of the slew (C2R_1: 256 to 260 ps a root nanosecond along the related
        pin at the typical corner), so the last step is carried on in that measure."""
        i, k = point
        a, b, c = self.flip((i - 1, k)), self.flip((i, k - 1)), self.flip((i - 1, k - 1))
        if None not in (a, b, c):
            return a + b - c, NARROW
        roots_c = [s["slew"] ** 0.5 for s in self.stimuli_c]
        roots_r = [s["slew"] ** 0.5 for s in self.stimuli_r]
        for near, far, roots, n in (((i - 1, k), (i - 2, k), roots_c, i), ((i, k - 1), (i, k - 2), roots_r, k)):
            if self.flip(near) is not None and self.flip(far) is not None:
                rate = (self.flip(near) - self.flip(far)) / (roots[n - 1] - roots[n - 2])
                return self.flip(near) + rate * (roots[n] - roots[n - 1]), WIDTH
        known = [self.flip(q) for q in ((i - 1, k), (i, k - 1)) if self.flip(q) is not None]
        return (known[0] if known else 0.0), WIDTH

    def wanted(self):
        """Copies of the next round as (point, end, target), end being low, high or middle. A point
        opens once the points before it in both slews are finished."""
        for p in self.points:
            i, k = p
            before = [q for q in ((i - 1, k), (i, k - 1)) if min(q) >= 0]
            if p not in self.flips and p not in self.open and all(q in self.flips for q in before):
                seed, width = self.seed(p)
                self.open[p] = {"low": seed - width, "high": seed + width, "width": width,
                                "low_m": None, "high_m": None, "widened": 0}
        wanted = []
        for p, state in self.open.items():
            if state["low_m"] is None:
                wanted.append((p, "low", state["low"]))
            if state["high_m"] is None:
                wanted.append((p, "high", state["high"]))
            if state["low_m"] is not None and state["high_m"] is not None:
                wanted.append((p, "middle", (state["low"] + state["high"]) / 2))
        return wanted

    def take(self, results):
        """results: (point, end, target, measured offset, captured) of the round's copies."""
        self.runs += 1
        for p, end, target, m, captured in results:
            state = self.open[p]
            self.copies[p] = self.copies.get(p, 0) + 1
            if end == "middle" or (end == "low" and not captured) or (end == "high" and captured):
                side = "high" if captured else "low"

                # Keep a nearer end found this round: a low end that missed has become the high one
                if state[f"{side}_m"] is None or (target < state["high"] if captured else target > state["low"]):
                    state[side], state[f"{side}_m"] = target, m
                continue

            # The bracket missed the flip: keep the end as the other side and move out
            if state["widened"] >= WIDENINGS:
                raise ConstraintError(f"{self.name} at slews {p}: no flip within "
                                      f"{state['width'] * 1e12:.0f} ps of {target * 1e12:.0f} ps")
            state["widened"] += 1
            state["width"] *= 2
            if end == "low":
                state["high"], state["high_m"] = target, m
                state["low"], state["low_m"] = target - state["width"], None
            else:
                state["low"], state["low_m"] = target, m
                state["high"], state["high_m"] = target + state["width"], None
        for p, state in list(self.open.items()):
            if state["low_m"] is not None and state["high_m"] is not None and \
                    state["high"] - state["low"] <= RESOLUTION:
                self.flips[p] = (state["low_m"], state["high_m"])
                self.aims[p] = (state["low"] + state["high"]) / 2
                del self.open[p]

    def done(self):
        return not self.open and all(p in self.flips for p in self.points)

    def tables(self):
        """Recovery (the offset of the nearest captured run) and removal (the negated offset of the
        nearest held run), indexed [constrained slew][related slew]."""
        recovery = [[self.flips[(i, k)][1] for k in range(len(self.stimuli_r))] for i in range(len(self.stimuli_c))]
        removal = [[-self.flips[(i, k)][0] for k in range(len(self.stimuli_r))] for i in range(len(self.stimuli_c))]
        return recovery, removal


def run(folder, cell, constrained, searches, netlist_path, ports, corner, vdd, rounds=400):
    """Run searches side by side, every round's copies in one measurement."""
    folder = Path(folder)
    for round_ in range(rounds):
        asked = []
        for search in searches:
            if not search.done():
                asked += [(search, item) for item in search.wanted()]
        if not asked:
            return searches
        copies = [search.copy(p, end, target) for search, (p, end, target) in asked]
        got = measure(folder / f"round{round_}", cell, constrained, copies, netlist_path, ports, corner, vdd)
        for search in searches:
            mine = [(p, end, target, m, captured) for (s, (p, end, target)), (m, captured) in zip(asked, got)
                    if s is search]
            if mine:
                search.take(mine)
    if all(search.done() for search in searches):
        return searches
    raise ConstraintError(f"{constrained}: the searches did not end within {rounds} rounds")

