#!/usr/bin/env python3
"""Gate-level simulation of the block and of MUTEX2_1 alone, with specify delays."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
KIT_MODELS = PLATFORM / "verilog" / "sg13g2_stdcell.v"
NETLIST = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "arbiter_pipeline" / "base" / "6_final.v"
CASES = ROOT / "tests" / "cases" / "block"
VALUE = re.compile(r"^(\w+) = (\S+)$")
KIT_WARNINGS = ("Timing checks are not supported", "ifnone with an edge-sensitive path is not supported")


class SimError(Exception):
    pass


def mutex_instance(netlist):
    """Name of the one MUTEX2_1 instance in a netlist."""
    names = re.findall(r"^\s*MUTEX2_1\s+(\S+)\s*\(", Path(netlist).read_text(), re.M)
    if len(names) != 1:
        raise SimError(f"{netlist}: {len(names)} MUTEX2_1 instances where one was expected")
    return names[0].lstrip("\\")


def compile_and_run(sources, defines, folder, top):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not Path(source).is_file():
            raise SimError(f"{source}: no such file")
    command = ["iverilog", "-gspecify", "-s", top, "-o", str(folder / "sim.vvp")]
    command += [f"-D{d}" for d in defines] + [str(s) for s in sources]
    r = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.txt").write_text(r.stdout + r.stderr)
    # The kit's models carry timing checks and edge paths that iverilog skips with a warning
    problems = [line for line in (r.stdout + r.stderr).splitlines()
                if line.strip() and not any(w in line for w in KIT_WARNINGS)]
    if r.returncode != 0 or problems:
        raise SimError(f"iverilog: {problems[0] if problems else f'exit {r.returncode}'}")
    r = subprocess.run(["vvp", "-n", str(folder / "sim.vvp")], capture_output=True, text=True, cwd=folder)
    (folder / "vvp.txt").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise SimError(f"vvp exited {r.returncode}; see {folder}/vvp.txt")
    return r.stdout


def results(text):
    """The `name = value` lines of a testbench; every one must be there, and result = pass."""
    values = {}
    for line in text.splitlines():
        m = VALUE.match(line.strip())
        if m:
            values[m.group(1)] = m.group(2)
    if "result" not in values:
        raise SimError("the testbench printed no result")
    return values


def cell_models(folder):
    """The Verilog model of every cell of [library] cells."""
    # Read the list here rather than on import: the mutex run is also made in a copy that holds
    # block/sim.py and its own sources alone
    from char import library
    try:
        return [Path(folder) / c / f"{c}.v" for c in library.cells()]
    except library.LibraryError as e:
        raise SimError(str(e)) from None


def block(netlist, folder, models=ROOT / "cells"):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimError(f"{netlist}: no such file (make block)")
    mutex = mutex_instance(netlist)
    sources = [CASES / "arbiter_pipeline_tb.v", netlist, KIT_MODELS]
    sources += cell_models(models)
    return compile_and_run(sources, [f"MUTEX=dut.{mutex}"], folder, "arbiter_pipeline_tb")


def mutex(folder):
    sources = [CASES / "mutex_tb.v", ROOT / "cells" / "MUTEX2_1" / "MUTEX2_1.v"]
    return compile_and_run(sources, [], folder, "mutex_tb")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("design", choices=["block", "mutex"])
    ap.add_argument("--netlist", default=str(NETLIST), help="the block's gate-level netlist")
    ap.add_argument("--out", help="run folder (default build/sim/DESIGN)")
    a = ap.parse_args(argv)
    folder = Path(a.out or ROOT / "build" / "sim" / a.design)
    print(f"sim: {a.design} in {folder}")
    try:
        text = block(a.netlist, folder) if a.design == "block" else mutex(folder)
        values = results(text)
    except (SimError, OSError) as e:
        print(f"sim: {e}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if line.startswith("error:") or VALUE.match(line.strip()):
            print(line)
    if values["result"] != "pass":
        print(f"sim: {a.design} failed")
        return 1
    print(f"sim: {a.design} passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
