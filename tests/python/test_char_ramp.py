"""Driver ramp search"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import ramp  # noqa: E402

WEAK, STRONG, STRONGEST = ramp.DRIVERS
PS = 1e-12


def near(value, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any two values in ps, fF or fJ."""
    return pytest.approx(value, rel=rel, abs=0)


def power_law(floor, exponent=0.5):
    """A pin slew that grows as a power of the ramp, `floor` at the sweep's fastest ramp."""
    return lambda r: floor * (r / 1e-11) ** exponent


# The pin's 50% fall comes this share of the input ramp after the ramp starts
MIDDLE = 0.45

# Kit inverters at the pin: the weak one's floor is 30 ps, the strong ones' 10 ps
LAWS = {WEAK: (power_law(30 * PS), power_law(24 * PS)), STRONG: (power_law(10 * PS), power_law(8 * PS)),
        STRONGEST: (power_law(10 * PS), power_law(8 * PS))}


class Pin:
    """A stand-in for ramp.measure: slews from `laws`, each round's scaled by skew(round, slew, edge)."""

    def __init__(self, laws=LAWS, skew=None):
        self.laws, self.skew, self.runs, self.copies = laws, skew, [], []

    def __call__(self, folder, cell, pin, side, netlist_path, ports, corner, copies):
        name = Path(folder).name
        self.runs.append(name)
        self.copies.append(len(copies))
        out = []
        for driver, rise, fall in copies:
            rise_law, fall_law = self.laws[driver]
            slews = [None if rise is None else rise_law(rise), fall_law(fall)]
            if self.skew and name != "sweep":
                slews = [None if s is None else s * self.skew(int(name.removeprefix("round")), s, edge)
                         for s, edge in zip(slews, ("rise", "fall"))]
            out.append((*slews, MIDDLE * fall))
        return out


def search(monkeypatch, pin, targets, edges=("rise", "fall")):
    monkeypatch.setattr(ramp, "measure", pin)
    return ramp.search("/nonexistent", "C2_1", "A", {"B": 0}, "C2_1.spice", ["A", "B", "Y", "VDD", "VSS"],
                       "typ_1p20V_25C", targets, edges)


# Interpolation

def test_target_between_two_observations_is_log_log():
    law = power_law(30 * PS)
    points = [(1e-10, law(1e-10)), (1e-9, law(1e-9))]
    assert ramp.interpolate(points, 2 * law(1e-10)) == near(4e-10, rel=1e-9)


def test_the_nearest_observations_either_side_are_used_in_any_order():
    law = power_law(30 * PS)
    points = [(1e-8, 5e-9), (1e-10, law(1e-10)), (1e-11, 1 * PS), (1e-9, law(1e-9))]
    target = 2 * law(1e-10)
    assert ramp.interpolate(points, target) == near(4e-10, rel=1e-9)
    assert ramp.interpolate(list(reversed(points)), target) == near(4e-10, rel=1e-9)


def test_target_beyond_the_observations_takes_the_nearest_two():
    # The far point off the law would bend the line if it were used
    law = power_law(30 * PS, 1.0)
    points = [(1e-9, law(1e-9)), (1e-11, 1 * PS), (1e-8, law(1e-8))]
    assert ramp.interpolate(points, law(2e-8)) == near(2e-8, rel=1e-9)
    below = [(1e-9, law(1e-9)), (1e-7, 1e-6), (1e-8, law(1e-8))]
    assert ramp.interpolate(below, law(5e-10)) == near(5e-10, rel=1e-9)


def test_a_flat_pair_gives_the_end_nearer_the_target():
    points = [(1e-11, 10 * PS), (1e-10, 10 * PS)]
    assert ramp.interpolate(points, 20 * PS) == 1e-10
    assert ramp.interpolate(points, 5 * PS) == 1e-11


@pytest.mark.parametrize("points", [[], [(1e-10, 20 * PS)], [(1e-10, 20 * PS), (1e-10, 20 * PS)]])
def test_fewer_than_two_observations_fail(points):
    with pytest.raises(ramp.RampError, match="too few"):
        ramp.interpolate(points, 30 * PS)


# Search

