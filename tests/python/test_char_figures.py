# Characterisation figures against hand calculations and second simulations

import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from char import cells, leakage, libread, ramp, specify, spice  # noqa: E402

CORNER = "typ_1p20V_25C"
RECORDS = ROOT / "build" / "char" / CORNER / "C2_1.json"
LIB = ROOT / "build" / "lib" / f"kocgen_{CORNER}.lib"


@pytest.fixture(scope="module")
def records():
    if not RECORDS.exists():
        pytest.fail(f"{RECORDS} is missing: run `make lib` first")
    return json.loads(RECORDS.read_text())


def rising_output(data, pin, slew):
    return [r for r in data["records"][pin][slew] if r["arcs"] and r["arcs"][0]["edge"] == "rise"]


def test_supply_energy_grows_by_the_load_cv2(records):
    # Charging a load C from VDD draws C * VDD^2 from the supply, half of it stored; a factor of two
    # or a swapped edge in the energy accounting shows here
    vdd = records["vdd"]
    rows = sorted(rising_output(records, "A", 0), key=lambda r: r["load"])
    small, large = rows[0], rows[-1]
    hand = (large["load"] - small["load"]) * vdd * vdd
    simulated = large["supply"] - small["supply"]
    print(f"supply energy from {small['load'] * 1e15:.1f} to {large['load'] * 1e15:.1f} fF: "
          f"{simulated * 1e15:.2f} fJ, hand {hand * 1e15:.2f} fJ")
    assert simulated == pytest.approx(hand, rel=0.05, abs=0)


def test_internal_energy_is_supply_less_the_load(records):
    vdd = records["vdd"]
    for r in rising_output(records, "A", 0):
        assert r["energy"] < r["supply"] - 0.9 * r["load"] * vdd * vdd
        assert r["energy"] > 0


def test_leakage_op_point_against_a_held_transient(records, tmp_path):
    # With both inputs low every node of C2_1 is driven, so a held transient settles within ns
    netlist = ROOT / "build" / "extracted" / "C2_1.spice"
    ports = ramp.subckt_ports(netlist.read_text(), "C2_1")
    nets = {"A": "0", "B": "0", "Y": "y", "VDD": "vc", "VSS": "0"}
    deck = "\n".join(["C2_1 held leakage (kocgen test)", spice.header(CORNER), f".include {netlist}",
                      "vc vc 0 {vdd}", ramp.instance("c", "C2_1", ports, nets),
                      ".meas tran held avg i(vc) from=18n to=20n", ".tran 1p 20.1n 0 10p", ".end"]) + "\n"
    held = -records["vdd"] * spice.run(tmp_path / "held", deck, ["held"])["held"]
    op = next(x["power"] for x in records["leakage"] if x["when"] == "!A & !B")
    print(f"leakage at A=B=0: op point {op * 1e12:.2f} pW, held transient {held * 1e12:.2f} pW")
    assert op == pytest.approx(held, rel=0.05, abs=0)


@pytest.mark.parametrize("cell", ["C2_1", "C2R_1", "ACP2_1", "MUTEX2_1"])
def test_specify_delays_are_the_table_point(cell):
    if not LIB.exists():
        pytest.fail(f"{LIB} is missing: run `make lib` first")
    lib = libread.read(LIB)
    group = libread.find(lib, "cell", cell)
    model = (ROOT / "cells" / cell / f"{cell}.v").read_text()
    paths = {(m.group(1), m.group(2)): (float(m.group(3)), float(m.group(4)))
             for m in re.finditer(r"\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);", model)}
    assert paths, f"{cell}.v holds no specify path"
    for (related, output), (rise, fall) in paths.items():
        pin = libread.find(group, "pin", output)
        tables = {"rise": [], "fall": []}
        for timing in libread.children(pin, "timing"):
            if timing["attrs"].get("related_pin") != related:
                continue
            for edge in tables:
                for t in libread.children(timing, f"cell_{edge}"):
                    tables[edge].append(libread.table(t)[2][specify.SLEW_INDEX][specify.LOAD_INDEX])
        want_rise = max(tables["rise"] or tables["fall"])
        want_fall = max(tables["fall"] or tables["rise"])
        print(f"{cell} ({related} => {output}) = ({rise}, {fall}); tables {want_rise:.4f}, {want_fall:.4f}")
        assert rise == pytest.approx(want_rise, abs=5e-5)
        assert fall == pytest.approx(want_fall, abs=5e-5)


# Points that signoff re-simulates from an ideal source: here the kit inverter drives the pin, as
# in characterisation, in a deck of the test's own

def table_value(corner, cell, output, related, when, kind, i, j):
    lib = libread.read(ROOT / "build" / "lib" / f"kocgen_{corner}.lib")
    pin = libread.find(libread.find(lib, "cell", cell), "pin", output)
    for timing in libread.children(pin, "timing"):
        if timing["attrs"].get("related_pin") == related and timing["attrs"].get("when", "") == when:
            return libread.table(libread.find(timing, kind))[2][i][j] * 1e-9
    pytest.fail(f"{cell}: no {kind} of {related} -> {output} when {when}")


def tuned_ramp(corner, cell, pin, i, load, when, output):
    data = json.loads((ROOT / "build" / "char" / corner / f"{cell}.json").read_text())
    for r in data["records"][pin][i]:
        if r["load"] == load and r["when"] == when and any(a["output"] == output for a in r["arcs"]):
            driver = next(x["driver"] for x in data["ramps"][pin] if x["slew"] == data["slews"][i])
            return r["ramp"], driver, data["loads"]
    pytest.fail(f"{cell}: no record of {pin} at slew {i}")


