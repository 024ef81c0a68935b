"""Arc records from an arc deck's measurements"""
import re
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import arcs, edge, leakage  # noqa: E402
from char.cells import CELLS, Step  # noqa: E402

C2_1, MUTEX2_1 = CELLS["C2_1"], CELLS["MUTEX2_1"]

VDD = 1.2
PORTS = {"C2_1": ["A", "B", "Y", "VDD", "VSS"], "MUTEX2_1": ["R1", "R2", "G1", "G2", "VDD", "VSS"]}

# A rise spans 20% to 80% over 3 units (30 ps each at 90 ps), 240 ps in all. A fall spans its
# 10% to 90% over shares 0.1 to 0.9, 5 units (18 ps each), 144 ps in all.
WAVEFORM = [(0.0, 0.0), (1.0, 0.1), (2.0, 0.2), (5.0, 0.8), (6.0, 0.9), (8.0, 1.0)]
THRESHOLDS = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
              "slew_lower_threshold_pct_fall": 10.0, "slew_upper_threshold_pct_fall": 90.0}
DRIVE = arcs.edge_drive(90e-12, WAVEFORM, THRESHOLDS)
KIT = arcs.kit_drive(96.6e-12, "sg13g2_inv_1", {"rise": 20e-15, "fall": 28e-15})
KIT_LENGTH = arcs.KIT_INPUT + 6 * 96.6e-12       # 629.6 ps

# Quiet leakage of every state, unequal so that a step charged with the wrong state shows
QUIET = {"C2_1": {"!A & B": 1e-6, "A & !B": 3e-6, "A & B": 5e-6, "!A & !B": 7e-6},
         "MUTEX2_1": {"!R1 & !R2": 1e-6, "R1 & R2": 2e-6, "R1 & !R2": 4e-6, "!R1 & R2": 6e-6}}


def near(value, rel=1e-9):
    """pytest.approx without its absolute floor of 1e-12, which would pass any two values in ps, fF or fJ."""
    return pytest.approx(value, rel=rel, abs=0)


def simulator(monkeypatch, cell, pin, sequence, loads, values=None, drive=DRIVE, stretch=1.0):
    """A stand-in for ngspice: outputs sit on their statetable levels at each step's start and end,
    the supply draws 50 fC, and each delay, slew and charge is told apart by its step; `values`
    overrides."""
    _, rows = arcs.timeline(cell, pin, sequence, drive, max(loads), stretch)
    runs = []

    def run(folder, deck, names):
        runs.append(deck)
        v = {}
        for s, row in enumerate(rows):
            for j, _ in enumerate(arcs.copies_of(drive, loads)):
                tag = f"{s}_{j}"
                v[f"q{tag}"] = -50e-15
                v[f"c{tag}"], v[f"s{tag}"] = (2 + s + j) * 1e-15, (90 + s) * 1e-12
                v[f"h{tag}"] = row["start"] + (40 + s) * 1e-12
                for o in cell.outputs:
                    v[f"u{o.lower()}{tag}"] = row["before"][o] * VDD
                    v[f"v{o.lower()}{tag}"] = row["after"][o] * VDD
                    v[f"w{o.lower()}{tag}"] = max(row["before"][o], row["after"][o]) * VDD
                for a, _ in enumerate(row["step"].arcs):
                    v[f"d{tag}_{a}"], v[f"t{tag}_{a}"] = (30 + s + 10 * j + a) * 1e-12, (40 + s + 10 * j) * 1e-12
        v.update(values or {})
        missing = [n for n in names if n not in v]
        assert not missing, f"the deck asks for {missing}"
        return {n: v[n] for n in names}
    monkeypatch.setattr(arcs.spice, "run", run)
    return runs


def records(cell, pin, sequence, loads, drive=DRIVE, stretch=1.0):
    quiet = leakage.quiet([{"when": w, "power": p} for w, p in QUIET[cell.name].items()])
    return arcs.run("/nonexistent", cell, pin, sequence, "cell.spice", PORTS[cell.name], "typ_1p20V_25C",
                    drive, loads, VDD, quiet, stretch)


# C2_1 pin A: B rises, A rises (Y rises), B falls, A falls (Y falls)
SEQUENCE = C2_1.experiments["A"][1]


