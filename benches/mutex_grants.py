#!/usr/bin/env python3
"""MUTEX2_1's grant figures from the mutex bench's waveforms."""
import os
import re
import sys
from pathlib import Path


class BenchError(Exception):
    pass


def read(path):
    """The columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no waveforms")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 3 or names[0] != "time":
        raise BenchError(f"{path}: no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(v) for v in line.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers")
        if len(values) != len(names):
            raise BenchError(f"{path}:{number}: {len(values)} values under {len(names)} names")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    return names, rows


def cases(names):
    """{case: (column of G1, column of G2)} from names such as v(p100_g1)."""
    found = {}
    for column, name in enumerate(names[1:], start=1):
        m = re.fullmatch(r"v\((\w+)_g([12])\)", name)
        if not m:
            raise BenchError(f"vector {name} is no grant")
        found.setdefault(m.group(1), [None, None])[int(m.group(2)) - 1] = column
    for case, pair in found.items():
        if None in pair:
            raise BenchError(f"case {case} lacks a grant")
    return found


def figures(names, rows, vdd):
    """Each case's largest min(G1, G2) over the run as a share of VDD, the largest of all, and
    the grants at the end: exactly one must be above mid-rail."""
    if not vdd > 0:
        raise BenchError(f"vdd = {vdd}")
    out = {}
    worst = 0.0
    for case, (one, two) in cases(names).items():
        peak = max(min(row[one], row[two]) for row in rows) / vdd
        out[f"peak_{case}"] = peak
        worst = max(worst, peak)
        held = [row for row in (rows[-1][one], rows[-1][two]) if row > vdd / 2]
        if len(held) != 1:
            raise BenchError(f"case {case} ends with {len(held)} grants held")
    out["both_high_frac"] = worst
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[0]) if argv else folder / "grants.txt"
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        result = figures(*read(path), vdd)
    except BenchError as e:
        print(f"mutex_grants: {e}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
