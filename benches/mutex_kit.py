#!/usr/bin/env python3
"""MUTEX2_1 against its sg13g2_stdcell build."""
import argparse
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import mutex_grants  # noqa: E402
from char import lefread, spice  # noqa: E402

BENCH = ROOT / "benches" / "mutex_grants.sp"
KIT_LEF = spice.KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
OWN_LEF = ROOT / "views" / "lef" / "MUTEX2_1.lef"
OWN = "MUTEX2_1"
KIT = "MUTEX2_KIT"

# The grant builds tried. Each gate lists its nets in the kit cell's port order for grant n, where
# own is its NAND output, other is the other NAND output and rival is the other grant, so every
# build gives G = !own . other . !rival. nor3_inv keeps MUTEX2_1's series order, with own and
# then rival nearest the output.
GRANTS = {
    "nor3_inv": [("inv_1", "b{n} {other}"), ("nor3_1", "G{n} b{n} {own} {rival}")],
    "nand2b_nor2": [("nand2b_1", "a{n} {own} {other}"), ("nor2_1", "G{n} a{n} {rival}")],
    "nor2_and2": [("nor2_1", "y{n} {own} {rival}"), ("and2_1", "G{n} y{n} {other}")],
    "nor2b_nor2b": [("nor2b_1", "w{n} {own} {other}"), ("nor2b_1", "G{n} {rival} w{n}")],
    "and3_inv": [("inv_1", "b{n} {own}"), ("inv_1", "h{n} {rival}"), ("and3_1", "G{n} b{n} {other} h{n}")],
}

# The cross-coupled pair, request on A (nearest the output) as in MUTEX2_1
LATCH = [("nand2_1", "o1 R1 o2"), ("nand2_1", "o2 R2 o1")]

# Cases whose winner is known, the earlier request or the waiting one after a hand-over
EXPECTED = {"p100": 1, "m100": 2, "p10": 1, "m10": 2, "a": 2, "b": 1}

# Drive one request at a time for the grant delay, each grant loaded by one sg13g2_inv_1, and
# read hand-over a's end apart from the waveforms
SINGLE = """
* single request, R1 alone and R2 alone, for the grant delay
.subckt single r1 r2 g1 g2 vdd one=0 two=0
vin1 in1 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n {{vdd - one*vdd}})
vin2 in2 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n {{vdd - two*vdd}})
xd1 r1 in1 vdd 0 sg13g2_inv_1
xd2 r2 in2 vdd 0 sg13g2_inv_1
xdut r1 r2 g1 g2 vdd 0 {dut}
xl1 l1 g1 vdd 0 sg13g2_inv_1
xl2 l2 g2 vdd 0 sg13g2_inv_1
.ends
xsingle1 s1_r1 s1_r2 s1_g1 s1_g2 vdd single one=1
xsingle2 s2_r1 s2_r2 s2_g1 s2_g2 vdd single two=1
.meas tran delay_g1 trig v(s1_r1) val={half} rise=1 targ v(s1_g1) val={half} rise=1
.meas tran delay_g2 trig v(s2_r2) val={half} rise=1 targ v(s2_g2) val={half} rise=1
.meas tran end_a_g1 find v(a_g1) at=5.99n
.meas tran end_a_g2 find v(a_g2) at=5.99n
"""
MEASURED = ["meas_peak_a", "end_a_g1", "end_a_g2", "delay_g1", "delay_g2"]


class BenchError(Exception):
    pass


def cells_of(build):
    """The kit cells of a whole build, latch and both grants."""
    if build not in GRANTS:
        raise BenchError(f"no grant build {build!r} (known: {', '.join(GRANTS)})")
    return [cell for cell, _ in LATCH] + [cell for cell, _ in GRANTS[build]] * 2


def area(macros, lef=KIT_LEF):
    try:
        return sum(lefread.area(lef, macro) for macro in macros)
    except OSError as e:
        raise BenchError(f"{e.filename}: cannot read ({e.strerror})") from None
    except lefread.LefError as e:
        raise BenchError(str(e)) from None


def smallest(areas):
    """The build of least area; the first listed among equals."""
    if not areas:
        raise BenchError("no build to pick from")
    return min(areas, key=lambda build: (areas[build], list(areas).index(build)))


