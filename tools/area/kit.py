#!/usr/bin/env python3
"""Area of a build from sg13g2_stdcell cells, from the kit's LEF sizes, against a kocgen cell's LEF."""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import lefread  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell", help="the kocgen cell's LEF, e.g. views/lef/C2_1.lef")
    ap.add_argument("kit_cells", nargs="+", help="kit cells of the build, e.g. nand2_1 o21ai_1 nand2_1")
    a = ap.parse_args()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    own = Path(a.cell)
    try:
        total = 0.0
        for name in a.kit_cells:
            area = lefread.area(kit, f"sg13g2_{name}")
            print(f"sg13g2_{name}_um2 = {area:.4f}")
            total += area
        ours = lefread.area(own, own.stem)
    except OSError as e:
        sys.exit(f"kit.py: {e.filename}: cannot read ({e.strerror})")
    except lefread.LefError as e:
        sys.exit(f"kit.py: {e}")
    print(f"kit_build_um2 = {total:.4f}")
    print(f"{own.stem}_um2 = {ours:.4f}")
    print(f"ratio = {ours / total:.3f}")


if __name__ == "__main__":
    main()
