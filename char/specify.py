#!/usr/bin/env python3
"""Fill the Verilog models' specify delays from the typical corner's Liberty."""
import argparse
import re
import sys
from pathlib import Path

from . import libread

ROOT = Path(__file__).resolve().parents[1]
CORNER = "typ_1p20V_25C"
# The point of each table that the models carry: the kit's second index slew (0.0966 ns) and
# second load (0.0234 pF), an input from a small gate and a fanout of a few gates.
SLEW_INDEX, LOAD_INDEX = 1, 1
PATH = re.compile(r"^(\s*)\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(([^)]*)\)\s*;", re.M)
BLOCK = re.compile(r"(^\s*specify\s*$)(.*?)(^\s*endspecify\s*$)", re.S | re.M)


class SpecifyError(Exception):
    pass


def delays(lib, cell):
    """Rise and fall delay (ns) of each (input, output) at the chosen point: the greatest over the
    arc's `when` states, None for an edge that no table gives."""
    group = libread.find(lib, "cell", cell)
    out = {}
    for pin in libread.children(group, "pin"):
        for timing in libread.children(pin, "timing"):
            if timing["attrs"].get("timing_type", "combinational") != "combinational":
                continue
            key = (timing["attrs"]["related_pin"], pin["args"][0])
            entry = out.setdefault(key, {"rise": None, "fall": None})
            for edge in ("rise", "fall"):
                tables = libread.children(timing, f"cell_{edge}")
                if not tables:
                    continue
                _, _, grid = libread.table(tables[0])
                value = grid[SLEW_INDEX][LOAD_INDEX]
                entry[edge] = value if entry[edge] is None else max(entry[edge], value)
    return out


def fill(text, table, cell):
    """The model with each specify path's delays replaced; an edge with no table takes the
    other edge's value, since a path must carry both."""
    m = BLOCK.search(text)
    if not m:
        raise SpecifyError(f"{cell}: the model has no specify block")
    used = set()

    def path(pm):
        key = (pm.group(2), pm.group(3))
        if key not in table:
            raise SpecifyError(f"{cell}: no Liberty arc for ({key[0]} => {key[1]})")
        used.add(key)
        rise, fall = table[key]["rise"], table[key]["fall"]
        if rise is None and fall is None:
            raise SpecifyError(f"{cell}: the Liberty arc ({key[0]} => {key[1]}) has no delay table")
        rise = fall if rise is None else rise
        fall = rise if fall is None else fall
        return f"{pm.group(1)}({key[0]} => {key[1]}) = ({rise:.4f}, {fall:.4f});"

    for line in m.group(2).splitlines():
        if line.strip() and not line.strip().startswith("//") and not PATH.match(line):
            raise SpecifyError(f"{cell}: the specify line {line.strip()!r} is no plain path")
    body = PATH.sub(path, m.group(2))
    missing = sorted(set(table) - used)
    if missing:
        raise SpecifyError(f"{cell}: the model has no path for {', '.join(f'{a} => {b}' for a, b in missing)}")
    return text[:m.start(2)] + body + text[m.end(2):]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--lib", default=str(ROOT / "build" / "lib" / f"kocgen_{CORNER}.lib"))
    ap.add_argument("--models", default=str(ROOT / "cells"), help="folder of CELL/CELL.v")
    a = ap.parse_args(argv)
    try:
        lib = libread.read(a.lib)
        for cell in a.cells:
            path = Path(a.models) / cell / f"{cell}.v"
            text = path.read_text()
            path.write_text(fill(text, delays(lib, cell), cell))
            print(f"specify: {path} filled from {a.lib}")
    except (libread.LibertyError, SpecifyError, OSError, KeyError, IndexError) as e:
        print(f"specify: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