def driven_delay(tmp_path, corner, cell, nets, sources, driver, ramp_in, edge, output, out_edge, load):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    ports = ramp.subckt_ports(netlist.read_text(), cell)
    start = 3e-9
    level = "0 {vdd}" if edge == "fall" else "{vdd} 0"
    low, high = level.split()
    lines = [f"{cell} driven point (kocgen test)", spice.header(corner), f".include {netlist}",
             "vc vc 0 {vdd}", "vd vd 0 {vdd}", *sources,
             f"vin in 0 pwl(0 {low} {start} {low} {start + ramp_in:.6g} {high})",
             f"xd p in vd 0 {driver}", ramp.instance("c", cell, ports, nets), f"cl {nets[output]} 0 {load:.6g}",
             f".meas tran d trig v(p) val={{0.5*vdd}} {edge}=1 targ v({nets[output]}) val={{0.5*vdd}} {out_edge}=1",
             spice.tran(start + ramp_in + 15e-9, 10e-12), ".end"]
    return spice.run(tmp_path / "driven", "\n".join(lines) + "\n", ["d"])["d"]


def test_c2r_1_reset_release_with_the_kit_driver(tmp_path):
    i, j = 5, 2
    ramp_in, driver, loads = tuned_ramp(CORNER, "C2R_1", "R", i, 39e-15, {"A": 1, "B": 1}, "Y")
    got = driven_delay(tmp_path, CORNER, "C2R_1", {"A": "a", "B": "b", "R": "p", "Y": "y", "VDD": "vc", "VSS": "0"},
                       ["va a 0 {vdd}", "vb b 0 {vdd}"], driver, ramp_in, "fall", "Y", "rise", loads[j])
    table = table_value(CORNER, "C2R_1", "Y", "R", "A & B", "cell_rise", i, j)
    print(f"C2R_1 R -> Y rise at 1263 ps, 39 fF: driven {got * 1e12:.1f} ps, table {table * 1e12:.1f} ps")
    assert got == pytest.approx(table, rel=0.05, abs=0)


def test_mutex2_1_hand_over_with_the_kit_driver(tmp_path):
    i, j = 4, 1
    ramp_in, driver, loads = tuned_ramp(CORNER, "MUTEX2_1", "R1", i, 23.4e-15, {"R2": 1}, "G1")
    got = driven_delay(tmp_path, CORNER, "MUTEX2_1",
                       {"R1": "p", "R2": "r2", "G1": "g1", "G2": "g2", "VDD": "vc", "VSS": "0"},
                       ["vr2 r2 0 pwl(0 0 1n 0 1.01n {vdd})", f"cg2 g2 0 {loads[j]:.6g}"],
                       driver, ramp_in, "fall", "G1", "fall", loads[j])
    table = table_value(CORNER, "MUTEX2_1", "G1", "R1", "R2", "cell_fall", i, j)
    print(f"MUTEX2_1 R1 -> G1 fall when R2 at 640.8 ps, 23.4 fF: driven {got * 1e12:.1f} ps, "
          f"table {table * 1e12:.1f} ps")
    assert got == pytest.approx(table, rel=0.05, abs=0)


@pytest.mark.parametrize("i, k", [(0, 2), (2, 1)])
def test_c2r_1_removal_with_the_kit_drivers(tmp_path, i, k):
    # R held past A's fall keeps Y low at the removal with 5% to spare, and lets it rise once R
    # comes 30% of the removal earlier
    from char import constraint
    data = json.loads((ROOT / "build" / "char" / CORNER / "C2R_1.json").read_text())
    check = next(c for c in data["constraints"] if c["related"] == "A")
    removal = check["removal"][i][k]
    netlist = ROOT / "build" / "extracted" / "C2R_1.spice"
    ports = ramp.subckt_ports(netlist.read_text(), "C2R_1")
    slews = data["constraint_slews"]
    ramp_r = next(r for r in data["ramps"]["R"] if r["slew"] == slews[i])
    ramp_a = next(r for r in data["ramps"]["A"] if r["slew"] == slews[k])
    args = (cells.CELLS["C2R_1"], "R", "A", {"B": 1}, netlist, ports, CORNER)
    targets = [-(removal + 0.05 * abs(removal)), -(removal - 0.3 * abs(removal))]

    # Move the related driver towards each target; the pins' edges bend with the cell's state, so
    # the offset is not the distance, and every run is judged by the distance it measured
    offsets, runs = list(targets), []
    for round_ in range(4):
        got = constraint.measure(tmp_path / f"round{round_}", *args,
                                 [(ramp_r, ramp_a, o) for o in offsets], data["vdd"])
        runs += got
        offsets = [o + t - m for o, t, (m, _) in zip(offsets, targets, got)]
    held = [m for m, captured in runs if m <= targets[0]]
    disturbed = [m for m, captured in runs if m >= targets[1]]
    print(f"removal {removal * 1e12:.1f} ps at slews R {slews[i] * 1e12:.1f}, A {slews[k] * 1e12:.1f} ps: "
          + ", ".join(f"{m * 1e12:.1f} ps {'captured' if c else 'held'}" for m, c in runs))
    assert held and disturbed
    assert all(not c for m, c in runs if m <= targets[0])
    assert all(c for m, c in runs if m >= targets[1])
