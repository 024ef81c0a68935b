#!/usr/bin/env python3
"""Characterise one cell at one corner on its extracted netlist."""
import argparse
import json
import sys
import time
from pathlib import Path

from . import arcs, constraint, kitlib, leakage, ramp, spice
from .cells import CELLS

ROOT = spice.ROOT
TUNING_LOAD = 3          # the driver ramps of a step are tuned at the middle load (64.8 fF)


def characterise(cell_name, corner, out, netlist):
    cell = CELLS[cell_name]
    vdd = spice.corners()[corner]["vdd"]
    kit = kitlib.read(corner)
    slews = [s * 1e-9 for s in kit["delay"]["index_1"]]
    loads = [c * 1e-12 for c in kit["delay"]["index_2"]]
    text = Path(netlist).read_text()
    ports = ramp.subckt_ports(text, cell.name)
    netlist = Path(netlist).resolve()
    work = Path(out).parent / f"{cell.name}.run"

    result = {"cell": cell.name, "corner": corner, "vdd": vdd, "temp": spice.corners()[corner]["temp"],
              "thresholds": kit["thresholds"], "slews": slews, "loads": loads,
              "constraint_slews": [s * 1e-9 for s in kit["constraint"]["index_1"]],
              "ramps": {}, "records": {}}

    # Driver ramps, once a pin; pins with a constraint also take the constraint grid's slews
    checked = {p for c in cell.constraints for p in c[:2]}
    for pin in cell.inputs:
        start, _ = cell.experiments[pin][-1]
        side = {p: v for p, v in start.items() if p != pin}
        targets = sorted(set(slews) | (set(result["constraint_slews"]) if pin in checked else set()))
        print(f"{cell.name} {corner}: ramps of {pin}", flush=True)
        result["ramps"][pin] = ramp.search(work / f"ramp_{pin}", cell.name, pin, side, netlist, ports, corner, targets)

    def ramps_at(pin, values):
        return [next(r for r in result["ramps"][pin] if r["slew"] == v) for v in values]

    # Arcs, one run a sequence and slew; a sequence with no arc needs no load but the least
    for pin in cell.inputs:
        result["records"][pin] = []
        for i, found in enumerate(ramps_at(pin, slews)):
            print(f"{cell.name} {corner}: {pin} at {found['slew'] * 1e12:.1f} ps", flush=True)
            records = []
            for n, sequence in enumerate(cell.experiments[pin]):
                some = any(step.arcs for step in sequence[1])
                tuned = arcs.tune(work / f"tune_{pin}_{i}_{n}", cell, pin, sequence, netlist, ports, corner,
                                  found, loads[TUNING_LOAD] if some else loads[0])
                records += arcs.run(work / f"arcs_{pin}_{i}_{n}", cell, pin, sequence, netlist, ports, corner,
                                    dict(found, steps=tuned), loads if some else loads[:1], vdd)
            result["records"][pin].append(records)

    # Recovery and removal
    result["constraints"] = []
    for constrained, related, held in cell.constraints:
        print(f"{cell.name} {corner}: {constrained} against {related}", flush=True)
        found = constraint.search(work / f"constraint_{constrained}_{related}", cell, constrained, related,
                                  {held: 1}, netlist, ports, corner, ramps_at(constrained, result["constraint_slews"]),
                                  ramps_at(related, result["constraint_slews"]), vdd)
        result["constraints"].append({"pin": constrained, "related": related, "when": held, **found})

    print(f"{cell.name} {corner}: leakage", flush=True)
    result["leakage"] = leakage.run(work / "leakage", cell, netlist, ports, corner, vdd)
    Path(out).write_text(json.dumps(result, indent=1) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell", choices=sorted(CELLS))
    ap.add_argument("corner")
    ap.add_argument("--netlist", help="default build/extracted/CELL.spice")
    ap.add_argument("--out", help="default build/char/CORNER/CELL.json")
    a = ap.parse_args(argv)
    netlist = a.netlist or ROOT / "build" / "extracted" / f"{a.cell}.spice"
    out = Path(a.out or ROOT / "build" / "char" / a.corner / f"{a.cell}.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    try:
        characterise(a.cell, a.corner, out, netlist)
    except (spice.SpiceError, ramp.RampError, arcs.ArcError, kitlib.KitError, leakage.LeakageError,
            constraint.ConstraintError, OSError, ValueError) as e:
        print(f"characterise: {a.cell} {a.corner}: {e}", file=sys.stderr)
        return 1
    print(f"{a.cell} {a.corner}: done in {time.monotonic() - began:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
