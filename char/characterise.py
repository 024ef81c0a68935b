#!/usr/bin/env python3
"""Characterise one cell at one corner on its extracted netlist."""
import argparse
import json
import sys
import time
from pathlib import Path

from . import arcs, constraint, driver, edge, extracted, kitlib, leakage, spice
from .cells import CELLS

ROOT = spice.ROOT


def safer(first, second):
    """Each recovery or removal value the larger of two searches: the later release or the longer hold."""
    return [[max(a, b) for a, b in zip(row_a, row_b, strict=True)] for row_a, row_b in zip(first, second, strict=True)]


def constraints(work, cell, netlist, ports, corner, vdd, load, slews, waveform, thresholds):
    """Recovery and removal of every constrained pin, each value the safer of a search on the
    declared edges and one with kit inverters on both pins."""
    out = []
    for constrained in sorted({c[0] for c in cell.constraints}):
        checks = [c for c in cell.constraints if c[0] == constrained]
        driven = {}
        for pin in sorted({constrained} | {related for _, related, _ in checks}):
            print(f"{cell.name} {corner}: kit inverter nets of {pin} at the constraint slews", flush=True)
            driven[pin] = driver.search(work / f"net_{pin}_constraint", cell, pin, netlist, ports, corner, vdd, load,
                                        slews, edges=("fall",))
        ideal = [arcs.edge_drive(s, waveform, thresholds) for s in slews]

        searches = []
        for _, related, held in checks:
            side = {p: 0 for p in cell.inputs if p not in (constrained, related)}
            side[held] = 1
            searches.append(constraint.Search(f"{constrained} against {related}, declared edge", related, side,
                                              ideal, ideal))
            searches.append(constraint.Search(f"{constrained} against {related}, kit inverters", related, side,
                                              driven[constrained], driven[related]))
        print(f"{cell.name} {corner}: recovery and removal of {constrained}", flush=True)
        constraint.run(work / f"constraint_{constrained}", cell, constrained, searches, netlist, ports, corner, vdd)

        for n, (_, related, held) in enumerate(checks):
            on_edge, on_kit = searches[2 * n].tables(), searches[2 * n + 1].tables()
            out.append({"pin": constrained, "related": related, "when": held,
                        "recovery": safer(on_edge[0], on_kit[0]), "removal": safer(on_edge[1], on_kit[1]),
                        "declared": {"recovery": on_edge[0], "removal": on_edge[1]},
                        "kit": {"recovery": on_kit[0], "removal": on_kit[1],
                                "drives": {constrained: driven[constrained], related: driven[related]}},
                        "rounds": [searches[2 * n].runs, searches[2 * n + 1].runs],
                        "copies": [[[search.copies[(i, k)] for k in range(len(slews))] for i in range(len(slews))]
                                   for search in searches[2 * n:2 * n + 2]]})
    return out


def characterise(cell_name, corner, out, netlist):
    cell = CELLS[cell_name]

    # Check every input before a folder is made, to avoid leaving one behind a refusal
    corners = spice.corners()
    if corner not in corners:
        raise spice.SpiceError(f"no corner {corner} in {spice.LIMITS} ({', '.join(corners)})")
    vdd = corners[corner]["vdd"]
    ports = extracted.ports(netlist, cell)
    kit = kitlib.read(corner)
    waveform = edge.shape()
    slews = [s * 1e-9 for s in kit["delay"]["index_1"]]
    loads = [c * 1e-12 for c in kit["delay"]["index_2"]]
    netlist = Path(netlist).resolve()
    work = Path(out).parent / f"{cell.name}.run"
    work.mkdir(parents=True, exist_ok=True)

    result = {"cell": cell.name, "corner": corner, "vdd": vdd, "temp": corners[corner]["temp"],
              "thresholds": kit["thresholds"], "slews": slews, "loads": loads, "waveform": waveform,
              "constraint_slews": [s * 1e-9 for s in kit["constraint"]["index_1"]], "records": {}}

    # Leakage first: each step's energy takes off the quiet leakage of the state before it
    print(f"{cell.name} {corner}: leakage", flush=True)
    result["leakage"] = leakage.run(work / "leakage", cell, netlist, ports, corner, vdd)
    quiet = leakage.quiet(result["leakage"])

    # Arcs, one run a sequence and slew, each pin driven from a kit inverter whose net capacitance
    # gives the slew; a sequence with no arc needs no load but the least
    result["drives"] = {}
    for pin in cell.inputs:
        print(f"{cell.name} {corner}: kit inverter nets of {pin}", flush=True)
        drives = driver.search(work / f"net_{pin}", cell, pin, netlist, ports, corner, vdd, loads[0], slews)
        result["drives"][pin] = drives
        result["records"][pin] = []
        for i, (slew, drive) in enumerate(zip(slews, drives)):
            print(f"{cell.name} {corner}: {pin} at {slew * 1e12:.1f} ps from {drive['driver']}", flush=True)
            records = []
            for n, sequence in enumerate(cell.experiments[pin]):
                some = any(step.arcs for step in sequence[1])
                records += arcs.run(work / f"arcs_{pin}_{i}_{n}", cell, pin, sequence, netlist, ports, corner,
                                    drive, loads if some else loads[:1], vdd, quiet)
            result["records"][pin].append(records)

    result["constraints"] = constraints(work, cell, netlist, ports, corner, vdd, loads[0],
                                        result["constraint_slews"], waveform, kit["thresholds"])

    # Replace the records whole, so that a stopped run keeps the earlier ones
    part = Path(out).with_name(Path(out).name + ".part")
    part.write_text(json.dumps(result, indent=1) + "\n")
    part.replace(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell", choices=sorted(CELLS))
    ap.add_argument("corner")
    ap.add_argument("--netlist", help="default build/extracted/CELL.spice")
    ap.add_argument("--out", help="default build/char/CORNER/CELL.json")
    a = ap.parse_args(argv)
    netlist = a.netlist or ROOT / "build" / "extracted" / f"{a.cell}.spice"
    out = Path(a.out or ROOT / "build" / "char" / a.corner / f"{a.cell}.json")
    began = time.monotonic()
    try:
        characterise(a.cell, a.corner, out, netlist)
    except (spice.SpiceError, driver.DriverError, arcs.ArcError, kitlib.KitError, leakage.LeakageError,
            constraint.ConstraintError, edge.EdgeError, extracted.NetlistError, OSError, ValueError) as e:
        print(f"characterise: {a.cell} {a.corner}: {e}", file=sys.stderr)
        return 1
    print(f"{a.cell} {a.corner}: done in {time.monotonic() - began:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
