#!/usr/bin/env python3
"""Layer densities of the block's final GDS from the kit's density deck."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DECK = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
GDS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "arbiter_pipeline" / "base" / "6_final.gds"
LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
LINE = re.compile(r":\s*(\w+)\s+Density % =\s*([0-9.]+)%\s*\[(.*)\]\s*$")
BOUND = re.compile(r"^\s*(Min|Max) = ([0-9.]+)%\s*$")


class DensityError(Exception):
    pass


def parse(text):
    """Density and bounds (percent) of every layer in a density log; each of LAYERS must be there
    exactly once."""
    found = {}
    for line in text.splitlines():
        m = LINE.search(line)
        if not m:
            if "Density %" in line:
                raise DensityError(f"density line not read: {line.strip()!r}")
            continue
        layer = m.group(1)
        if layer in found:
            raise DensityError(f"{layer}: density reported twice")
        bounds = {}
        for part in m.group(3).split(","):
            b = BOUND.match(part)
            if not b:
                raise DensityError(f"{layer}: bound not read: {part.strip()!r}")
            bounds[b.group(1).lower()] = float(b.group(2))
        found[layer] = {"density": float(m.group(2)), **bounds}
    missing = [layer for layer in LAYERS if layer not in found]
    if missing:
        raise DensityError(f"no density for {', '.join(missing)}")
    return found


def gaps(table):
    """Layers under their minimum or over their maximum, as (layer, density, bound, side)."""
    out = []
    for layer, row in table.items():
        if "min" in row and row["density"] < row["min"]:
            out.append((layer, row["density"], row["min"], "under"))
        if "max" in row and row["density"] > row["max"]:
            out.append((layer, row["density"], row["max"], "over"))
    return out


def run(gds, folder):
    gds, folder = Path(gds), Path(folder)
    if not gds.is_file():
        raise DensityError(f"{gds}: no such file (make block)")
    if not DECK.is_file():
        raise DensityError(f"{DECK}: the kit's DRC runner is missing")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*density*"):
        old.unlink()
    # The runner exits non-zero whenever a rule is violated, so its log decides
    r = subprocess.run([sys.executable,
                        str(DECK), f"--path={gds.resolve()}", "--topcell=arbiter_pipeline", "--density_only",
                        "--density_thr=1", f"--run_dir={folder.resolve()}"],
                       capture_output=True, text=True, cwd=DECK.parent)
    (folder / "run.txt").write_text(r.stdout + r.stderr)
    logs = sorted(folder.glob("*_density.log"))
    if len(logs) != 1:
        raise DensityError(f"the density deck wrote {len(logs)} logs (exit {r.returncode}); see {folder}/run.txt")
    return parse(logs[0].read_text())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", default=str(GDS))
    ap.add_argument("--out", default=str(ROOT / "build" / "block" / "density"))
    a = ap.parse_args(argv)
    print(f"density: the kit's density deck on {a.gds}")
    try:
        table = run(a.gds, a.out)
    except (DensityError, OSError) as e:
        print(f"density: {e}", file=sys.stderr)
        return 1
    print("layer      density_pct  min_pct  max_pct")
    for layer, row in table.items():
        low = f"{row['min']:.1f}" if "min" in row else "-"
        high = f"{row['max']:.1f}" if "max" in row else "-"
        print(f"{layer:10s} {row['density']:11.2f}  {low:>7s}  {high:>7s}")
    for layer, density, bound, side in gaps(table):
        print(f"density: {layer} at {density:.2f}% is {side} its {bound:.0f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