def subcircuit(build):
    lines = [f".subckt {KIT} R1 R2 G1 G2 VDD VSS"]
    for index, (cell, nets) in enumerate(LATCH):
        lines.append(f"xo{index + 1} {nets} VDD VSS sg13g2_{cell}")
    for n, own, other, rival in ((1, "o1", "o2", "G2"), (2, "o2", "o1", "G1")):
        for index, (cell, nets) in enumerate(GRANTS[build]):
            pins = nets.format(n=n, own=own, other=other, rival=rival)
            lines.append(f"xg{n}_{index} {pins} VDD VSS sg13g2_{cell}")
    lines.append(f".ends {KIT}")
    return "\n".join(lines) + "\n"


def netlist(folder, name):
    """An extracted netlist, checked to hold its own subcircuit."""
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise BenchError(f"{path} is missing: run `signoff extract signoff/kocgen.toml {name}`")
    text = path.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.M | re.I):
        raise BenchError(f"{path}: no subcircuit {name}")
    return text


def check_ports(text, cell, nets):
    """A kit gate takes as many nets as its subcircuit has ports, VDD and VSS last."""
    ports = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I).group(1).split()
    if ports[-2:] != ["VDD", "VSS"] or len(ports) != len(nets.split()) + 2:
        raise BenchError(f"{cell} has ports {' '.join(ports)}, not {nets} VDD VSS")


def cells_netlist(dut, build, folder):
    """The extracted netlists a run includes: the device under test and every kit cell it uses."""
    if dut == OWN:
        return netlist(folder, OWN) + "\n" + netlist(folder, "sg13g2_inv_1")
    parts = [subcircuit(build)]
    gates = LATCH + GRANTS[build]
    for cell in dict.fromkeys(["inv_1"] + [cell for cell, _ in gates]):
        text = netlist(folder, f"sg13g2_{cell}")
        for used, nets in gates:
            if used == cell:
                check_ports(text, f"sg13g2_{cell}", nets)
        parts.append(text)
    return "\n".join(parts)


def deck(bench, dut, corner_name, corner):
    """The grant bench rewritten for one device under test, with the single-request cases added."""
    lines = bench.split("\n")
    includes = [i for i, line in enumerate(lines) if line.lower().startswith(".include")]
    controls = [i for i, line in enumerate(lines) if line.lower().startswith(".control")]
    if len(includes) != 1 or len(controls) != 1 or "wrdata grants.txt" not in bench:
        raise BenchError("the grant bench has no single .include, .control and wrdata grants.txt")
    duts, vdd = 0, corner["vdd"]
    out = [f"{dut} grants, skews, hand-overs and single requests at {corner_name} (kocgen mutex_kit)",
           f".lib {spice.MODELS}/cornerMOSlv.lib mos_{corner['process']}",
           ".option seed=1", f".temp {corner['temp']:g}", f".param vdd={vdd:g}", ".include cells.spice"]
    for i, line in enumerate(lines[1:], start=1):
        if i == includes[0]:
            continue
        if i == controls[0]:
            out.append(SINGLE.format(dut=dut, half=f"{vdd / 2:g}"))
        words = line.split()
        if words and words[0][0].lower() == "x" and words[-1] == OWN:
            line = " ".join(words[:-1] + [dut])
            duts += 1
        out.append(line)
    if duts == 0:
        raise BenchError(f"the grant bench instantiates no {OWN}")
    return "\n".join(out)


def outcome(names, rows, vdd):
    """Each case's peak of min(G1, G2) as a share of VDD, and its grants above mid-rail at the end."""
    if not vdd > 0:
        raise mutex_grants.BenchError(f"vdd = {vdd}")
    peaks, held = {}, {}
    for case, (one, two) in mutex_grants.cases(names).items():
        peaks[case] = max(min(row[one], row[two]) for row in rows) / vdd
        held[case] = [grant for grant, column in ((1, one), (2, two)) if rows[-1][column] > vdd / 2]
    return peaks, held


def worst_case(peaks):
    """The case of the largest peak; the first listed among equals."""
    if not peaks:
        raise BenchError("no case to judge")
    return max(peaks, key=lambda case: (peaks[case], -list(peaks).index(case)))


def findings(peaks, held):
    """What breaks the mutex's promise: both grants past half VDD, other than one grant held at the
    end, or the grant going to the later request."""
    found = []
    for case, peak in peaks.items():
        if peak > 0.5:
            found.append(f"case {case}: both grants at {peak:.4f} of VDD")
    for case, grants in held.items():
        if len(grants) != 1:
            found.append(f"case {case}: ends with {len(grants)} grants held")
        elif case in EXPECTED and grants[0] != EXPECTED[case]:
            found.append(f"case {case}: G{grants[0]} held, G{EXPECTED[case]} expected")
    return found


