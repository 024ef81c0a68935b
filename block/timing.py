#!/usr/bin/env python3
"""Time the routed block on its netlist with the loops opened."""
import argparse
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "block"))
import open_loops  # noqa: E402
from char import library  # noqa: E402

PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "arbiter_pipeline" / "base"
CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}
KOCGEN_CELLS = tuple(library.cells())
STAGE = "u_stage2"
STAGE_NET = "stage2"
AGREEMENT = 0.10
EDGE_LINE = re.compile(r"^\s*([\^v])\s*->\s*([\^v])\s+(\S+)\s*$")
CUT_WARNING = re.compile(r"^Warning \d+: .*, (\S+) not connected to net (\S+)\.$")


class TimingError(Exception):
    pass


def libraries(corner, kocgen_lib):
    kit = PLATFORM / "lib" / f"sg13g2_stdcell_{CORNERS[corner]}.lib"
    return [kit, Path(kocgen_lib) / f"kocgen_{CORNERS[corner]}.lib"]


def read_path(path):
    """Pins of the one path in an OpenSTA JSON report: (pin, arrival s, slew s, load F or None)."""
    try:
        checks = json.loads(Path(path).read_text())["checks"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise TimingError(f"{path}: no path report ({e})") from None
    if len(checks) != 1:
        raise TimingError(f"{path}: {len(checks)} paths where one was asked for (No paths found)")
    pins = []
    for point in checks[0].get("source_path", []):
        try:
            values = (float(point["arrival"]), float(point["slew"]),
                      None if "capacitance" not in point else float(point["capacitance"]))
        except (KeyError, TypeError, ValueError) as e:
            raise TimingError(f"{path}: a path point without its numbers ({e})") from None
        if not all(math.isfinite(v) for v in values if v is not None):
            raise TimingError(f"{path}: a path point that is no number")
        pins.append((point.get("pin", ""), *values))
    if len(pins) < 2:
        raise TimingError(f"{path}: a path of {len(pins)} points")
    return pins


def arc_increments(pins, cells):
    """Delay of each cell arc along a path: (instance, input pin, output pin, seconds)."""
    arcs = []
    for (a, ta, _, _), (b, tb, _, _) in zip(pins, pins[1:]):
        if "/" in a and "/" in b and a.rsplit("/", 1)[0] == b.rsplit("/", 1)[0]:
            instance = a.rsplit("/", 1)[0]
            if instance in cells:
                arcs.append((instance, a, b, tb - ta))
    return arcs


def stage_figure(pins, instance=STAGE):
    """Forward latency of the stage on a path: A to Y, with the slew at A and the load on Y."""
    points = {p[0]: p for p in pins}
    a, y = points.get(f"{instance}/A"), points.get(f"{instance}/Y")
    if a is None or y is None:
        raise TimingError(f"the path does not pass {instance}/A and {instance}/Y")
    return {"delay": y[1] - a[1], "slew": a[2], "load": y[3]}


def parse_log(text, cut, cells):
    """Each kocgen arc's delays from report_edges, and the loops that OpenSTA still cut. Every
    warning but the missing parasitics of a cut (instance, net) fails, and so does any line not
    understood."""
    arcs, disabled, section = {}, [], None
    for line in text.splitlines():
        if not line.strip() or line.startswith(("segment ", "stage ", "timing: done")):
            continue
        m = CUT_WARNING.match(line)
        if m:
            if (m.group(1), m.group(2)) not in cut:
                raise TimingError(f"OpenSTA: {line}")
            continue
        if line.startswith(("Warning", "Error")) or "No paths found" in line:
            raise TimingError(f"OpenSTA: {line}")
        if line.startswith("arcs "):
            _, source, target = line.split()
            section = arcs.setdefault((source, target), [])
            continue
        if line == "disabled":
            section = disabled
            continue
        if section is disabled:
            disabled.append(line.strip())
            continue
        if section is None:
            raise TimingError(f"OpenSTA: line not read: {line!r}")
        m = EDGE_LINE.match(line)
        if m:
            try:
                values = [float(v) for v in m.group(3).split(":")]
            except ValueError:
                raise TimingError(f"OpenSTA: arc delays not read: {line!r}") from None
            section.append((m.group(1), m.group(2), values))
        elif not re.match(r"^\S+ -> \S+ \w+$|^\s*Condition: ", line):
            raise TimingError(f"OpenSTA: line not read: {line!r}")
    if "timing: done" not in text:
        raise TimingError("OpenSTA stopped before the end of block/timing.tcl")
    for (source, target), edges in arcs.items():
        if not edges:
            raise TimingError(f"arc {source} -> {target}: no delay reported")
        for rise, fall, values in edges:
            if min(values) <= 0:
                raise TimingError(f"arc {source} -> {target} ({rise} -> {fall}) reads "
                                  f"{min(values):g} ns")
    looped = [d for d in disabled if re.search(r"\bloop\b", d)]
    if looped:
        raise TimingError(f"OpenSTA still cut a loop: {looped[0]}")
    instances = {s.rsplit("/", 1)[0] for s, _ in arcs}
    if not instances or instances - cells or cells - instances:
        raise TimingError(f"arcs reported for {sorted(instances)}, kocgen instances {sorted(cells)}")
    return arcs


def kocgen_instances(module):
    return {i["name"] for i in module["instances"] if i["cell"] in KOCGEN_CELLS}


def wire_capacitance(spef, net):
    """Total wire capacitance (F) of a net in a SPEF file, through its name map."""
    try:
        text = Path(spef).read_text()
    except OSError as e:
        raise TimingError(f"{spef}: {e}") from None
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(FF|PF)\s*$", text, re.M)
    if not unit:
        raise TimingError(f"{spef}: no *C_UNIT in FF or PF")
    scale = float(unit.group(1)) * (1e-15 if unit.group(2) == "FF" else 1e-12)
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.M))
    keys = [k for k, v in names.items() if v == net] + [net]
    for key in keys:
        m = re.search(rf"^\*D_NET\s+{re.escape(key)}\s+(\S+)\s*$", text, re.M)
        if m:
            return float(m.group(1)) * scale
    raise TimingError(f"{spef}: no *D_NET for {net}")


