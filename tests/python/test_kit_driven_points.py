"""Table points against sg13g2_inv_1 driving the related pin"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import kit_driver, libread, spice  # noqa: E402

DRIVER = "sg13g2_inv_1"
INPUT = 50e-12              # the inverter's input ramp, rail to rail
SLEW_TOLERANCE = 0.005      # the pin's slew within 0.5% of the index value
ROUNDS = 8
LIMIT, FLOOR = 0.05, 2e-12  # the specification's 5%, or 2 ps where that is more


def deck(cell, corner, copies, pin, edge, output, out_edge, load, start, stop):
    """copies: (net capacitance, events), events (time, input, level) from the inputs' start levels
    in a dict under None. The driven pin moves through the inverter's input. load is one
    capacitance on the measured output, or a capacitance for each output."""
    loads = load if isinstance(load, dict) else {output: load}
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    ports = spice.subckt_ports(netlist.read_text(), cell)
    lines = [f"{cell} {pin} driven by {DRIVER} (kocgen test)", spice.header(corner), f".include {netlist}",
             "vd vd 0 {vdd}", "vc vc 0 {vdd}"]
    names = []
    for k, (net, events) in enumerate(copies):
        levels = {p: [(0.0, v)] for p, v in events[None].items()}
        for t, p, v in events["steps"]:
            levels[p].append((t, v))
        for p, points in levels.items():
            flip = p == pin
            wave = []
            for t, v in points:
                v = 1 - v if flip else v
                if wave:
                    wave.append((t, wave[-1][1]))
                    t += INPUT if flip else 10e-12
                wave.append((t, v))
            node = f"i{k}" if flip else f"{p.lower()}{k}"
            lines.append(f"v{p.lower()}{k} {node} 0 pwl(" + " ".join(
                f"{t:.9g} {'{vdd}' if v else 0}" for t, v in wave) + ")")
        nets = {p: f"{p.lower()}{k}" for p in events[None]}
        nets.update({o: f"{o.lower()}{k}" for o in loads})
        nets.update({output: f"o{k}", "VDD": "vc", "VSS": "0"})
        lines += [f"xd{k} {pin.lower()}{k} i{k} vd 0 {DRIVER}", f"cn{k} {pin.lower()}{k} 0 {net:.6g}",
                  spice.instance(f"c{k}", cell, ports, nets)]
        lines += [f"cl{k}{o.lower()} {nets[o]} 0 {c:.6g}" for o, c in loads.items()]
        lo, hi = ("0.2", "0.8") if edge == "rise" else ("0.8", "0.2")
        node = f"{pin.lower()}{k}"
        lines += [f".meas tran s{k} trig v({node}) val={{{lo}*vdd}} {edge}=1 td={start:.9g} "
                  f"targ v({node}) val={{{hi}*vdd}} {edge}=1 td={start:.9g}",
                  f".meas tran d{k} trig v({node}) val={{0.5*vdd}} {edge}=1 td={start:.9g} "
                  f"targ v(o{k}) val={{0.5*vdd}} {out_edge}=1 td={start:.9g}"]
        names += [f"s{k}", f"d{k}"]
    lines += [spice.tran(stop, spice.max_step(2 * INPUT)), ".end"]
    return "\n".join(lines) + "\n", names


def driven(tmp_path, cell, corner, states, pin, edge, output, out_edge, slew, load, start, stop):
    """Delay of each state's copy with the net capacitance that gives the index slew at the pin,
    found by the secant method on each copy's own slew."""
    seen = [[(0.0, None)] for _ in states]
    nets = [slew / 5e3 for _ in states]          # a first guess: 5 kohm of drive
    for round_ in range(ROUNDS):
        text, names = deck(cell, corner, list(zip(nets, states)), pin, edge, output, out_edge, load, start, stop)
        v = spice.run(tmp_path / f"round{round_}", text, names)
        slews = [v[f"s{k}"] for k in range(len(states))]
        print(f"round {round_}: " + ", ".join(f"{n * 1e15:.2f} fF -> {s * 1e12:.1f} ps" for n, s in zip(nets, slews)))
        if all(abs(s - slew) <= SLEW_TOLERANCE * slew for s in slews):
            return [v[f"d{k}"] for k in range(len(states))]
        for k, s in enumerate(slews):
            seen[k].append((nets[k], s))
            (c0, s0), (c1, s1) = seen[k][-2], seen[k][-1]
            if s0 is None or s1 == s0:
                nets[k] = max(0.0, c1 * slew / s1)
            else:
                nets[k] = max(0.0, c1 + (slew - s1) * (c1 - c0) / (s1 - s0))
    pytest.fail(f"{cell} {pin}: no net capacitance gave {slew * 1e12:.1f} ps within {ROUNDS} rounds")