def test_slews_that_converge_land_within_tolerance(monkeypatch):
    # A slew with an offset is no power law, so the search takes several rounds
    laws = {WEAK: (lambda r: 25 * PS + 0.6 * r, lambda r: 20 * PS + 0.5 * r),
            STRONG: (lambda r: 8 * PS + 0.3 * r, lambda r: 6 * PS + 0.25 * r),
            STRONGEST: (lambda r: 8 * PS + 0.3 * r, lambda r: 6 * PS + 0.25 * r)}
    pin = Pin(laws)
    targets = [18.6 * PS, 96.6 * PS, 174 * PS, 1263 * PS, 2507.4 * PS]
    found = search(monkeypatch, pin, targets)
    assert len(pin.runs) > 2
    for target, got in zip(targets, found):
        assert got["slew"] == target
        assert abs(got["rise_slew"] - target) <= max(ramp.TOLERANCE * target, ramp.RESOLUTION)
        assert abs(got["fall_slew"] - target) <= max(ramp.TOLERANCE * target, ramp.RESOLUTION)
        rise, fall = laws[got["driver"]]
        assert got["rise_slew"] == rise(got["rise"]) and got["fall_slew"] == fall(got["fall"])
    assert [got["driver"] for got in found] == [STRONG, WEAK, WEAK, WEAK, WEAK]


def test_a_power_law_settles_in_the_first_round(monkeypatch):
    pin = Pin()
    found = search(monkeypatch, pin, [20 * PS, 96.6 * PS, 1263 * PS])
    assert pin.runs == ["sweep", "round0"]
    assert [got["driver"] for got in found] == [STRONG, WEAK, WEAK]
    assert found[1]["rise"] == near((96.6 / 30) ** 2 * 1e-11, rel=1e-6)
    assert found[1]["fall"] == near((96.6 / 24) ** 2 * 1e-11, rel=1e-6)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("target, off, accepted", [
    # Half a percent of 1.263 ns is 6.315 ps, more than the 0.5 ps resolution
    (1263 * PS, 6.25 * PS, True),
    (1263 * PS, 6.38 * PS, False),
    # At 20 ps the 0.5 ps resolution is the wider limit
    (20 * PS, 0.495 * PS, True),
    (20 * PS, 0.505 * PS, False),
])
def test_a_slew_just_past_the_tolerance_waits_a_round(monkeypatch, edge, target, off, accepted):
    pin = Pin(skew=lambda round_, slew, which: (1 + off / target) if round_ == 0 and which == edge else 1)
    found = search(monkeypatch, pin, [target])
    got = found[0][f"{edge}_slew"]
    if accepted:
        assert pin.runs == ["sweep", "round0"]
        assert got == near(target + off, rel=1e-9)
    else:
        assert len(pin.runs) > 2
        assert abs(got - target) <= ramp.tolerance(target)


def test_a_pin_that_never_converges_fails_after_the_rounds(monkeypatch):
    target = 96.6 * PS
    pin = Pin(skew=lambda round_, slew, edge: 1.02 * target / slew)
    with pytest.raises(ramp.RampError, match=f"after {ramp.ROUNDS} rounds for 96.6 ps"):
        search(monkeypatch, pin, [target])
    assert len(pin.runs) == 1 + ramp.ROUNDS


def test_a_pin_that_converges_in_the_last_round_passes(monkeypatch):
    target = 96.6 * PS
    last = ramp.ROUNDS - 1
    pin = Pin(skew=lambda round_, slew, edge: (1.0 if round_ == last else 1.02) * target / slew)
    found = search(monkeypatch, pin, [target])
    assert len(pin.runs) == 1 + ramp.ROUNDS
    assert found[0]["rise_slew"] == near(target) and found[0]["fall_slew"] == near(target)


def test_only_the_open_targets_run_again(monkeypatch):
    pin = Pin(skew=lambda round_, slew, edge: 1.02 if round_ == 0 and slew > 500 * PS else 1)
    found = search(monkeypatch, pin, [96.6 * PS, 1263 * PS])
    assert pin.copies[:2] == [sum(len(ramp.SWEEP[d]) for d in ramp.DRIVERS), 2]
    assert len(pin.copies) > 2 and set(pin.copies[2:]) == {1}
    assert [got["slew"] for got in found] == [96.6 * PS, 1263 * PS]
    assert found[0]["rise_slew"] == near(96.6 * PS, rel=1e-9)


# Driver choice

@pytest.mark.parametrize("target, driver", [
    # The weak inverter's floor is 30 ps, the strong one's 10 ps; a driver serves above floor / FLOOR
    (30 * PS / ramp.FLOOR * 1.01, WEAK),
    (30 * PS / ramp.FLOOR * 0.99, STRONG),
    (10 * PS / ramp.FLOOR * 1.01, STRONG),
])
def test_the_weakest_driver_that_reaches_the_slew(monkeypatch, target, driver):
    found = search(monkeypatch, Pin(), [target])
    assert found[0]["driver"] == driver


@pytest.mark.parametrize("rise, fall", [(30 * PS, 24 * PS), (24 * PS, 30 * PS)])
def test_the_slower_edge_sets_the_floor(monkeypatch, rise, fall):
    laws = dict(LAWS, **{WEAK: (power_law(rise), power_law(fall))})
    found = search(monkeypatch, Pin(laws), [40 * PS])
    assert found[0]["driver"] == STRONG


