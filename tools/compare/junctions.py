#!/usr/bin/env python3
"""Per-net junction area and perimeter: the annotated netlist against an extraction.

    junctions.py ANNOTATED EXTRACTED CELL [--tol 0.02]

Each device's AS and PS go to its source net, AD and PD to its drain net, summed per net and
per device type (NMOS and PMOS junctions are different diffusions). Prints, as
`name = value`, every net's figures and the worst relative deviation; exits 1 when the worst
exceeds the tolerance, 2 when a netlist cannot be read or the two name different nets.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist import NetlistError, devices  # noqa: E402


def per_net(devs):
    """{(type, net): [area m2, perimeter m]}"""
    out = {}
    for d in devs:
        for net, a, p in ((d["s"], d["as"], d["ps"]), (d["d"], d["ad"], d["pd"])):
            acc = out.setdefault((d["type"], net), [0.0, 0.0])
            acc[0] += a
            acc[1] += p
    return out


def worst(annotated, extracted):
    """The largest relative deviation over nets and both figures: (value, 'type:net:figure').
    Raises NetlistError when the two do not name the same junction nets."""
    if set(annotated) != set(extracted):
        raise NetlistError(f"junction nets differ: annotated {sorted(annotated)} extracted {sorted(extracted)}")
    best = (-1.0, "")
    for key in sorted(annotated):
        for i, fig in enumerate(("area", "perimeter")):
            a, e = annotated[key][i], extracted[key][i]
            if e <= 0:
                raise NetlistError(f"extracted {fig} of {key} is {e}")
            dev = abs(a - e) / e
            if dev > best[0]:
                best = (dev, f"{key[0]}:{key[1]}:{fig}")
    return best


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("annotated")
    ap.add_argument("extracted")
    ap.add_argument("cell")
    ap.add_argument("--tol", type=float, default=0.02)
    a = ap.parse_args(argv)
    try:
        an = per_net(devices(a.annotated, a.cell))
        ex = per_net(devices(a.extracted, a.cell))
        dev, where = worst(an, ex)
    except NetlistError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for key in sorted(an):
        print(f"{key[0]}_{key[1]}_area_um2 = {an[key][0] * 1e12:.5f} (extracted {ex[key][0] * 1e12:.5f})")
        print(f"{key[0]}_{key[1]}_perimeter_um = {an[key][1] * 1e6:.4f} (extracted {ex[key][1] * 1e6:.4f})")
    print(f"junction_worst_dev = {dev:.5f}")
    print(f"junction_worst_at = {where}")
    print(f"junction_tolerance = {a.tol}")
    return 0 if dev <= a.tol else 1


if __name__ == "__main__":
    sys.exit(main())
