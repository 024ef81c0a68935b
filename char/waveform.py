#!/usr/bin/env python3
"""The normalised shape of a kit inverter's edge at a cell pin, for [models] waveform."""
import argparse
import json
import sys
from pathlib import Path

from . import extracted, kitlib, ramp, spice
from .cells import CELLS

SHARES = [0.001, 0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99, 0.999]


def deck(cell, pin, side, netlist_path, ports, corner, found, edge="rise"):
    lines = [f"{cell} pin {pin} edge shape (kocgen char)", spice.header(corner), f".include {netlist_path}",
             "vdrv vdrv 0 {vdd}", "vcell vcell 0 {vdd}"]
    line, stop = ramp.pulse("in0", "in0", 0.1e-9, found["rise"], found["rise"] + ramp.SETTLE, found["fall"])
    nets = {p: (p.lower() if p in side else f"s_{p.lower()}") for p in ports}
    nets.update({pin: "p0", "VDD": "vcell", "VSS": "0"})
    lines += [line, f"xdrv0 p0 in0 vdrv 0 {found['driver']}", ramp.instance("c0", cell, ports, nets)]
    lines += [f"v{p.lower()} {p.lower()} 0 {ramp.level(v)}" for p, v in side.items()]
    for n, share in enumerate(SHARES):
        level = share if edge == "rise" else round(1 - share, 6)
        lines.append(f".meas tran w{n} when v(p0)={{{level}*vdd}} {edge}=1")
    lines += [spice.tran(stop + found["fall"] + ramp.SETTLE, spice.max_step(found["slew"])), ".end"]
    return "\n".join(lines) + "\n"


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
    ap.add_argument("--slew", type=int, default=6, help="index slew whose ramp is used")
    ap.add_argument("--edge", choices=["rise", "fall"], default="rise",
                    help="the pin's edge; a falling one is given as the rise it mirrors")
    a = ap.parse_args(argv)
    netlist = spice.ROOT / "build" / "extracted" / f"{a.cell}.spice"
    folder = spice.ROOT / "build" / "char" / "waveform"
    try:
        slew = kitlib.read(a.corner)["delay"]["index_1"][a.slew] * 1e-9
        ports = extracted.ports(netlist, CELLS[a.cell])
        side = {p: 0 for p in CELLS[a.cell].inputs if p != a.pin}

        # Find the ramp into the inverter that gives the slew at the pin, then record its edge
        found = ramp.search(folder / "ramp", a.cell, a.pin, side, netlist, ports, a.corner, [slew])[0]
        v = spice.run(folder / "edge", deck(a.cell, a.pin, side, netlist, ports, a.corner, found, a.edge),
                      [f"w{n}" for n in range(len(SHARES))])
        points = shape([v[f"w{n}"] for n in range(len(SHARES))])
    except (OSError, KeyError, IndexError, ValueError, kitlib.KitError, spice.SpiceError, ramp.RampError,
            extracted.NetlistError) as e:
        print(f"waveform: {e}", file=sys.stderr)
        return 1
    print(f"# {'rising' if a.edge == 'rise' else 'falling'} edge of {found['driver']} at {a.cell} pin {a.pin}, {a.corner}, "
          f"slew {found['slew'] * 1e12:.1f} ps")
    print("waveform = " + json.dumps(points))
    return 0


if __name__ == "__main__":
    sys.exit(main())