def test_one_record_for_each_step_of_the_pin_and_load(monkeypatch):
    loads = [1e-15, 20e-15]
    simulator(monkeypatch, C2_1, "A", SEQUENCE, loads)
    got = records(C2_1, "A", SEQUENCE, loads)
    assert [(r["step"], r["load"], r["edge"]) for r in got] == [
        (1, 1e-15, "rise"), (1, 20e-15, "rise"), (3, 1e-15, "fall"), (3, 20e-15, "fall")]
    first = got[0]
    assert first["when"] == {"B": 1} and got[2]["when"] == {"B": 0}
    assert (first["ramp"], got[2]["ramp"]) == (near(240e-12), near(144e-12))
    assert first["pin_slew"] == 91 * 1e-12
    assert (first["pin_charge"], got[1]["pin_charge"]) == (3 * 1e-15, 4 * 1e-15)
    assert first["arcs"] == [{"output": "Y", "edge": "rise", "when": "B", "delay": 31 * 1e-12, "slew": 41 * 1e-12}]
    assert got[3]["arcs"] == [{"output": "Y", "edge": "fall", "when": "!B", "delay": 43 * 1e-12,
                               "slew": 53 * 1e-12}]
    assert not any(r["hidden"] for r in got)


def test_hidden_steps_give_records_without_arcs(monkeypatch):
    sequence = C2_1.experiments["A"][0]
    simulator(monkeypatch, C2_1, "A", sequence, [1e-15])
    got = records(C2_1, "A", sequence, [1e-15])
    assert [(r["edge"], r["hidden"], r["arcs"]) for r in got] == [("rise", True, []), ("fall", True, [])]


def test_a_kit_drive_takes_each_edge_from_the_copy_of_its_net(monkeypatch):
    # Copies: 1 fF rising, 1 fF falling, 20 fF rising, 20 fF falling
    simulator(monkeypatch, C2_1, "A", SEQUENCE, [1e-15, 20e-15], drive=KIT)
    got = records(C2_1, "A", SEQUENCE, [1e-15, 20e-15], drive=KIT)
    assert [(r["step"], r["edge"], r["load"], r["net"]) for r in got] == [
        (1, "rise", 1e-15, 20e-15), (1, "rise", 20e-15, 20e-15), (3, "fall", 1e-15, 28e-15), (3, "fall", 20e-15, 28e-15)]
    assert [r["pin_charge"] for r in got] == [near(3e-15), near(5e-15), near(6e-15), near(8e-15)]
    assert [r["ramp"] for r in got] == [near(KIT_LENGTH)] * 4
    assert [r["pin_middle"] for r in got] == [near(41e-12), near(41e-12), near(43e-12), near(43e-12)]


# Settling

@pytest.mark.parametrize("name, level", [("vy1_0", 1), ("vy2_0", 1), ("vy3_0", 0), ("vy0_0", 0), ("vy1_1", 1)])
@pytest.mark.parametrize("share, fails", [(0.03, True), (0.021, True), (0.019, False), (0.01, False)])
def test_an_output_off_its_rail_fails(monkeypatch, name, level, share, fails):
    loads = [1e-15, 20e-15]
    got = VDD * (1 - share) if level else VDD * share
    simulator(monkeypatch, C2_1, "A", SEQUENCE, loads, {name: got})
    if fails:
        with pytest.raises(arcs.ArcError, match=f"Y is {got:.3f} V, not {level * VDD:.2f} V"):
            records(C2_1, "A", SEQUENCE, loads)
    else:
        assert len(records(C2_1, "A", SEQUENCE, loads)) == 4


# Energy