def test_a_slew_no_driver_reaches_fails(monkeypatch):
    pin = Pin()
    with pytest.raises(ramp.RampError, match="no kit inverter gives a slew of 14.1 ps"):
        search(monkeypatch, pin, [96.6 * PS, 10 * PS / ramp.FLOOR * 0.99])
    assert pin.runs == ["sweep"]


# Netlist ports

def test_ports_of_the_subcircuit():
    netlist = "* C2_1\n.subckt INV A Y VDD VSS\n.ends\n.SUBCKT C2_1 A B Y VDD VSS\n.ends\n"
    assert ramp.subckt_ports(netlist, "C2_1") == ["A", "B", "Y", "VDD", "VSS"]
    with pytest.raises(ramp.RampError, match="no subcircuit C2R_1"):
        ramp.subckt_ports(netlist, "C2R_1")


def test_pulse_times():
    line, end = ramp.pulse("in0", "in0", 0.1e-9, 20e-12, 1e-9, 30e-12)
    assert end == near(0.1e-9 + 20e-12 + 1e-9 + 30e-12)
    assert line == "vin0 in0 0 pwl(0 {vdd} 1e-10 {vdd} 1.2e-10 0 1.12e-09 0 1.15e-09 {vdd})"


def test_the_fall_middle_is_the_accepted_run_own(monkeypatch):
    found = search(monkeypatch, Pin(), [96.6 * PS, 1263 * PS])
    for got in found:
        assert got["fall_middle"] == near(MIDDLE * got["fall"])


def test_measure_takes_the_middle_from_the_fall_ramp_start(monkeypatch):
    # The fall ramp starts after the start, the rise ramp and the settling time
    def run(folder, deck, names):
        assert names == ["r0", "f0", "h0"]
        assert ".meas tran h0 when v(p0)={0.5*vdd} fall=1" in deck
        assert "vin0 in0 0 pwl(0 {vdd} 1e-10 {vdd} 4e-10 0 1.4e-09 0 1.6e-09 {vdd})\n" in deck
        return {"r0": 50 * PS, "f0": 40 * PS, "h0": 2e-9}
    monkeypatch.setattr(ramp.spice, "run", run)
    got = ramp.measure("/nonexistent", "C2_1", "A", {"B": 0}, "C2_1.spice", ["A", "B", "Y", "VDD", "VSS"],
                       "typ_1p20V_25C", [(WEAK, 300 * PS, 200 * PS)])
    assert got == [(50 * PS, 40 * PS, near(2e-9 - (ramp.START + 300 * PS + ramp.SETTLE)))]


# A search of the fall alone

class FallOnly(Pin):
    """The same stand-in, failing on any copy that asks for a rise."""

    def __call__(self, folder, cell, pin, side, netlist_path, ports, corner, copies):
        assert all(rise is None for _, rise, _ in copies)
        return super().__call__(folder, cell, pin, side, netlist_path, ports, corner, copies)


def test_a_fall_alone_runs_no_rise(monkeypatch):
    found = search(monkeypatch, FallOnly(), [96.6 * PS, 1263 * PS], edges=("fall",))
    for target, got in zip([96.6 * PS, 1263 * PS], found):
        assert got["rise"] is None and got["rise_slew"] is None
        assert abs(got["fall_slew"] - target) <= ramp.tolerance(target)
        assert got["fall_middle"] == near(MIDDLE * got["fall"])


def test_a_fall_alone_ignores_the_rise_floor(monkeypatch):
    # The weak inverter rises no faster than 60 ps but falls in 20 ps: 40 ps needs the strong one
    # for both edges, the weak one for the fall alone
    laws = dict(LAWS, **{WEAK: (power_law(60 * PS), power_law(20 * PS))})
    assert search(monkeypatch, Pin(laws), [40 * PS])[0]["driver"] == STRONG
    assert search(monkeypatch, FallOnly(laws), [40 * PS], edges=("fall",))[0]["driver"] == WEAK


def test_a_fall_alone_deck_ramps_the_input_up_once(monkeypatch):
    def run(folder, deck, names):
        assert names == ["f0", "h0"]
        assert "vin0 in0 0 pwl(0 0 1e-10 0 4e-10 {vdd})\n" in deck
        assert ".meas tran r0" not in deck
        return {"f0": 40 * PS, "h0": 0.3e-9}
    monkeypatch.setattr(ramp.spice, "run", run)
    got = ramp.measure("/nonexistent", "C2_1", "A", {"B": 0}, "C2_1.spice", ["A", "B", "Y", "VDD", "VSS"],
                       "typ_1p20V_25C", [(WEAK, None, 300 * PS)])
    assert got == [(None, 40 * PS, near(0.3e-9 - ramp.START))]