def load_bench():
    spec = importlib.util.spec_from_file_location("stage_latency", ROOT / "benches" / "stage_latency.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(results, kocgen_lib, out, spice=True, cuts=ROOT / "block" / "loops.txt"):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in ("6_final.v", "6_final.spef"):
        if not (Path(results) / name).is_file():
            raise TimingError(f"{results}/{name}: no such file (make block)")

    # Open the loops
    print(f"timing: opening the loops at the pins of {Path(cuts).name}")
    module = open_loops.parse((Path(results) / "6_final.v").read_text(), "6_final.v")
    pins = open_loops.read_cuts(cuts)
    loops = open_loops.open_loops(module, pins)
    (out / "opened.v").write_text(open_loops.write(module))
    (out / "loops.txt").write_text("".join(f"{p} {n}\n" for p, n in loops))

    # Run OpenSTA
    print("timing: OpenSTA at both corners")
    for old in out.glob("*.json"):
        old.unlink()
    env = dict(os.environ, TIMING_NETLIST=str(out / "opened.v"), TIMING_LOOPS=str(out / "loops.txt"),
               TIMING_SPEF=str(Path(results) / "6_final.spef"), TIMING_OUT=str(out),
               TIMING_SDC=str(ROOT / "block" / "arbiter_pipeline.sdc"), TIMING_CELLS=" ".join(KOCGEN_CELLS))
    for corner in CORNERS:
        paths = libraries(corner, kocgen_lib)
        for p in paths:
            if not p.is_file():
                raise TimingError(f"{p}: no such file")
        env[f"TIMING_LIBS_{corner.upper()}"] = " ".join(str(p) for p in paths)
    r = subprocess.run(["sta", "-no_splash", "-exit", str(ROOT / "block" / "timing.tcl")],
                       capture_output=True, text=True, env=env)
    (out / "sta.txt").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise TimingError(f"sta exited {r.returncode}; see {out}/sta.txt")
    cells = kocgen_instances(module)
    parse_log(r.stdout + r.stderr, {(i, net) for (i, _), (_, net) in zip(pins, loops)}, cells)

    # Read the segments
    segments = [(a, b, f"loop at {i}/{p}") for (a, b), (i, p) in zip(loops, pins)]
    segments += [(f"req{c}", t, f"req{c} -> {t}") for c in (1, 2) for t in (f"ack{c}", "sink_req")]
    report = {"segments": {}, "stage": {}}
    for corner in CORNERS:
        for start, end, label in segments:
            path = read_path(out / f"segment_{corner}_{start}_{end}.json")
            for instance, a, b, delay in arc_increments(path, cells):
                if delay <= 0:
                    raise TimingError(f"segment {start} -> {end} ({corner}): {a} -> {b} reads {delay:g} s")
            report["segments"][(corner, label)] = path[-1][1]
        for edge in ("rise", "fall"):
            report["stage"][f"{corner} {edge}"] = stage_figure(read_path(out / f"stage_{corner}_{edge}.json"))

    # Simulate the same stage
    if spice:
        bench = load_bench()
        wire = wire_capacitance(Path(results) / "6_final.spef", STAGE_NET)
        report["wire"] = wire
        for key, figure in report["stage"].items():
            corner, edge = key.split()
            print(f"timing: ngspice, {STAGE} {edge} at {corner}")
            simulated = bench.measure(CORNERS[corner], edge, figure["slew"], wire,
                                      out / f"spice_{corner}_{edge}")
            figure["ngspice"] = simulated
            figure["difference"] = figure["delay"] / simulated - 1
    return report


def write_report(report):
    lines = ["segment                      corner  delay_ps"]
    for (corner, label), value in report["segments"].items():
        lines.append(f"{label:28s} {corner:6s}  {value * 1e12:8.1f}")
    lines.append("")
    lines.append("stage   corner  edge  sta_ps  slew_ps  load_fF  ngspice_ps  difference")
    for key, f in report["stage"].items():
        corner, edge = key.split()
        spice = f"{f['ngspice'] * 1e12:10.1f}  {f['difference'] * 100:+9.1f}%" if "ngspice" in f else ""
        lines.append(f"{STAGE} {corner:6s}  {edge:4s}  {f['delay'] * 1e12:6.1f}  {f['slew'] * 1e12:7.1f}  "
                     f"{(f['load'] or 0) * 1e15:7.2f}  {spice}")
    if "wire" in report:
        lines.append(f"wire capacitance of {STAGE_NET}: {report['wire'] * 1e15:.3f} fF")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--results", default=str(RESULTS), help="ORFS results folder of the block")
    ap.add_argument("--lib", default=str(ROOT / "build" / "lib"), help="folder of kocgen_CORNER.lib")
    ap.add_argument("--out", default=str(ROOT / "build" / "block" / "timing"))
    ap.add_argument("--no-spice", action="store_true", help="leave out the ngspice comparison")
    a = ap.parse_args(argv)
    try:
        report = run(a.results, a.lib, a.out, spice=not a.no_spice)
    except (TimingError, open_loops.NetlistError, OSError) as e:
        print(f"timing: {e}", file=sys.stderr)
        return 1
    text = write_report(report)
    (Path(a.out) / "report.txt").write_text(text)
    print(text, end="")
    far = [k for k, f in report["stage"].items() if "difference" in f and abs(f["difference"]) > AGREEMENT]
    if far:
        print(f"timing: STA and ngspice differ by more than {AGREEMENT:.0%} at {', '.join(far)}")
        return 1
    print("timing: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