@pytest.mark.parametrize("loads", [[10e-15, 100e-15], [100e-15, 10e-15]])
def test_energy_less_the_quiet_leakage_and_the_charge_of_a_rising_output(monkeypatch, loads):
    # Window of each driven step: its edge and 1 ns + 12 ps/fF of the largest load (2.2 ns)
    small, large = loads.index(10e-15), loads.index(100e-15)
    simulator(monkeypatch, C2_1, "A", SEQUENCE, loads, {
        f"q1_{small}": -60e-15, f"uy1_{small}": 0.0, f"vy1_{small}": 0.984 * VDD,
        f"q1_{large}": -200e-15, f"uy1_{large}": 0.01 * VDD, f"vy1_{large}": VDD})
    got = {(r["step"], r["load"]): r for r in records(C2_1, "A", SEQUENCE, loads)}

    # A rises with B high, Y rises: 1.2 V * 60 fC = 72 fJ, less 1 uW of !A & B over 240 ps + 2.2 ns
    # (2.44 fJ), less 10 fF * 1.2 V * 1.1808 V (14.1696 fJ, 0.984 of C * VDD^2)
    rise = got[(1, 10e-15)]
    assert rise["supply"] == near(72e-15)
    assert rise["window"] == near(2.44e-9)
    assert rise["leakage"] == near(2.44e-15)
    assert rise["outputs"] == {"Y": [0.0, near(1.1808), VDD]}
    assert rise["energy"] == near(72e-15 - 2.44e-15 - 14.1696e-15)

    # Y starts 12 mV up at 100 fF: 240 fJ less 2.44 fJ less 100 fF * 1.2 V * 1.188 V (142.56 fJ)
    assert got[(1, 100e-15)]["energy"] == near(240e-15 - 2.44e-15 - 142.56e-15)

    # A falls with B low, Y falls: 1.2 V * 50 fC = 60 fJ less 3 uW of A & !B over 144 ps + 2.2 ns
    # (7.032 fJ), and nothing of the load
    fall = got[(3, 10e-15)]
    assert fall["leakage"] == near(7.032e-15)
    assert fall["energy"] == near(60e-15 - 7.032e-15)


def test_a_falling_output_first_finishes_the_rise_before(monkeypatch):
    # Y ended A's rise at 98.4% of the rail and climbs to 99.9% before it falls on A's fall: the
    # supply charges 10 fF by 1.5% of 1.2 V (10 fF * 1.2 V * 0.018 V = 0.216 fJ) in that window
    loads = [10e-15]
    simulator(monkeypatch, C2_1, "A", SEQUENCE, loads, {
        "q3_0": -50e-15, "uy3_0": 0.984 * VDD, "wy3_0": 0.999 * VDD, "vy3_0": 0.0})
    fall = {r["step"]: r for r in records(C2_1, "A", SEQUENCE, loads)}[3]
    assert fall["energy"] == near(60e-15 - fall["leakage"] - 0.216e-15)


@pytest.mark.parametrize("before, after, start, end, top, rise", [
    (0, 1, 0.1, 1.1, 1.15, 1.0),      # rises: from start to end
    (1, 1, 1.1, 1.19, 1.2, 0.09),     # held high: the rest of an earlier rise
    (1, 1, 1.2, 1.19, 1.2, 0.0),      # held high and sagging: nothing
    (1, 0, 1.1, 0.0, 1.15, 0.05),     # falls: the rise before it
    (1, 0, 1.2, 0.0, 1.2, 0.0),
    (0, 0, 0.0, 0.01, 0.02, 0.0),     # held low: coupling is no charge from the supply
])
def test_how_far_the_supply_charged_an_output(before, after, start, end, top, rise):
    row = {"before": {"Y": before}, "after": {"Y": after}}
    assert arcs.rise(row, "Y", start, end, top) == pytest.approx(rise, abs=1e-12)


def test_energy_of_the_mutex_hand_over(monkeypatch):
    # R1 falls with R2 high: G1 falls and G2 rises in one step
    sequence = MUTEX2_1.experiments["R1"][1]
    simulator(monkeypatch, MUTEX2_1, "R1", sequence, [10e-15], {
        "q4_0": -60e-15, "ug14_0": VDD, "vg14_0": 0.01 * VDD, "ug24_0": 0.0, "vg24_0": 0.984 * VDD})
    got = {r["step"]: r for r in records(MUTEX2_1, "R1", sequence, [10e-15])}
    assert [(a["output"], a["edge"]) for a in got[4]["arcs"]] == [("G1", "fall"), ("G2", "rise")]

    # 72 fJ, less 2 uW of R1 & R2 over 144 ps + 1 ns + 40 ps/fF * 10 fF (3.088 fJ), less G2's
    # 10 fF * 1.2 V * 1.1808 V (14.1696 fJ); G1's fall takes nothing
    assert got[4]["window"] == near(1.544e-9)
    assert got[4]["leakage"] == near(3.088e-15)
    assert got[4]["energy"] == near(72e-15 - 3.088e-15 - 14.1696e-15)


# Timeline

