#!/usr/bin/env python3
"""Area of a build from sg13g2_stdcell cells, from the kit's LEF sizes, against a kocgen cell's LEF."""
import argparse
import os
import re
import sys
from pathlib import Path


def size(lef_text, macro, where):
    m = re.search(rf"^MACRO {re.escape(macro)}\s*$.*?^\s*SIZE ([0-9.]+) BY ([0-9.]+)", lef_text, re.S | re.M)
    if not m:
        sys.exit(f"kit.py: no MACRO {macro} with a SIZE in {where}")
    return float(m.group(1)) * float(m.group(2))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell", help="the kocgen cell's LEF, e.g. views/lef/C2_1.lef")
    ap.add_argument("kit_cells", nargs="+", help="kit cells of the build, e.g. nand2_1 o21ai_1 nand2_1")
    a = ap.parse_args()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    text = kit.read_text()
    total = 0.0
    for name in a.kit_cells:
        area = size(text, f"sg13g2_{name}", kit)
        print(f"sg13g2_{name}_um2 = {area:.4f}")
        total += area
    own = Path(a.cell)
    macro = own.stem
    ours = size(own.read_text(), macro, own)
    print(f"kit_build_um2 = {total:.4f}")
    print(f"{macro}_um2 = {ours:.4f}")
    print(f"ratio = {ours / total:.3f}")


if __name__ == "__main__":
    main()