def table(corner, cell, output, related, when, edge, i, j):
    lib = libread.read(ROOT / "views" / "lib" / f"kocgen_{corner}.lib")
    return kit_driver.table_point(lib, cell, output, related, when, edge, i, j)


def within(got, want):
    return abs(got - want) <= max(LIMIT * want, FLOOR)


def test_c2_1_a_rise_at_96_6_ps_and_1_ff(tmp_path):
    corner = "typ_1p20V_25C"
    state = {None: {"A": 0, "B": 0}, "steps": [(1e-9, "B", 1), (3e-9, "A", 1)]}
    got = driven(tmp_path, "C2_1", corner, [state], "A", "rise", "Y", "rise", 96.6e-12, 1e-15, 3e-9, 6e-9)[0]
    want = table(corner, "C2_1", "Y", "A", "B", "rise", 1, 0)
    print(f"C2_1 A rise -> Y rise when B, 96.6 ps, 1 fF, {corner}: {DRIVER} {got * 1e12:.1f} ps, "
          f"table {want * 1e12:.1f} ps ({100 * (got - want) / want:+.1f}%)")
    assert within(got, want)


def test_c2r_1_r_rise_at_2507_ps_and_1_ff(tmp_path):
    # Y falls on R from each state that holds it high, each state with a table of its own
    corner = "typ_1p20V_25C"
    release = [(1e-9, "R", 0)]
    states = [{None: {"A": 1, "B": 1, "R": 1}, "steps": release + [(22e-9, "R", 1)]},
              {None: {"A": 1, "B": 1, "R": 1}, "steps": release + [(20e-9, "A", 0), (22e-9, "R", 1)]},
              {None: {"A": 1, "B": 1, "R": 1}, "steps": release + [(20e-9, "B", 0), (22e-9, "R", 1)]}]
    got = driven(tmp_path, "C2R_1", corner, states, "R", "rise", "Y", "fall", 2.5074e-9, 1e-15, 22e-9, 45e-9)
    wants = [table(corner, "C2R_1", "Y", "R", when, "fall", 6, 0) for when in ("A & B", "!A & B", "A & !B")]
    print(f"C2R_1 R rise -> Y fall, 2507 ps, 1 fF, {corner}: {DRIVER} " + ", ".join(f"{d * 1e12:.1f}" for d in got)
          + " ps in A & B, !A & B, A & !B; tables " + ", ".join(f"{w * 1e12:.1f}" for w in wants) + " ps")
    assert all(within(d, w) for d, w in zip(got, wants))


# MUTEX2_1's hand-over: R1 falls with R2 high, G1 falls into its own load and G2 rises once G1's
# pin is below mid-rail, so the old grant's load is part of the new grant's delay
HANDOVER = pytest.mark.xfail(strict=True, reason="listed miss: the hand-over table assumes equal loads on both "
                             "grants, and OpenSTA 3.1.0 times no Liberty form of the old grant's load without a "
                             "warning (signoff/pending, todo:liberty:mutex_handover_load)")


@HANDOVER
@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_mutex2_1_hand_over_with_the_old_grant_at_300_ff(tmp_path, corner):
    state = {None: {"R1": 1, "R2": 0}, "steps": [(1e-9, "R2", 1), (3e-9, "R1", 0)]}
    got = driven(tmp_path, "MUTEX2_1", corner, [state], "R1", "fall", "G2", "rise", 96.6e-12,
                 {"G1": 300e-15, "G2": 23.4e-15}, 3e-9, 9e-9)[0]
    want = table(corner, "MUTEX2_1", "G2", "R1", "R2", "rise", 1, 1)
    print(f"MUTEX2_1 R1 fall -> G2 rise when R2, 96.6 ps, G1 300 fF, G2 23.4 fF, {corner}: {DRIVER} "
          f"{got * 1e12:.1f} ps, table {want * 1e12:.1f} ps ({100 * (got - want) / want:+.1f}%)")
    assert within(got, want)