def test_a_declared_edge_lasts_its_full_length():
    assert arcs.ramp_of(DRIVE, 1) == near(240e-12) == edge.length(WAVEFORM, 90e-12, "rise", THRESHOLDS)
    assert arcs.ramp_of(DRIVE, 0) == near(144e-12) == edge.length(WAVEFORM, 90e-12, "fall", THRESHOLDS)
    assert (arcs.ramp_of(KIT, 1), arcs.ramp_of(KIT, 0)) == (near(KIT_LENGTH), near(KIT_LENGTH))


def test_steps_follow_one_another():
    # Settling at 10 fF: 1 ns + 12 ps/fF * 10 fF = 1.12 ns
    _, rows = arcs.timeline(C2_1, "A", SEQUENCE, DRIVE, 10e-15)
    assert [row["start"] for row in rows[:2]] == [arcs.LEAD, rows[0]["end"]]
    assert [row["ramp"] for row in rows] == [arcs.SIDE_EDGE, near(240e-12), arcs.SIDE_EDGE, near(144e-12)]
    assert rows[1]["end"] - rows[1]["start"] == near(240e-12 + 1.12e-9)
    assert [(row["before"]["Y"], row["after"]["Y"]) for row in rows] == [(0, 0), (0, 1), (1, 1), (1, 0)]
    assert [row["previous"] for row in rows[1::2]] == [{"A": 0, "B": 1}, {"A": 1, "B": 0}]


def test_stretch_lengthens_the_settling_only():
    _, rows = arcs.timeline(C2_1, "A", SEQUENCE, DRIVE, 10e-15, stretch=2.0)
    assert [row["ramp"] for row in rows] == [arcs.SIDE_EDGE, near(240e-12), arcs.SIDE_EDGE, near(144e-12)]
    assert rows[0]["end"] - rows[0]["start"] == near(10e-12 + 2e-9)
    assert rows[1]["end"] - rows[1]["start"] == near(240e-12 + 2.24e-9)


def test_a_step_whose_outputs_hold_waits_for_no_load():
    # B's steps leave Y where it is: 10 ps and 1 ns whatever the load; A's wait 1 ns + 12 ps/fF
    _, rows = arcs.timeline(C2_1, "A", SEQUENCE, DRIVE, 300e-15)
    assert [row["end"] - row["start"] for row in rows] == [
        near(10e-12 + 1e-9), near(240e-12 + 4.6e-9), near(10e-12 + 1e-9), near(144e-12 + 4.6e-9)]


def test_a_kit_drive_waits_six_slews_past_its_input():
    _, rows = arcs.timeline(C2_1, "A", SEQUENCE, KIT, 10e-15)
    assert [row["ramp"] for row in rows] == [arcs.SIDE_EDGE, near(KIT_LENGTH), arcs.SIDE_EDGE, near(KIT_LENGTH)]


def test_a_step_that_leaves_an_output_unknown_fails():
    unknown = replace(C2_1, statetable=("A B", "IQ", ["L L : - : L", "H H : - : X", "L H : - : N", "H L : - : N"]))
    with pytest.raises(arcs.ArcError, match="leaves an output unknown"):
        arcs.timeline(unknown, "A", SEQUENCE, DRIVE, 10e-15)


def test_a_start_that_leaves_an_output_unknown_fails():
    with pytest.raises(arcs.ArcError):
        arcs.timeline(MUTEX2_1, "R1", ({"R1": 1, "R2": 1}, [Step("R1", 0)]), DRIVE, 10e-15)


# Deck

def pin_points(deck):
    line = re.search(r"^vin in 0 pwl\((.*)\)$", deck, re.M)
    assert line, "no source on the driven pin"
    numbers = [float(x) for x in line.group(1).split()]
    return list(zip(numbers[::2], numbers[1::2]))


def test_the_declared_edge_drives_the_pin(monkeypatch):
    loads = [1e-15, 20e-15]
    runs = simulator(monkeypatch, C2_1, "A", SEQUENCE, loads)
    records(C2_1, "A", SEQUENCE, loads)
    deck = runs[0]
    assert deck.startswith("C2_1 pin A, slew 90.0 ps (kocgen char)\n")

    # A rises at 0.5 + 0.01 + 1 = 1.51 ns (B's step moves no output) and falls at
    # 1.51 + 0.24 + 1.24 + 0.01 + 1 = 4 ns
    want = [(0.0, 0.0),
            (1.51e-9, 0.0), (1.54e-9, 0.12), (1.57e-9, 0.24), (1.66e-9, 0.96), (1.69e-9, 1.08), (1.75e-9, 1.2),
            (4.0e-9, 1.2), (4.018e-9, 1.08), (4.036e-9, 0.96), (4.09e-9, 0.24), (4.108e-9, 0.12), (4.144e-9, 0.0)]
    got = pin_points(deck)
    assert [t for t, _ in got] == [near(t) for t, _ in want]
    assert [v for _, v in got] == [near(v) for _, v in want]

    # Expect an ammeter from the source to each copy, and no inverter
    assert "vs0 in p0 0\n" in deck and "vs1 in p1 0\n" in deck
    assert "xdrv" not in deck
    assert "xc0 p0 b y_0 vc0 0 C2_1\n" in deck
    assert not re.search(r"^va ", deck, re.M)
    assert re.search(r"^vb b 0 pwl\(0 0 5e-10 0 5.1e-10 \{vdd\} ", deck, re.M)


