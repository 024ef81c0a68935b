#!/usr/bin/env python3
"""Forward latency of one pipeline stage on the extracted cells."""
import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import arcs, spice  # noqa: E402
from char import edge as declared  # noqa: E402
from char.cells import CELLS  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "C2R_1.spice"
FOLDER = ROOT / "build" / "stage_latency"
THRESHOLDS = {"slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
              "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0}
EDGES = ("rise", "fall")

# Edge times, with A's edge after the state has settled
B_START = arcs.LEAD
A_START = arcs.LEAD + arcs.SIDE_EDGE + arcs.SETTLE


class BenchError(Exception):
    pass


def checked(corner, edge_name, slew, wire):
    """The corner's supply, once the arguments are known to be usable."""
    if edge_name not in EDGES:
        raise BenchError(f"edge {edge_name!r} is neither rise nor fall")
    if not (isinstance(slew, (int, float)) and math.isfinite(slew) and slew > 0):
        raise BenchError(f"slew {slew!r} s is not a positive finite time")

    # Allow zero wire, which times the pins alone
    if not (isinstance(wire, (int, float)) and math.isfinite(wire) and wire >= 0):
        raise BenchError(f"wire {wire!r} F is not a finite capacitance of zero or more")
    try:
        corners = spice.corners()
    except spice.SpiceError as e:
        raise BenchError(str(e)) from None
    if corner not in corners:
        raise BenchError(f"unknown corner {corner!r} (known: {', '.join(sorted(corners))})")
    if not NETLIST.is_file():
        raise BenchError(f"{NETLIST} is missing: run `make lib` first")
    return corners[corner]["vdd"]


def ports():
    """Port order of the stage and of each kit load, from their .subckt lines."""
    try:
        kit = spice.STDCELL.read_text()
        return {"C2R_1": spice.subckt_ports(NETLIST.read_text(), "C2R_1"),
                "sg13g2_inv_1": spice.subckt_ports(kit, "sg13g2_inv_1"),
                "sg13g2_dllrq_1": spice.subckt_ports(kit, "sg13g2_dllrq_1")}
    except OSError as e:
        raise BenchError(f"cannot read a netlist ({e})") from None
    except spice.SpiceError as e:
        raise BenchError(str(e)) from None


def deck(corner, edge_name, slew, wire, vdd, order):
    """The deck and the names that it prints."""
    rising = edge_name == "rise"
    waveform = declared.shape()
    ramp_a = declared.length(waveform, slew, edge_name, THRESHOLDS)
    end = A_START + ramp_a + arcs.settle(CELLS["C2R_1"], wire)
    name = f"stage_{edge_name}"

    lines = [f"C2R_1 u_stage2 {edge_name}, slew {slew * 1e12:.1f} ps, wire {wire * 1e15:.2f} fF (kocgen bench)",
             spice.header(corner), f".include {NETLIST}", "vc vc 0 {vdd}", "vr r 0 0"]

    # Set the state with B, which starts at A's level and then moves to let A's edge through
    b_from, b_to = (0, 1) if rising else (1, 0)
    b_points = [(0.0, spice.level(b_from)), (B_START, spice.level(b_from)), (B_START + arcs.SIDE_EDGE, spice.level(b_to))]
    lines.append(f"vb b 0 {arcs.pwl(b_points)}")

    # Drive A on the declared edge
    points = [(0.0, vdd * (0.0 if rising else 1.0))]
    points += declared.volts(waveform, slew, A_START, edge_name, THRESHOLDS, vdd)
    lines.append(f"va a 0 {arcs.pwl(points)}")

    # Place the stage and the loads of its net. The next stage shares B, so it switches with Y as it
    # does in a pipeline with room ahead, and its Miller charge is part of the load.
    lines += [spice.instance("stage2", "C2R_1", order["C2R_1"],
                            {"A": "a", "B": "b", "R": "r", "Y": "y", "VDD": "vc", "VSS": "0"}),
              spice.instance("stage3", "C2R_1", order["C2R_1"],
                            {"A": "y", "B": "b", "R": "r", "Y": "y3", "VDD": "vc", "VSS": "0"}),
              spice.instance("stage2_n", "sg13g2_inv_1", order["sg13g2_inv_1"],
                            {"A": "y", "Y": "y_n", "VDD": "vc", "VSS": "0"}),
              spice.instance("id2", "sg13g2_dllrq_1", order["sg13g2_dllrq_1"],
                            {"D": "0", "GATE_N": "y", "RESET_B": "vc", "Q": "q", "VDD": "vc", "VSS": "0"}),
              f"cwire y 0 {wire:.6g}"]

    # Measure the delay and the levels around it
    lines += [f".meas tran {name} trig v(a) val={{0.5*vdd}} {edge_name}=1 td={A_START:.6g} "
              f"targ v(y) val={{0.5*vdd}} {edge_name}=1 td={A_START:.6g}",
              f".meas tran a_before find v(a) at={A_START:.6g}",
              f".meas tran a_after find v(a) at={end:.6g}",
              f".meas tran y_before find v(y) at={A_START:.6g}",
              f".meas tran y_after find v(y) at={end:.6g}",
              spice.tran(end, spice.max_step(slew * 2)), ".end"]
    return "\n".join(lines) + "\n", [name, "a_before", "a_after", "y_before", "y_after"]


def measure(corner, edge, slew, wire, folder):
    """Seconds from A's 50% crossing to Y's on the named edge."""
    vdd = checked(corner, edge, slew, wire)
    order = ports()
    try:
        text, names = deck(corner, edge, slew, wire, vdd, order)
        values = spice.run(folder, text, names)
    except (spice.SpiceError, declared.EdgeError, OSError) as e:
        raise BenchError(str(e)) from None

    # Reject a run in which A or Y did not make the named move
    start, stop = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    for node in ("a", "y"):
        before, after = values[f"{node}_before"], values[f"{node}_after"]
        if abs(before - start) > arcs.SETTLED * vdd or abs(after - stop) > arcs.SETTLED * vdd:
            raise BenchError(f"{folder}: {node.upper()} went from {before:.3f} V to {after:.3f} V, "
                             f"not from {start:.2f} V to {stop:.2f} V")
    return values[f"stage_{edge}"]


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"stage_latency: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    ap = Parser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--edge", required=True, choices=EDGES)
    ap.add_argument("--slew", required=True, type=float, help="20-80%% slew of A (ps)")
    ap.add_argument("--wire", required=True, type=float, help="wire capacitance at Y (fF)")
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    folder = a.out or FOLDER / f"{a.corner}_{a.edge}"

    print(f"stage_latency: {a.corner}, A {a.edge}, slew {a.slew:g} ps, wire {a.wire:g} fF, in {folder}")
    try:
        delay = measure(a.corner, a.edge, a.slew * 1e-12, a.wire * 1e-15, folder)
    except BenchError as e:
        print(f"stage_latency: {e}", file=sys.stderr)
        return 1
    print(f"stage_{a.edge} = {delay * 1e12:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
