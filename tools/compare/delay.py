#!/usr/bin/env python3
"""C2_1's delay from A on two netlists: the annotated pre-layout one against the extracted.

    delay.py ANNOTATED EXTRACTED [--tol 0.20] [--run build/benches/c2_1_delay]

Runs benches/c2_1_delay.sp (each input from a kit sg13g2_inv_1, Y loaded by one) once on each
netlist, in a run folder of its own, one ngspice thread each. Prints td_rise and td_fall of
both as `name = value`, and the worst relative deviation; exits 1 above the tolerance, 2 when
a run fails or a figure is missing.

The tolerance, 20%: the two netlists model the wiring differently. The extracted one carries
the wiring capacitance (2.26 fF in C2_1, the sum of its Cw lines after `signoff extract
signoff/kocgen.toml C2_1`, 2026-12-20) with the kit's pre_layout=0;
the pre-layout one has no wiring and keeps the kit's pre_layout=1, whose larger gate overlap
stands in for it. The junctions themselves agree (junctions.py). 20% still fails a factor of
2 either way. Run on C2_1 as routed by z3 (2026-12-20): rise 85.2 ps annotated against
80.8 ps extracted, fall 113.7 against 107.8 ps: 5.5% at worst.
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


def run(netlist, folder):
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
    shutil.copy(DECK, folder / "deck.sp")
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
    ap.add_argument("--tol", type=float, default=0.20)
    ap.add_argument("--run", default=str(ROOT / "build" / "benches" / "c2_1_delay"))
    a = ap.parse_args(argv)
    try:
        an = run(a.annotated, Path(a.run) / "annotated")
        ex = run(a.extracted, Path(a.run) / "extracted")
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