def test_the_deck_measures_every_arc_and_both_ends_of_each_output(monkeypatch):
    runs = simulator(monkeypatch, C2_1, "A", SEQUENCE, [1e-15])
    records(C2_1, "A", SEQUENCE, [1e-15])
    deck = runs[0]
    assert ".meas tran d1_0_0 trig v(p0) val={0.5*vdd} rise=1" in deck
    assert "targ v(y_0) val={0.5*vdd} fall=1" in deck

    # Step 1 at 1 fF runs from 1.51 ns to 1.51 + 0.24 + 1.012 = 2.762 ns
    assert ".meas tran uy1_0 find v(y_0) at=1.51e-09\n" in deck
    assert ".meas tran vy1_0 find v(y_0) at=2.762e-09\n" in deck
    assert ".meas tran wy1_0 max v(y_0) from=1.51e-09 to=2.762e-09\n" in deck
    assert "find i(" not in deck


def test_a_kit_drive_puts_an_inverter_and_its_net_before_each_copy(monkeypatch):
    loads = [1e-15, 20e-15]
    runs = simulator(monkeypatch, C2_1, "A", SEQUENCE, loads, drive=KIT)
    records(C2_1, "A", SEQUENCE, loads, drive=KIT)
    deck = runs[0]
    assert deck.startswith("C2_1 pin A, slew 96.6 ps (kocgen char)\n")
    assert "xdrv0 d0 in vdrv 0 sg13g2_inv_1\ncn0 d0 0 2e-14\nvs0 d0 p0 0\n" in deck
    assert "xdrv1 d1 in vdrv 0 sg13g2_inv_1\ncn1 d1 0 2.8e-14\nvs1 d1 p1 0\n" in deck
    assert "cly_2 y_2 0 2e-14\n" in deck and "cly_3 y_3 0 2e-14\n" in deck

    # The inverter's input moves the other way: high while A is low, low over its 50 ps ramp
    assert "vin in 0 pwl(0 {vdd} 1.51e-09 {vdd} 1.56e-09 0 " in deck

    # Each copy measures the pin's edge of its own net: A rises in step 1 and falls in step 3
    assert ".meas tran s1_0 " in deck and ".meas tran s1_1 " not in deck
    assert ".meas tran s3_1 " in deck and ".meas tran s3_0 " not in deck


def test_pin_steps_give_each_copy_its_own_inverter_and_net(monkeypatch):
    # Two kit drives on one timeline: sg13g2_inv_1 into 20 fF and sg13g2_inv_2 into 5 fF
    drivers = [("sg13g2_inv_1", 20e-15), ("sg13g2_inv_2", 5e-15)]
    runs = simulator(monkeypatch, C2_1, "A", SEQUENCE, [1e-15, 1e-15], drive=KIT)
    got = arcs.pin_steps("/nonexistent", C2_1, "A", SEQUENCE, "cell.spice", PORTS["C2_1"], "typ_1p20V_25C",
                         96.6e-12, drivers, 1e-15, VDD)
    deck = runs[0]
    assert "xdrv0 d0 in vdrv 0 sg13g2_inv_1\ncn0 d0 0 2e-14\n" in deck
    assert "xdrv1 d1 in vdrv 0 sg13g2_inv_2\ncn1 d1 0 5e-15\n" in deck

    # A's steps are 1 and 3, each with its slew and its 50% point from the step's start
    assert [sorted(copy) for copy in got] == [[1, 3], [1, 3]]
    assert got[0][1] == (near(91e-12), near(41e-12)) and got[1][3] == (near(93e-12), near(43e-12))
