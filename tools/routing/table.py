#!/usr/bin/env python3
"""Routing table: each routing-set case drawn on 2 cores, against the kit cell of its function."""
import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import lefread  # noqa: E402
KIT = {"A21OI": "a21oi_1", "O21AI": "o21ai_1", "A22OI": "a22oi_1", "A221OI": "a221oi_1", "NAND3": "nand3_1",
       "NAND4": "nand4_1", "NOR3": "nor3_1", "NOR4": "nor4_1"}


def figures(path):
    text = Path(path).read_text()
    out = {}
    for line in text.splitlines():
        key, sep, value = line.partition(" = ")
        if sep:
            out.setdefault(key, value)
    return out, text


def kit_sites(lef, cell, site):
    try:
        size = lefread.read_macro(lef, f"sg13g2_{cell}")["size"]
    except (OSError, lefread.LefError) as e:
        sys.exit(f"table.py: {e}")
    if size is None:
        sys.exit(f"table.py: sg13g2_{cell} has no SIZE in {lef}")
    return round(size[0] / site)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kocgen", default=str(ROOT / "build" / "cmake" / "kocgen"))
    ap.add_argument("--cores", default="0,1")
    a = ap.parse_args()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lef = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    print("| case | kit cell, sites | bar, sites | placed sites, breaks | drawn sites | orders, widths tried | "
          "rlimit used: place, route (largest step) | time on 2 cores |")
    print("|---|---|---|---|---|---|---|---|")
    failed = 0
    with tempfile.TemporaryDirectory() as out:
        for case in sorted((ROOT / "tests" / "cases" / "routing").glob("*.cell")):
            start = time.monotonic()
            r = subprocess.run(["taskset", "-c", a.cores, a.kocgen, "--template", str(ROOT / "template" / "sg13g2.tmpl"),
                                "--out", out, str(case)], capture_output=True, text=True)
            seconds = time.monotonic() - start
            name = re.search(r'^cell\s*=\s*"(\w+)"', case.read_text(), re.M).group(1)
            print(f"routing {name}: exit {r.returncode}, {seconds:.1f} s", file=sys.stderr)
            if r.returncode != 0:
                failed += 1
                print(f"| {case.stem} | | | | did not route | | | {seconds:.1f} s |")
                continue
            place, _ = figures(Path(out) / "kocgen" / name / "place.txt")
            route, text = figures(Path(out) / "kocgen" / name / "route.txt")
            used = max(int(v) for v in re.findall(r"^step \d+ .*rlimit used (\d+)$", text, re.M))
            placed = int(place["sites"])
            kit = f"sg13g2_{KIT[name]}, {kit_sites(lef, KIT[name], 0.48)}" if name in KIT else "none"
            bar = kit_sites(lef, KIT[name], 0.48) if name in KIT else placed + 1
            print(f"| {case.stem} | {kit} | {bar} | {placed}, {place['breaks']} | {route['width_sites']} | "
                  f"{route['orders_tried'].split()[0]}, {route['widths_tried'].split()[0]} | "
                  f"{int(place['rlimit_used']):,}, {used:,} | {seconds:.1f} s |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
