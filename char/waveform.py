#!/usr/bin/env python3
"""The normalised shape of a kit inverter's edge at a cell pin, for [models] waveform."""
import argparse
import json
import sys

from . import arcs, driver, extracted, kitlib, spice
from .cells import CELLS

SHARES = [0.001, 0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99, 0.999]


def deck(cell, pin, netlist_path, ports, corner, drive, load, vdd, edge="rise"):
    """The pin's reference sequence with the drive at one load, and the times at which the pin's
    edge at its reference step passes each share of the swing."""
    sequence, s = driver.reference(cell, pin, edge)
    copies = [(load, edge, drive["driver"], drive["net"][edge])]
    text, rows, _ = arcs.deck(cell, pin, sequence, netlist_path, ports, corner, drive, copies, vdd)
    t0 = rows[s]["start"]
    lines = []
    for n, share in enumerate(SHARES):
        level = share if edge == "rise" else round(1 - share, 6)
        lines.append(f".meas tran w{n} when v(p0)={{{level}*vdd}} {edge}=1 td={t0:.6g}")
    head, tail = text.rsplit(".tran", 1)
    return head + "\n".join(lines) + "\n.tran" + tail


def shape(times, lower=0.2, upper=0.8):
    """(time, share) with time 0 at the first share and the lower-to-upper span as the unit."""
    by_share = dict(zip(SHARES, times))
    span = by_share[upper] - by_share[lower]
    if span <= 0:
        raise ValueError("the edge does not rise between the slew thresholds")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("the edge is not monotonic")
    # The edge's ends, 0.1% from the rails, stand for the rails themselves
    shares = [0.0] + SHARES[1:-1] + [1.0]
    return [[round((t - times[0]) / span, 4), s] for t, s in zip(times, shares)]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("pin")
    ap.add_argument("corner")
    ap.add_argument("--slew", type=int, default=4, help="index slew whose net capacitance is used")
    ap.add_argument("--edge", choices=["rise", "fall"], default="rise",
                    help="the pin's edge; a falling one is given as the rise it mirrors")
    a = ap.parse_args(argv)
    netlist = spice.ROOT / "build" / "extracted" / f"{a.cell}.spice"
    folder = spice.ROOT / "build" / "char" / "waveform"
    try:
        cell = CELLS[a.cell]
        kit = kitlib.read(a.corner)
        slew = kit["delay"]["index_1"][a.slew] * 1e-9
        load = kit["delay"]["index_2"][0] * 1e-12
        vdd = spice.corners()[a.corner]["vdd"]
        ports = extracted.ports(netlist, cell)

        # Find the net capacitance that gives the slew at the pin, then record its edge
        drive = driver.search(folder / "net", cell, a.pin, netlist.resolve(), ports, a.corner, vdd, load, [slew],
                              edges=(a.edge,))[0]
        v = spice.run(folder / "edge", deck(cell, a.pin, netlist.resolve(), ports, a.corner, drive, load, vdd, a.edge),
                      [f"w{n}" for n in range(len(SHARES))])
        points = shape([v[f"w{n}"] for n in range(len(SHARES))])
    except (OSError, KeyError, IndexError, ValueError, kitlib.KitError, spice.SpiceError, driver.DriverError,
            extracted.NetlistError) as e:
        print(f"waveform: {e}", file=sys.stderr)
        return 1
    print(f"# {'rising' if a.edge == 'rise' else 'falling'} edge of {drive['driver']} at {a.cell} pin {a.pin}, "
          f"{a.corner}, slew {drive['pin_slew'][a.edge] * 1e12:.1f} ps, net {drive['net'][a.edge] * 1e15:.2f} fF")
    print("waveform = " + json.dumps(points))
    return 0


if __name__ == "__main__":
    sys.exit(main())
