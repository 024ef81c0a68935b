#!/usr/bin/env python3
"""A cell's delay from one input on two netlists: the annotated pre-layout one against the extracted.

    delay.py ANNOTATED EXTRACTED [--deck benches/c2_1_delay.sp] [--tol 0.20] [--run DIR]

The tolerance, 20%: the two netlists model the wiring differently. The extracted one carries
the wiring capacitance with the kit's pre_layout=0; the pre-layout one has no wiring and keeps
the kit's pre_layout=1, whose larger gate overlap stands in for it. The junctions themselves
agree (junctions.py). 20% still fails a factor of 2 either way.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "c2_1_delay.sp"
FIGURES = ("td_rise", "td_fall")


class BenchError(Exception):
    pass


def run(netlist, folder, deck=DECK):
    """Run the deck on `netlist` in `folder`; return {figure: seconds}."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no such netlist")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"{spiceinit}: the kit's .spiceinit is missing")
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    shutil.copy(netlist, folder / "netlist.spice")
    shutil.copy(deck, folder / "deck.sp")
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env)
    (folder / "run.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"ngspice failed in {folder} (exit {r.returncode})")
    return parse(r.stdout, folder)


def parse(text, where):
    out = {}
    for fig in FIGURES:
        m = re.search(rf"^{fig}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not m:
            raise BenchError(f"{where}: no {fig} in the ngspice output")
        val = float(m.group(1))
        if not val > 0:
            raise BenchError(f"{where}: {fig} = {val} is not a delay")
        out[fig] = val
    return out


def worst(a, b):
    """Largest relative deviation of a against b over the figures: (value, figure)."""
    best = (-1.0, "")
    for fig in FIGURES:
        if fig not in a or fig not in b:
            raise BenchError(f"{fig} is missing")
        dev = abs(a[fig] - b[fig]) / b[fig]
        if dev > best[0]:
            best = (dev, fig)
    return best


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("annotated")
    ap.add_argument("extracted")
    ap.add_argument("--deck", default=str(DECK))
    ap.add_argument("--tol", type=float, default=0.20)
    ap.add_argument("--run", default=str(ROOT / "build" / "benches" / "c2_1_delay"))
    a = ap.parse_args(argv)
    try:
        if not Path(a.deck).is_file():
            raise BenchError(f"{a.deck}: no such deck")
        an = run(a.annotated, Path(a.run) / "annotated", a.deck)
        ex = run(a.extracted, Path(a.run) / "extracted", a.deck)
        dev, fig = worst(an, ex)
    except BenchError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for fig_name in FIGURES:
        print(f"annotated_{fig_name}_ps = {an[fig_name] * 1e12:.2f}")
        print(f"extracted_{fig_name}_ps = {ex[fig_name] * 1e12:.2f}")
    print(f"delay_worst_dev = {dev:.4f}")
    print(f"delay_worst_at = {fig}")
    print(f"delay_tolerance = {a.tol}")
    return 0 if dev <= a.tol else 1


if __name__ == "__main__":
    sys.exit(main())
