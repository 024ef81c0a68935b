"""Kit inverter and net capacitance search"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import arcs, driver  # noqa: E402
from char.cells import CELLS  # noqa: E402

INV_1, INV_2, INV_4, INV_8 = driver.DRIVERS
PS, FF = 1e-12, 1e-15


def near(value, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any two values in ps or fF."""
    return pytest.approx(value, rel=rel, abs=0)


def linear(floor, per_ff):
    return lambda net: floor + per_ff * net / FF


# Bare edges of 20 and 14 ps from sg13g2_inv_1, rising 4 and 3 ps a fF; the stronger ones faster
LAWS = {INV_1: {"rise": linear(20 * PS, 4 * PS), "fall": linear(14 * PS, 3 * PS)},
        INV_2: {"rise": linear(12 * PS, 2 * PS), "fall": linear(9 * PS, 1.5 * PS)},
        INV_4: {"rise": linear(9 * PS, 1 * PS), "fall": linear(7 * PS, 0.75 * PS)},
        INV_8: {"rise": linear(8 * PS, 0.5 * PS), "fall": linear(6 * PS, 0.4 * PS)}}


class Pin:
    """A stand-in for driver.run: each copy's slew at every step of the pin from `laws`, the run's
    scaled by skew(round, slew, edge); the 50% point a third of the slew after the step's start."""

    def __init__(self, laws=LAWS, skew=None):
        self.laws, self.skew, self.runs = laws, skew, []

    def __call__(self, folder, cell, pin, sequence, netlist, ports, corner, vdd, load, slew, copies):
        name = Path(folder).name
        self.runs.append((Path(folder).parent.name, name, len(copies)))
        out = []
        for d, net in copies:
            steps = {}
            for s, step in enumerate(sequence[1]):
                if step.pin != pin:
                    continue
                edge = "rise" if step.value else "fall"
                got = self.laws[d][edge](net)
                if self.skew and name.startswith("round"):
                    got *= self.skew(int(name.removeprefix("round").split("_")[0]), got, edge)
                steps[s] = (got, got / 3)
            out.append(steps)
        return out


def search(monkeypatch, pin, targets, cell="C2_1", name="A", edges=("rise", "fall")):
    monkeypatch.setattr(driver, "run", pin)
    return driver.search("/nonexistent", CELLS[cell], name, "cell.spice", [], "typ_1p20V_25C", 1.2, 1 * FF,
                         targets, edges)


# Reference step

@pytest.mark.parametrize("cell, pin, edge, sequence, step", [
    ("C2_1", "A", "rise", 1, 1),        # A rises with B high: Y rises
    ("C2_1", "A", "fall", 1, 3),
    ("ACP2_1", "B", "rise", 2, 1),      # B rises with A high: Y rises
    ("ACP2_1", "B", "fall", 0, 1),      # B never moves Y: its first fall
    ("C2R_1", "R", "rise", 1, 1),       # R rises with A and B high: the first of three states
    ("MUTEX2_1", "R1", "fall", 1, 1),   # R1 falls with R2 low: G1 falls
])
def test_the_reference_step_is_the_first_that_moves_an_output(cell, pin, edge, sequence, step):
    got_sequence, got_step = driver.reference(CELLS[cell], pin, edge)
    assert got_sequence is CELLS[cell].experiments[pin][sequence]
    assert got_step == step


def test_a_pin_without_the_edge_fails():
    with pytest.raises(driver.DriverError, match="no rise of Y"):
        driver.reference(CELLS["C2_1"], "Y", "rise")


# Secant

@pytest.mark.parametrize("points", [[(0.0, 20 * PS), (10 * FF, 60 * PS)], [(10 * FF, 60 * PS), (0.0, 20 * PS)]])
def test_the_secant_through_two_observations_in_either_order(points):
    assert driver.secant(points, 40 * PS) == near(5 * FF)


def test_the_two_observations_nearest_the_target_are_used():
    # Far points off the line must not pull the answer
    points = [(0.0, 20 * PS), (100 * FF, 900 * PS), (30 * FF, 140 * PS), (32 * FF, 148 * PS)]
    assert driver.secant(points, 144 * PS) == near(31 * FF)
    assert driver.secant(list(reversed(points)), 144 * PS) == near(31 * FF)


def test_a_target_under_the_bare_edge_gives_no_negative_capacitance():
    assert driver.secant([(0.0, 20 * PS), (10 * FF, 60 * PS)], 10 * PS) == 0.0


@pytest.mark.parametrize("points", [[(0.0, 20 * PS)], [], [(5 * FF, 30 * PS), (5 * FF, 30 * PS)]])
def test_fewer_than_two_observations_fail(points):
    with pytest.raises(driver.DriverError, match="too few"):
        driver.secant(points, 40 * PS)


def test_a_flat_pair_fails():
    with pytest.raises(driver.DriverError, match="give one slew"):
        driver.secant([(0.0, 20 * PS), (10 * FF, 20 * PS)], 40 * PS)


# Search