def cross_check(peaks, held, measured, vdd, where):
    """Hand-over a read from the waveforms must agree with ngspice's own measures of it."""
    if abs(peaks["a"] - measured["meas_peak_a"] / vdd) > 0.002:
        raise BenchError(f"{where}: peak_a {peaks['a']:.4f} but .meas read {measured['meas_peak_a'] / vdd:.4f}")
    ends = [grant for grant in (1, 2) if measured[f"end_a_g{grant}"] > vdd / 2]
    if ends != held["a"]:
        raise BenchError(f"{where}: hand-over a ends with {held['a']} held but .meas reads {ends}")


def simulate(dut, build, corner_name, corner, out, netlists):
    """One ngspice run; the figures as (name, value) pairs and the findings."""
    folder = Path(out) / dut / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "grants.txt").unlink(missing_ok=True)
    (folder / "cells.spice").write_text(cells_netlist(dut, build, netlists))
    vdd = corner["vdd"]
    text = deck(BENCH.read_text(), dut, corner_name, corner)
    try:
        measured = spice.run(folder, text, MEASURED)
        peaks, held = outcome(*mutex_grants.read(folder / "grants.txt"), vdd)
    except (spice.SpiceError, mutex_grants.BenchError) as e:
        raise BenchError(str(e)) from None

    cross_check(peaks, held, measured, vdd, folder)

    worst = worst_case(peaks)
    figures = [("delay_g1_ps", measured["delay_g1"] * 1e12), ("delay_g2_ps", measured["delay_g2"] * 1e12),
               ("both_high_frac", peaks[worst])]
    figures += [(f"peak_{case}", peak) for case, peak in peaks.items()]
    figures += [(f"held_{case}", grants[0] if len(grants) == 1 else 0) for case, grants in held.items()]
    figures.append(("one_grant_cases", sum(len(grants) == 1 for grants in held.values())))
    figures.append(("cases", len(held)))
    return figures, worst, findings(peaks, held)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", choices=sorted(GRANTS), help="grant build to simulate (default: the smallest)")
    ap.add_argument("--corner", action="append", help="corner to run, again for more (default: every locked one)")
    ap.add_argument("--out", default=str(ROOT / "build" / "mutex_kit"), help="run folder")
    ap.add_argument("--netlists", default=str(ROOT / "build" / "extracted"), help="folder of extracted netlists")
    a = ap.parse_args(argv)
    try:
        # Sum each build's area and pick the least
        areas = {build: area(f"sg13g2_{cell}" for cell in cells_of(build)) for build in GRANTS}
        for build, value in areas.items():
            print(f"area_{build}_um2 = {value:.4f}")
        build = a.build or smallest(areas)
        own_area = area([OWN], OWN_LEF)
        print(f"mutex_kit: kit build {build}: {' '.join(cells_of(build))}", file=sys.stderr)
        print(f"{OWN}.area_um2 = {own_area:.4f}")
        print(f"kit.area_um2 = {areas[build]:.4f}")
        print(f"area_ratio = {own_area / areas[build]:.3f}")

        # Run both netlists at each corner
        corners = spice.corners()
        for name in a.corner or corners:
            if name not in corners:
                raise BenchError(f"unknown corner {name!r} (known: {', '.join(corners)})")
        found = []
        for name in a.corner or corners:
            for dut, label in ((OWN, OWN), (KIT, "kit")):
                print(f"mutex_kit: {label} at {name}", file=sys.stderr)
                figures, worst, problems = simulate(dut, build, name, corners[name], a.out, a.netlists)
                for figure, value in figures:
                    print(f"{label}.{name}.{figure} = {value:.4f}" if isinstance(value, float)
                          else f"{label}.{name}.{figure} = {value}")
                print(f"mutex_kit: {label} at {name}: both_high_frac in case {worst}", file=sys.stderr)
                found += [f"{label} at {name}: {problem}" for problem in problems]
    except (BenchError, spice.SpiceError, lefread.LefError, OSError) as e:
        print(f"mutex_kit: {e}", file=sys.stderr)
        return 1

    # Report findings after the figures, as results rather than failures
    for problem in found:
        print(f"mutex_kit: finding: {problem}", file=sys.stderr)
    print(f"findings = {len(found)}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
