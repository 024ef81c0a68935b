# ngspice runs for characterisation

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
LIMITS = ROOT / "signoff" / "kocgen.limits.toml"

# Transient step bound: the slowest grid point moved 0.1 ps from 10 ps to 1 ps. Fast edges take
# a finer step, because .meas interpolates between time points.
MAX_STEP = 10e-12
STEPS_PER_EDGE = 8


def max_step(edge):
    return max(1e-12, min(MAX_STEP, edge / STEPS_PER_EDGE))


def tran(end, step):
    """The .tran line, its stop rounded up to the next whole 0.1 ns past the last measurement."""
    stop = (math.floor(end / 1e-10 + 1e-6) + 1) * 1e-10
    return f".tran 1p {stop:.6g} 0 {step:.4g}"


TRAN = re.compile(r"^(\.tran\s+\S+\s+\S+\s+\S+\s+)(\S+)\s*$", re.M)
RETRIES = 2
VALUE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(?=\s|$)", re.I | re.M)


class SpiceError(Exception):
    pass


def corners():
    """The locked corners, by name: process, vdd, temp."""
    try:
        table = tomllib.loads(LIMITS.read_text())
        return {c["name"]: {"process": c["process"], "vdd": float(c["vdd"]), "temp": float(c["temp"])}
                for c in table["corner"]}
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as e:
        raise SpiceError(f"{LIMITS}: no corners ({e})")


def header(corner):
    """Models, temperature and supply of a corner, and the kit's cells."""
    c = corners().get(corner)
    if c is None:
        raise SpiceError(f"no corner {corner} in {LIMITS}")
    return "\n".join([
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}",
        f".temp {c['temp']:g}",
        f".param vdd={c['vdd']:g}",
        f".include {STDCELL}",
    ]) + "\n"


def spiceinit():
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
                      f"osdi {OSDI}/psp103.osdi", f"osdi {OSDI}/psp103_nqs.osdi"]) + "\n"


def parse(text, names, where):
    """The values printed as name = number; every name asked for must be there."""
    try:
        found = {m.group(1).lower(): float(m.group(2)) for m in VALUE.finditer(text)}
    except ValueError as e:
        raise SpiceError(f"{where}: a value ngspice printed is no number ({e})")
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise SpiceError(f"{where}: ngspice printed no {', '.join(missing[:5])}"
                         + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return {n: found[n.lower()] for n in names}


def run(folder, deck, names):
    """Run one deck in its own folder on one thread; return the named measurements."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")

    # Retry a run that stops on a breakpoint with a step bound 1% smaller: ngspice gives up with
    # "timestep too small" where its time points land within 1e-23 s of a breakpoint
    for attempt in range(RETRIES + 1):
        r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env)
        (folder / "run.log").write_text(r.stdout + r.stderr)
        if "Timestep too small" not in r.stdout + r.stderr or attempt == RETRIES:
            break
        deck = TRAN.sub(lambda m: f"{m.group(1)}{float(m.group(2)) * 0.99:.4g}", deck)
        (folder / "deck.sp").write_text(deck)
    errors = [line for line in r.stdout.splitlines() + r.stderr.splitlines()
              if re.match(r"\s*error\b", line, re.I) or "failed" in line.lower()]
    if r.returncode != 0:
        cause = f": {errors[0].strip()}" if errors else ""
        raise SpiceError(f"ngspice failed in {folder} (exit {r.returncode}){cause}")
    if errors:
        raise SpiceError(f"{folder}: {errors[0].strip()}")
    return parse(r.stdout, names, folder)


def subckt_ports(netlist, cell):
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SpiceError(f"no subcircuit {cell} in the netlist")


def instance(name, cell, ports, nets):
    return f"x{name} " + " ".join(nets[p] for p in ports) + f" {cell}"


def level(value):
    return "{vdd}" if value else "0"
