#!/usr/bin/env python3
"""Keeper stall margin of a C-element on its extracted netlist."""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Each side's contest: the inputs that set the state, then those that must flip it against the
# keeper side grown by a parallel device. The NMOS side holds x low (Y high) against the
# pull-up; the PMOS side holds x high (Y low) against the pull-down. Each cell takes its weakest
# path: C2R_1 keeps R low, ACP2_1 flips x high through A alone with B high.
CASES = {
    "C2_1": {"ports": ["A", "B", "Y"],
             "nmos": ({"A": 1, "B": 1}, {"A": 0, "B": 0}),
             "pmos": ({"A": 0, "B": 0}, {"A": 1, "B": 1})},
    "C2R_1": {"ports": ["A", "B", "R", "Y"],
              "nmos": ({"A": 1, "B": 1, "R": 0}, {"A": 0, "B": 0, "R": 0}),
              "pmos": ({"A": 0, "B": 0, "R": 0}, {"A": 1, "B": 1, "R": 0})},
    "ACP2_1": {"ports": ["A", "B", "Y"],
               "nmos": ({"A": 1, "B": 1}, {"A": 0, "B": 1}),
               "pmos": ({"A": 0, "B": 0}, {"A": 1, "B": 1})},
}
STEP_NS, END_NS = 2.0, 12.0
RESOLUTION = 0.01   # the bisection stops once the two widths are 1% apart
GROWTH = 64         # the widest keeper side tried, as a multiple of the drawn one


class BenchError(Exception):
    pass


def keeper(cell):
    """The drawn keeper of the cell file: (wn, wp, l) in um."""
    path = ROOT / "cells" / cell / f"{cell}.cell"
    try:
        k = tomllib.loads(path.read_text())["keeper"]
        return float(k["wn"]), float(k["wp"]), float(k["l"])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as e:
        raise BenchError(f"{path}: no keeper ({e})")


def grown(netlist, cell, side, width, length):
    """The cells' netlist with a device in parallel with one side of the keeper, inside the cell;
    none where the width is not above zero."""
    if width <= 0:
        return netlist
    device = (f"Xstall x Y VSS VSS sg13_lv_nmos w={width:.4f}u l={length}u ng=1" if side == "nmos"
              else f"Xstall x Y VDD VDD sg13_lv_pmos w={width:.4f}u l={length}u ng=1")
    pattern = re.compile(rf"(^\.subckt {re.escape(cell)}\b.*?)(^\.ends)", re.S | re.M | re.I)
    if not pattern.search(netlist):
        raise BenchError(f"no subcircuit {cell} in the netlist")
    return pattern.sub(lambda m: m.group(1) + device + "\n" + m.group(2), netlist, count=1)


def deck(cell, side, header, cells):
    start, end = CASES[cell][side]
    lines = [f"{cell} keeper stall, {side} side (kocgen)", f".include {header}", f".include {cells}",
             "vdd vdd 0 {vdd}"]
    for port in CASES[cell]["ports"][:-1]:
        a, b = start[port], end[port]
        lines.append(f"v{port.lower()} {port.lower()} 0 pwl(0 {{{a}*vdd}} {STEP_NS}n {{{a}*vdd}} "
                     f"{STEP_NS + 0.05}n {{{b}*vdd}})")
    pins = " ".join(p.lower() for p in CASES[cell]["ports"])
    lines += [f"xdut {pins} vdd 0 {cell}", f".tran 10p {END_NS + 0.5}n",
              f".meas tran y_end find v(y) at={END_NS}n", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, where):
    m = re.search(r"^y_end\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not m:
        raise BenchError(f"{where}: no y_end in the ngspice output")
    return float(m.group(1))


def switches(cell, side, width, length, vdd, folder, header, netlist):
    """One run: does Y flip against a keeper side this wide?"""
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(grown(netlist, cell, side, width, length))
    (folder / "deck.sp").write_text(deck(cell, side, header, cells))
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    # Run ngspice on one thread: the kit's .spiceinit leaves the thread count to ngspice
    kit = pdk / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=str(pdk), PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env)
    (folder / "run.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"ngspice failed in {folder} (exit {r.returncode})")
    y = parse(r.stdout, folder)
    return y < vdd / 2 if side == "nmos" else y > vdd / 2


def bisect(flips, drawn):
    """The width of a keeper side at which Y stalls: the least that stalls, to RESOLUTION, found
    between the drawn width (which must flip) and GROWTH times it (which must stall)."""
    low, high = drawn, drawn * GROWTH
    if not flips(low):
        raise BenchError(f"the drawn keeper side ({drawn} um) already stalls: Y never switches")
    if flips(high):
        raise BenchError(f"Y still switches against a keeper side of {high} um")
    while (high - low) > RESOLUTION * low:
        middle = (low + high) / 2
        if flips(middle):
            low = middle
        else:
            high = middle
    return high


def margin(stall_n, drawn_n, stall_p, drawn_p):
    """The smaller side's stall width over its drawn width, and which side that is."""
    n, p = stall_n / drawn_n, stall_p / drawn_p
    return (n, "nmos") if n <= p else (p, "pmos")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell", choices=sorted(CASES))
    a = ap.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        wn, wp, length = keeper(a.cell)
        stall = {}
        for side, drawn in (("nmos", wn), ("pmos", wp)):
            count = iter(range(1000))

            def flips(total, side=side, drawn=drawn):
                # The added device carries the width over the drawn keeper's
                return switches(a.cell, side, total - drawn, length, vdd, folder / f"{side}_{next(count):02d}",
                                header, netlist)

            stall[side] = bisect(flips, drawn)
            print(f"stall_{side}_um = {stall[side]:.4f}")
            print(f"margin_{side} = {stall[side] / drawn:.4f}")
        value, side = margin(stall["nmos"], wn, stall["pmos"], wp)
    except (BenchError, KeyError, OSError, ValueError) as e:
        print(f"keeper_stall: {e}", file=sys.stderr)
        return 1
    print(f"margin = {value:.4f}")
    print(f"margin_side = {1 if side == 'nmos' else 2}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
