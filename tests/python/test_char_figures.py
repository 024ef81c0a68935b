# Characterisation figures against hand calculations and second simulations

import csv
import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from char import cells, kit_driver, libread, specify, spice  # noqa: E402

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
    # The load takes C * VDD * (V_end - V_start) of a rising output, the quiet state its leakage
    vdd = records["vdd"]
    for r in rising_output(records, "A", 0):
        start, end, _ = r["outputs"]["Y"]
        assert 0.98 * vdd < end <= vdd and abs(start) < 0.02 * vdd
        load = r["load"] * vdd * (end - start)
        assert r["energy"] == pytest.approx(r["supply"] - r["leakage"] - load, rel=1e-9, abs=0)
        assert 0 < r["leakage"] < 1e-3 * r["energy"]
        assert r["energy"] > 0


def test_leakage_op_point_against_a_held_transient(records, tmp_path):
    # With both inputs low every node of C2_1 is driven, so a held transient settles within ns
    netlist = ROOT / "build" / "extracted" / "C2_1.spice"
    ports = spice.subckt_ports(netlist.read_text(), "C2_1")
    nets = {"A": "0", "B": "0", "Y": "y", "VDD": "vc", "VSS": "0"}
    deck = "\n".join(["C2_1 held leakage (kocgen test)", spice.header(CORNER), f".include {netlist}",
                      "vc vc 0 {vdd}", spice.instance("c", "C2_1", ports, nets),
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


# The kit-inverter study: a point of char/kit_driver.csv in a deck of the test's own, and the
# study's table value against the Liberty

def study_row(cell, corner, pin, output, when, slew_ns, load_pf):
    path = ROOT / "char" / "kit_driver.csv"
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    for row in csv.DictReader(lines):
        if (row["cell"], row["corner"], row["pin"], row["output"], row["when"]) == (cell, corner, pin, output, when) \
                and float(row["slew_ns"]) == slew_ns and float(row["load_pf"]) == load_pf:
            return row
    pytest.fail(f"{path}: no row for {cell} {pin} -> {output} when {when} at {slew_ns} ns, {load_pf} pF")


def table_value(corner, cell, output, related, when, edge, i, j):
    lib = libread.read(ROOT / "build" / "lib" / f"kocgen_{corner}.lib")
    return kit_driver.table_point(lib, cell, output, related, when, edge, i, j)


def driven_delay(tmp_path, corner, cell, nets, sources, driver, net, edge, output, out_edge, load):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    ports = spice.subckt_ports(netlist.read_text(), cell)
    start = 3e-9
    level = "0 {vdd}" if edge == "fall" else "{vdd} 0"
    low, high = level.split()
    lines = [f"{cell} driven point (kocgen test)", spice.header(corner), f".include {netlist}",
             "vc vc 0 {vdd}", "vd vd 0 {vdd}", *sources,
             f"vin in 0 pwl(0 {low} {start} {low} {start + 50e-12:.6g} {high})",
             f"xd p in vd 0 {driver}", f"cn p 0 {net:.6g}", spice.instance("c", cell, ports, nets),
             f"cl {nets[output]} 0 {load:.6g}",
             f".meas tran d trig v(p) val={{0.5*vdd}} {edge}=1 targ v({nets[output]}) val={{0.5*vdd}} {out_edge}=1",
             spice.tran(start + 15e-9, 10e-12), ".end"]
    return spice.run(tmp_path / "driven", "\n".join(lines) + "\n", ["d"])["d"]


def test_c2r_1_reset_release_with_the_kit_driver(tmp_path):
    i, j = 5, 2
    row = study_row("C2R_1", CORNER, "R", "Y", "A & B", 1.263, 0.039)
    got = driven_delay(tmp_path, CORNER, "C2R_1", {"A": "a", "B": "b", "R": "p", "Y": "y", "VDD": "vc", "VSS": "0"},
                       ["va a 0 {vdd}", "vb b 0 {vdd}"], row["driver"], float(row["net_ff"]) * 1e-15, "fall", "Y",
                       "rise", 39e-15)
    table = table_value(CORNER, "C2R_1", "Y", "R", "A & B", "rise", i, j)
    print(f"C2R_1 R -> Y rise at 1263 ps, 39 fF: own deck {got * 1e12:.1f} ps, study {row['driven_ns']} ns, "
          f"table {table * 1e12:.1f} ps, study's table {row['table_ns']} ns")
    assert got == pytest.approx(float(row["driven_ns"]) * 1e-9, rel=0.02, abs=0)
    assert table == pytest.approx(float(row["table_ns"]) * 1e-9, rel=0.01, abs=0)


def test_mutex2_1_hand_over_with_the_kit_driver(tmp_path):
    i, j = 4, 1
    row = study_row("MUTEX2_1", CORNER, "R1", "G1", "R2", 0.6408, 0.0234)
    got = driven_delay(tmp_path, CORNER, "MUTEX2_1",
                       {"R1": "p", "R2": "r2", "G1": "g1", "G2": "g2", "VDD": "vc", "VSS": "0"},
                       ["vr2 r2 0 pwl(0 0 1n 0 1.01n {vdd})", "cg2 g2 0 23.4f"],
                       row["driver"], float(row["net_ff"]) * 1e-15, "fall", "G1", "fall", 23.4e-15)
    table = table_value(CORNER, "MUTEX2_1", "G1", "R1", "R2", "fall", i, j)
    print(f"MUTEX2_1 R1 -> G1 fall when R2 at 640.8 ps, 23.4 fF: own deck {got * 1e12:.1f} ps, "
          f"study {row['driven_ns']} ns, table {table * 1e12:.1f} ps, study's table {row['table_ns']} ns")
    assert got == pytest.approx(float(row["driven_ns"]) * 1e-9, rel=0.02, abs=0)
    assert table == pytest.approx(float(row["table_ns"]) * 1e-9, rel=0.01, abs=0)


# Recovery and removal hold with either stimulus: R held until A falls `removal` before it keeps Y
# low, R released `recovery` before A falls lets Y rise, and 30% short of the recovery Y stays low

@pytest.mark.parametrize("i, k", [(0, 2), (2, 1)])
@pytest.mark.parametrize("stimulus", ["declared", "kit"])
def test_c2r_1_constraints_hold_with_both_stimuli(tmp_path, i, k, stimulus):
    from char import arcs, constraint, edge
    data = json.loads((ROOT / "build" / "char" / CORNER / "C2R_1.json").read_text())
    check = next(c for c in data["constraints"] if c["related"] == "A")
    recovery, removal = check["recovery"][i][k], check["removal"][i][k]
    netlist = ROOT / "build" / "extracted" / "C2R_1.spice"
    ports = spice.subckt_ports(netlist.read_text(), "C2R_1")
    slews = data["constraint_slews"]
    if stimulus == "kit":
        ramp_r, ramp_a = check["kit"]["drives"]["R"][i], check["kit"]["drives"]["A"][k]
    else:
        waveform = edge.shape()
        ramp_r = arcs.edge_drive(slews[i], waveform, data["thresholds"])
        ramp_a = arcs.edge_drive(slews[k], waveform, data["thresholds"])
    targets = {"held": -removal - 1e-12, "released": recovery + 1e-12, "short": 0.7 * recovery}

    # Move the related edge towards each target: a kit inverter's edge bends with the cell's
    # state, so the start offset is not the 50% offset, and each run is judged by what it measured
    offsets = {name: target - (constraint.middle(ramp_a) - constraint.middle(ramp_r)) for name, target in targets.items()}
    seen = {name: [] for name in targets}
    for round_ in range(4):
        copies = [("A", {"B": 1}, ramp_r, ramp_a, offsets[name]) for name in targets]
        got = constraint.measure(tmp_path / f"round{round_}", cells.CELLS["C2R_1"], "R", copies, netlist, ports,
                                 CORNER, data["vdd"])
        for name, (m, captured) in zip(targets, got):
            seen[name].append((m, captured))
            offsets[name] += targets[name] - m
    print(f"{stimulus}, slews R {slews[i] * 1e12:.1f} ps, A {slews[k] * 1e12:.1f} ps: recovery "
          f"{recovery * 1e12:.1f} ps, removal {removal * 1e12:.1f} ps; "
          + "; ".join(f"{name} " + ", ".join(f"{m * 1e12:.1f} ps {'captured' if c else 'held'}" for m, c in runs)
                      for name, runs in seen.items()))
    assert all(not c for m, c in seen["held"] if m <= -removal)
    assert all(c for m, c in seen["released"] if m >= recovery)
    assert all(not c for m, c in seen["short"] if m <= 0.7 * recovery + 1e-12)
    assert any(m <= -removal for m, _ in seen["held"]) and any(m >= recovery for m, _ in seen["released"])