def test_a_linear_pin_settles_in_the_first_round(monkeypatch):
    pin = Pin()
    targets = [96.6 * PS, 2507.4 * PS]
    found = search(monkeypatch, pin, targets)
    assert [(folder, name) for folder, name, _ in pin.runs] == [
        ("nonexistent", "slope0"), ("slew0", "round0_0"), ("slew1", "round0_0")]
    assert pin.runs[0][2] == 2 * len(driver.DRIVERS)
    assert found[0]["net"] == {"rise": near((96.6 - 20) / 4 * FF), "fall": near((96.6 - 14) / 3 * FF)}
    assert found[1]["pin_slew"] == {"rise": near(2507.4 * PS), "fall": near(2507.4 * PS)}
    assert found[0]["middle"]["fall"] == near(96.6 * PS / 3)
    assert [f["driver"] for f in found] == [INV_1, INV_1]
    assert found[0]["input"] == arcs.KIT_INPUT and found[1]["length"] == near(arcs.KIT_INPUT + 6 * 2507.4 * PS)


@pytest.mark.parametrize("target, chosen", [
    # sg13g2_inv_1's bare rise is 20 ps: a slew just over it is its own, one just under is not
    (20.1 * PS, INV_1), (19.9 * PS, INV_2), (12.1 * PS, INV_2), (11.9 * PS, INV_4), (8.1 * PS, INV_8)])
def test_the_weakest_inverter_whose_bare_edge_is_faster(monkeypatch, target, chosen):
    assert search(monkeypatch, Pin(), [target])[0]["driver"] == chosen


@pytest.mark.parametrize("rise, fall", [(20 * PS, 14 * PS), (14 * PS, 20 * PS)])
def test_the_slower_bare_edge_decides(monkeypatch, rise, fall):
    laws = dict(LAWS, **{INV_1: {"rise": linear(rise, 4 * PS), "fall": linear(fall, 3 * PS)}})
    assert search(monkeypatch, Pin(laws), [17 * PS])[0]["driver"] == INV_2


def test_a_fall_alone_ignores_the_rise(monkeypatch):
    laws = dict(LAWS, **{INV_1: {"rise": linear(40 * PS, 4 * PS), "fall": linear(14 * PS, 3 * PS)}})
    found = search(monkeypatch, Pin(laws), [17 * PS], edges=("fall",))
    assert found[0]["driver"] == INV_1 and set(found[0]["net"]) == {"fall"}


def test_a_slew_no_inverter_reaches_fails(monkeypatch):
    pin = Pin()
    with pytest.raises(driver.DriverError, match="no kit inverter gives a slew of 7.9 ps"):
        search(monkeypatch, pin, [96.6 * PS, 7.9 * PS])
    assert [name for _, name, _ in pin.runs] == ["slope0"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("target, off, accepted", [
    # Half a percent of 1.263 ns is 6.315 ps, more than the 0.5 ps resolution
    (1263 * PS, 6.25 * PS, True),
    (1263 * PS, 6.38 * PS, False),
    # At 30 ps the 0.5 ps resolution is the wider limit
    (30 * PS, 0.495 * PS, True),
    (30 * PS, 0.505 * PS, False),
])
def test_a_slew_just_past_the_tolerance_waits_a_round(monkeypatch, edge, target, off, accepted):
    pin = Pin(skew=lambda round_, slew, which: (1 + off / target) if round_ == 0 and which == edge else 1)
    found = search(monkeypatch, pin, [target])
    rounds = [name for _, name, _ in pin.runs if name.startswith("round")]
    got = found[0]["pin_slew"][edge]
    if accepted:
        assert rounds == ["round0_0"]
        assert got == near(target + off, rel=1e-9)
    else:
        assert len(rounds) > 1
        assert abs(got - target) <= driver.tolerance(target)


def test_a_pin_that_never_converges_fails_after_the_rounds(monkeypatch):
    target = 96.6 * PS
    # Each round lands further off the target, on alternate sides
    pin = Pin(skew=lambda round_, slew, edge: (1 + 0.02 * (round_ + 1) * (-1) ** round_) * target / slew)
    with pytest.raises(driver.DriverError, match=f"after {driver.ROUNDS} rounds for 96.6 ps"):
        search(monkeypatch, pin, [target])
    assert len([name for _, name, _ in pin.runs if name.startswith("round")]) == driver.ROUNDS


def test_a_pin_that_converges_in_the_last_round_passes(monkeypatch):
    target = 96.6 * PS
    last = driver.ROUNDS - 1
    pin = Pin(skew=lambda round_, slew, edge: (1.0 if round_ == last else 1 + 0.02 * (round_ + 1) * (-1) ** round_)
              * target / slew)
    found = search(monkeypatch, pin, [target])
    assert found[0]["pin_slew"]["rise"] == near(target) and found[0]["pin_slew"]["fall"] == near(target)


def test_only_the_open_targets_run_again(monkeypatch):
    pin = Pin(skew=lambda round_, slew, edge: 1.02 if round_ == 0 and slew > 500 * PS else 1)
    search(monkeypatch, pin, [96.6 * PS, 1263 * PS])
    runs = [(folder, name) for folder, name, _ in pin.runs]
    assert runs[:3] == [("nonexistent", "slope0"), ("slew0", "round0_0"), ("slew1", "round0_0")]
    assert len(runs) > 3 and {folder for folder, _ in runs[3:]} == {"slew1"}


def test_edges_on_two_sequences_run_apart(monkeypatch):
    # ACP2_1's B rises in its third sequence and falls in its first: a run for each, one copy each
    pin = Pin()
    found = search(monkeypatch, pin, [96.6 * PS], cell="ACP2_1", name="B")
    assert [(name, copies) for _, name, copies in pin.runs] == [
        ("slope0", 8), ("slope1", 8), ("round0_0", 1), ("round0_1", 1)]
    assert set(found[0]["net"]) == {"rise", "fall"}
