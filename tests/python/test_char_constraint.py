"""Recovery and removal searches"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import characterise, constraint, edge  # noqa: E402
from char.cells import CELLS  # noqa: E402

C2R_1 = CELLS["C2R_1"]

VDD = 1.2
PS = 1e-12
CORNER = "typ_1p20V_25C"
PORTS = ["A", "B", "R", "Y", "VDD", "VSS"]


def kit(slew, middle):
    return {"driver": "sg13g2_inv_1", "input": 50 * PS, "net": {"fall": slew * 0.25e-3}, "slew": slew,
            "middle": {"fall": middle}}


# The two pins load their drivers differently, so equal slews do not give equal middles
STIMULI_C = [kit(18.6 * PS, 30 * PS), kit(516.36 * PS, 400 * PS)]
STIMULI_R = [kit(18.6 * PS, 45 * PS), kit(516.36 * PS, 410 * PS), kit(1263 * PS, 900 * PS)]

# At equal starts the related pin's 50% point of the fastest pair comes 15 ps after the constrained one's
ZERO = 15 * PS

# Each pair of slews has its own flip, and its own error of the quiet-state middles
FLIP = [[40 * PS, -25 * PS, 310 * PS], [-130 * PS, 75 * PS, 5 * PS]]
SKEW = [[12 * PS, 150 * PS, -400 * PS], [-60 * PS, 0.0, 900 * PS]]

# A bracket of WIDTH about a seed, doubled WIDENINGS times, ends 511 widths (12.775 ns) from it
REACH = constraint.WIDTH * (2 ** (constraint.WIDENINGS + 1) - 1)


def near(value, rel=1e-9):
    """pytest.approx without its absolute floor of 1e-12, which would pass any two values in ps."""
    return pytest.approx(value, rel=rel, abs=0)


class Bench:
    """A stand-in for constraint.measure: the 50% offset m is the start offset plus the difference
    of the two middles plus the point's skew, and the output ends high once m reaches the point's
    flip. Grids go by related pin."""

    def __init__(self, flips, skews=None):
        self.flips = flips
        self.skews = skews or {pin: [[0.0] * len(row) for row in grid] for pin, grid in flips.items()}
        self.calls = []

    def __call__(self, folder, cell, constrained, copies, netlist_path, ports, corner, vdd):
        self.calls.append((Path(folder).name, copies))
        out = []
        for related, _, stimulus_c, stimulus_r, offset in copies:
            i, k = STIMULI_C.index(stimulus_c), STIMULI_R.index(stimulus_r)
            m = offset + stimulus_r["middle"]["fall"] - stimulus_c["middle"]["fall"] + self.skews[related][i][k]
            out.append((m, m >= self.flips[related][i][k]))
        return out

    def offsets(self, first, last):
        return [[copy[4] for copy in copies] for _, copies in self.calls[first:last]]

    def points(self, call):
        return {(STIMULI_C.index(copy[2]), STIMULI_R.index(copy[3])) for copy in self.calls[call][1]}


def search(related="A", size=(2, 3)):
    side = {"B": 1} if related == "A" else {"A": 1}
    return constraint.Search(f"R against {related}", related, side, STIMULI_C[:size[0]], STIMULI_R[:size[1]])


def run(monkeypatch, bench, *searches, rounds=400):
    monkeypatch.setattr(constraint, "measure", bench)
    return constraint.run("/nonexistent", C2R_1, "R", list(searches), "cell.spice", PORTS, CORNER, VDD,
                          rounds=rounds)


def one_point(monkeypatch, flip):
    bench = Bench({"A": [[flip]]})
    found = run(monkeypatch, bench, search(size=(1, 1)))[0]
    return bench, found.tables()


def shifted(checks):
    """Offsets that a point of the fastest pair asks for to reach the given 50% offsets."""
    return [[near(t - ZERO) for t in check] for check in checks]


# Finding the flips

def test_the_search_finds_every_flip(monkeypatch):
    print("2 x 3 grid, flips and middle errors set per point")
    bench = Bench({"A": FLIP}, {"A": SKEW})
    found = run(monkeypatch, bench, search())[0]
    recovery, removal = found.tables()
    assert len(recovery) == 2 and all(len(row) == 3 for row in recovery + removal)

    # Recovery is the nearest captured offset, removal the negated nearest held one
    for i, row in enumerate(FLIP):
        for k, flip in enumerate(row):
            assert flip <= recovery[i][k] <= flip + 2 * PS
            assert -flip < removal[i][k] <= -flip + 2 * PS

    # The first round checks only the first point, about zero
    assert bench.offsets(0, 1) == shifted([[-25 * PS, 25 * PS]])
    assert found.runs == len(bench.calls)
    assert [name for name, _ in bench.calls] == [f"round{n}" for n in range(len(bench.calls))]


def test_one_point_takes_a_check_and_five_halvings(monkeypatch):
    # A seed of 0 gives the bracket -25 to 25 ps, and 50 ps halves to 1.56 ps in five rounds
    bench, (recovery, removal) = one_point(monkeypatch, 10 * PS)
    assert len(bench.calls) == 6
    assert bench.offsets(0, 3) == shifted([[-25 * PS, 25 * PS], [0.0], [12.5 * PS]])
    assert recovery == [[near(10.9375 * PS)]] and removal == [[near(-9.375 * PS)]]


# Offsets from the middles

THRESHOLDS = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
              "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0}

# 20% to 80% over 3 units, so a 30 ps slew makes a unit 10 ps. A fall is half way at 2.5 units.
WAVEFORM = [(0.0, 0.0), (1.0, 0.2), (4.0, 0.8), (6.0, 1.0)]


def declared(slew):
    return {"slew": slew, "waveform": WAVEFORM, "thresholds": THRESHOLDS}


def test_the_middle_of_a_declared_edge_comes_from_its_shape():
    assert constraint.middle(declared(30 * PS)) == near(25 * PS)
    assert constraint.middle(declared(60 * PS)) == near(50 * PS)
    assert edge.middle(WAVEFORM, 30 * PS, "fall", THRESHOLDS) == near(25 * PS)


def test_the_middle_of_a_kit_inverter_is_its_measured_one():
    assert constraint.middle(kit(25 * PS, 40 * PS)) == 40 * PS


def test_a_kit_stimulus_without_its_middle_fails():
    stimulus = {"driver": "sg13g2_inv_1", "input": 50 * PS, "net": {"fall": 5e-15}, "slew": 25 * PS}
    with pytest.raises(KeyError, match="middle"):
        constraint.Search("R against A", "A", {"B": 1}, [stimulus], [kit(25 * PS, 40 * PS)])


@pytest.mark.parametrize("stimuli_c, stimuli_r, difference", [
    # Middles of 25 and 50 ps, then of 50 and 25 ps
    ([declared(30 * PS)], [declared(60 * PS)], 25 * PS),
    ([declared(60 * PS)], [declared(30 * PS)], -25 * PS),
    # Middles of 40 and 95 ps, then of 95 and 40 ps
    ([kit(25 * PS, 40 * PS)], [kit(50 * PS, 95 * PS)], 55 * PS),
    ([kit(50 * PS, 95 * PS)], [kit(25 * PS, 40 * PS)], -55 * PS),
], ids=["declared, related slower", "declared, related faster", "kit, related slower", "kit, related faster"])
def test_a_copy_offsets_its_start_by_the_difference_of_the_middles(stimuli_c, stimuli_r, difference):
    found = constraint.Search("R against A", "A", {"B": 1}, stimuli_c, stimuli_r)
    for target in (100 * PS, -30 * PS):
        related, side, stimulus_c, stimulus_r, offset = found.copy((0, 0), "low", target)
        assert offset == near(target - difference)
        assert (related, side, stimulus_c, stimulus_r) == ("A", {"B": 1}, stimuli_c[0], stimuli_r[0])


# Seeds

def seeded(flips, slews_c=(1e-10, 4e-10), slews_r=(1e-10, 4e-10)):
    found = constraint.Search("R against A", "A", {"B": 1}, [{"slew": s, "middle": {"fall": 0.0}} for s in slews_c],
                              [{"slew": s, "middle": {"fall": 0.0}} for s in slews_r])
    found.flips = {p: (flip - 1 * PS, flip + 1 * PS) for p, flip in flips.items()}
    found.aims = dict(flips)
    return found


def test_seeds_come_from_the_aimed_offsets_not_the_measured_ones():
    # A kit inverter's 50% point moves with the cell's state: the neighbour was aimed at 100 ps
    # and measured 130 ps, and the seed keeps to the aim
    found = seeded({(0, 0): 100 * PS})
    found.flips[(0, 0)] = (129 * PS, 131 * PS)
    assert found.seed((1, 0)) == (near(100 * PS), constraint.WIDTH)


def test_a_seed_with_three_neighbours_lies_on_their_plane():
    found = seeded({(0, 0): 100 * PS, (1, 0): 130 * PS, (0, 1): 160 * PS})
    assert found.seed((1, 1)) == (near(190 * PS), constraint.NARROW)


def test_a_seed_on_an_edge_carries_the_last_step_on_in_root_slew():
    # Slews of 0.1, 0.4 and 1.6 ns have roots 1, 2 and 4 (x 1e-5); linear in slew would give 350 and 0 ps
    slews = (1e-10, 4e-10, 16e-10)
    found = seeded({(0, 0): 100 * PS, (1, 0): 150 * PS}, slews_c=slews, slews_r=slews)
    assert found.seed((2, 0)) == (near(250 * PS), constraint.WIDTH)
    found = seeded({(0, 0): 100 * PS, (0, 1): 80 * PS}, slews_c=slews, slews_r=slews)
    assert found.seed((0, 2)) == (near(40 * PS), constraint.WIDTH)


def test_a_seed_with_one_neighbour_takes_its_flip():
    found = seeded({(0, 0): 100 * PS})
    assert found.seed((1, 0)) == (near(100 * PS), constraint.WIDTH)
    assert found.seed((0, 1)) == (near(100 * PS), constraint.WIDTH)


def test_a_seed_with_no_neighbour_is_zero():
    assert seeded({}).seed((0, 0)) == (0.0, constraint.WIDTH)


def test_a_good_seed_needs_fewer_rounds_than_a_poor_one(monkeypatch):
    # The corner point lies on the plane of the other three, or 40 ps off it
    rounds = []
    for corner in (60 * PS, 100 * PS):
        print(f"2 x 2 grid, corner flip {corner / PS:.0f} ps")
        found = run(monkeypatch, Bench({"A": [[0.0, 40 * PS], [20 * PS, corner]]}), search(size=(2, 2)))[0]
        assert corner <= found.tables()[0][1][1] <= corner + 2 * PS
        rounds.append(found.runs)
    assert rounds[0] < rounds[1]


# Opening points

def test_a_point_opens_once_its_earlier_neighbours_are_finished():
    found = seeded({(0, 0): 100 * PS}, slews_r=(1e-10, 4e-10, 16e-10))
    assert {p for p, _, _ in found.wanted()} == {(1, 0), (0, 1)}

    # (0, 1) finishes while (1, 0) of the same diagonal is still open
    found.flips[(0, 1)] = (99 * PS, 101 * PS)
    del found.open[(0, 1)]
    assert {p for p, _, _ in found.wanted()} == {(1, 0), (0, 2)}

    # (1, 1) waits for (1, 0) as well
    found.flips[(1, 0)] = (99 * PS, 101 * PS)
    del found.open[(1, 0)]
    assert {p for p, _, _ in found.wanted()} == {(0, 2), (1, 1)}


def test_points_of_different_diagonals_share_a_round(monkeypatch):
    # (1, 0) lies far from its seed and takes many more rounds than (0, 1)
    print("2 x 3 grid, the flip of (1, 0) 1 ns off its seed")
    flips = [[10 * PS, 10 * PS, 10 * PS], [1000 * PS, 1000 * PS, 1000 * PS]]
    bench = Bench({"A": flips})
    found = run(monkeypatch, bench, search())[0]
    rounds = [bench.points(n) for n in range(len(bench.calls))]
    first = {p: min(n for n, held in enumerate(rounds) if p in held) for p in found.points}
    last = {p: max(n for n, held in enumerate(rounds) if p in held) for p in found.points}

    # (0, 2) opens while (1, 0) is still open, and (1, 1) only after (1, 0) and (0, 1) have finished
    assert first[(1, 0)] < first[(0, 2)] < last[(1, 0)]
    assert first[(1, 1)] > max(last[(1, 0)], last[(0, 1)])
    assert first[(1, 2)] > max(last[(1, 1)], last[(0, 2)])
    for i, row in enumerate(flips):
        for k, flip in enumerate(row):
            assert flip <= found.tables()[0][i][k] <= flip + 2 * PS


# Widening a bracket that misses

@pytest.mark.parametrize("flip, checks", [
    # Both ends captured: the low end becomes the high one, and the next halving starts between them
    (-50 * PS, [[-25 * PS, 25 * PS], [-75 * PS], [-50 * PS]]),
    (50 * PS, [[-25 * PS, 25 * PS], [75 * PS], [50 * PS]]),
    (-100 * PS, [[-25 * PS, 25 * PS], [-75 * PS], [-175 * PS], [-125 * PS]]),
    (100 * PS, [[-25 * PS, 25 * PS], [75 * PS], [175 * PS], [125 * PS]]),
], ids=["once below", "once above", "twice below", "twice above"])
def test_a_bracket_that_misses_widens_towards_the_flip(monkeypatch, flip, checks):
    bench, (recovery, removal) = one_point(monkeypatch, flip)
    assert bench.offsets(0, len(checks)) == shifted(checks)
    assert flip <= recovery[0][0] <= flip + 2 * PS
    assert -flip < removal[0][0] <= -flip + 2 * PS


@pytest.mark.parametrize("flip, fails", [
    (REACH - PS, False), (REACH + PS, True), (-REACH + PS, False), (-REACH - PS, True),
])
def test_a_flip_just_past_the_widening_limit_fails(monkeypatch, flip, fails):
    print(f"flip at {flip / PS:.0f} ps, reach {REACH / PS:.0f} ps")
    if fails:
        with pytest.raises(constraint.ConstraintError, match=r"R against A at slews \(0, 0\): no flip within"):
            one_point(monkeypatch, flip)
    else:
        _, (recovery, _) = one_point(monkeypatch, flip)
        assert flip <= recovery[0][0] <= flip + 2 * PS


@pytest.mark.parametrize("flip", [float("inf"), float("-inf")], ids=["always held", "always captured"])
def test_an_output_that_never_flips_fails(monkeypatch, flip):
    with pytest.raises(constraint.ConstraintError, match="no flip within"):
        one_point(monkeypatch, flip)


# Searches side by side

def test_searches_side_by_side_get_their_own_flips(monkeypatch):
    bench = Bench({"A": [[40 * PS]], "B": [[-70 * PS]]})
    on_a, on_b = run(monkeypatch, bench, search("A", (1, 1)), search("B", (1, 1)))
    assert 40 * PS <= on_a.tables()[0][0][0] <= 42 * PS
    assert -70 * PS <= on_b.tables()[0][0][0] <= -68 * PS

    # Both brackets miss, upwards on A and downwards on B, and each round carries both searches
    assert [copy[0] for copy in bench.calls[0][1]] == ["A", "A", "B", "B"]
    assert bench.offsets(1, 2) == shifted([[75 * PS, -75 * PS]])
    assert [copy[0] for copy in bench.calls[1][1]] == ["A", "B"]
    assert len(bench.calls) == max(on_a.runs, on_b.runs)


@pytest.mark.parametrize("spare, fails", [(0, False), (-1, True)])
def test_the_round_limit_fails_when_reached(monkeypatch, spare, fails):
    needed = len(one_point(monkeypatch, 10 * PS)[0].calls)
    bench = Bench({"A": [[10 * PS]]})
    if fails:
        with pytest.raises(constraint.ConstraintError, match=f"did not end within {needed - 1} rounds"):
            run(monkeypatch, bench, search(size=(1, 1)), rounds=needed + spare)
    else:
        run(monkeypatch, bench, search(size=(1, 1)), rounds=needed + spare)
        assert len(bench.calls) == needed


# Measurement runs

DECLARED = [declared(s) for s in (18.6 * PS, 516.36 * PS)]
KIT = STIMULI_C


def simulator(monkeypatch, groups):
    """A stand-in for ngspice: `groups` maps a run's folder name to its m<n>, y<n> values."""
    runs = []

    def fake(folder, deck, names):
        runs.append((Path(folder).name, deck))
        values = groups[Path(folder).name]
        assert sorted(names) == sorted(values)
        return values
    monkeypatch.setattr(constraint.spice, "run", fake)
    return runs


def measure(copies):
    return constraint.measure("/nonexistent", C2R_1, "R", copies, "cell.spice", PORTS, CORNER, VDD)


def copy(stimulus_c, stimulus_r, offset=0.0):
    return ("A", {"B": 1}, stimulus_c, stimulus_r, offset)


def test_copies_run_in_groups_of_slower_slew_and_stimulus(monkeypatch):
    fast, slow = 0, 1
    copies = [copy(DECLARED[fast], DECLARED[slow]), copy(KIT[fast], KIT[fast]), copy(KIT[slow], KIT[fast]),
              copy(DECLARED[fast], DECLARED[fast]), copy(KIT[fast], KIT[slow], 10 * PS)]
    runs = simulator(monkeypatch, {
        "group0": {"m0": 1 * PS, "y0": 0.01},
        "group1": {"m0": 2 * PS, "y0": 1.19},
        "group2": {"m0": 3 * PS, "y0": 0.02, "m1": 4 * PS, "y1": 1.18},
        "group3": {"m0": 5 * PS, "y0": 1.17}})
    assert measure(copies) == [(5 * PS, True), (1 * PS, False), (3 * PS, False), (2 * PS, True), (4 * PS, True)]

    # Kit before declared at each slew, fast before slow
    assert [name for name, _ in runs] == ["group0", "group1", "group2", "group3"]
    assert "xdc0" in runs[0][1] and "vc0 c0 0 pwl(0 1.2 " in runs[1][1]
    assert "vir1 ir1 0 pwl(0 0 2.1e-10 0" in runs[2][1] and "cnr1 r1 0 1.2909e-13\n" in runs[2][1]


@pytest.mark.parametrize("share, fails, captured", [
    (0.09, False, False), (0.11, True, None), (0.89, True, None), (0.91, False, True)])
def test_an_output_between_the_rails_fails(monkeypatch, share, fails, captured):
    simulator(monkeypatch, {"group0": {"m0": 5 * PS, "y0": share * VDD}})
    copies = [copy(KIT[0], KIT[0])]
    if fails:
        with pytest.raises(constraint.ConstraintError, match="between the rails"):
            measure(copies)
    else:
        assert measure(copies) == [(5 * PS, captured)]


# Decks

def deck(copies):
    return constraint.deck(C2R_1, "R", copies, "cell.spice", PORTS, CORNER, VDD)


def test_a_declared_copy_puts_the_falling_edge_on_the_pin():
    stimulus = declared(30 * PS)
    text, names = deck([copy(stimulus, stimulus, 50 * PS), copy(stimulus, stimulus, -50 * PS)])
    assert names == ["m0", "y0", "m1", "y1"]
    assert "vc0 c0 0 pwl(0 1.2 2e-10 1.2 2.1e-10 0.96 2.4e-10 0.24 2.6e-10 0)\n" in text
    assert "vr0 r0 0 pwl(0 1.2 2.5e-10 1.2 2.6e-10 0.96 2.9e-10 0.24 3.1e-10 0)\n" in text
    assert "vc1 c1 0 pwl(0 1.2 2.5e-10 1.2 " in text and "vr1 r1 0 pwl(0 1.2 2e-10 1.2 " in text
    assert "xdc0" not in text and "vic0" not in text

    # The points follow the declared edge
    points = edge.volts(WAVEFORM, 30 * PS, 0.2e-9, "fall", THRESHOLDS, VDD)
    assert points[1] == (near(210 * PS), near(0.96)) and points[2] == (near(240 * PS), near(0.24))


def test_a_kit_copy_drives_the_pin_from_an_inverter_into_its_net():
    stimulus = {"driver": "sg13g2_inv_1", "input": 50 * PS, "net": {"fall": 6e-15}, "slew": 25 * PS,
                "middle": {"fall": 40 * PS}}
    text, _ = deck([copy(stimulus, stimulus, 50 * PS), copy(stimulus, stimulus, -50 * PS)])
    assert "vic0 ic0 0 pwl(0 0 2e-10 0 2.5e-10 {vdd})\nxdc0 c0 ic0 vdrv 0 sg13g2_inv_1\ncnc0 c0 0 6e-15\n" in text
    assert "vir0 ir0 0 pwl(0 0 2.5e-10 0 3e-10 {vdd})\nxdr0 r0 ir0 vdrv 0 sg13g2_inv_1\ncnr0 r0 0 6e-15\n" in text
    assert "vic1 ic1 0 pwl(0 0 2.5e-10 0 " in text and "vir1 ir1 0 pwl(0 0 2e-10 0 " in text
    assert ".meas tran m1 trig v(c1) val={0.5*vdd} fall=1 targ v(r1) val={0.5*vdd} fall=1" in text


@pytest.mark.parametrize("stimulus_c, stimulus_r, offset, stop, end", [
    # Middles of 25 and 50 ps: the pins have fallen 115 and 230 ps after their starts
    (declared(30 * PS), declared(60 * PS), 50 * PS, "3.48e-09", "3.5e-09"),
    (declared(30 * PS), declared(60 * PS), -50 * PS, "3.43e-09", "3.5e-09"),
    (declared(30 * PS), declared(60 * PS), -400 * PS, "3.715e-09", "3.8e-09"),
    # Middles of 40 and 70 ps: the pins have fallen 115 and 220 ps after their starts
    (kit(25 * PS, 40 * PS), kit(50 * PS, 70 * PS), 50 * PS, "3.47e-09", "3.5e-09"),
    (kit(25 * PS, 40 * PS), kit(50 * PS, 70 * PS), -50 * PS, "3.42e-09", "3.5e-09"),
    (kit(25 * PS, 40 * PS), kit(50 * PS, 70 * PS), -400 * PS, "3.715e-09", "3.8e-09"),
], ids=["declared, related later", "declared, related first, falls last", "declared, constrained falls last",
        "kit, related later", "kit, related first, falls last", "kit, constrained falls last"])
def test_the_output_is_read_three_slews_past_the_later_middle(stimulus_c, stimulus_r, offset, stop, end):
    # The earlier pin starts at 200 ps, and the output settles for 3 ns
    text, _ = deck([copy(stimulus_c, stimulus_r, offset)])
    assert f".meas tran y0 find v(y_0) at={stop}\n" in text
    assert f".tran 1p {end} 0 " in text


def test_side_inputs_tie_to_the_high_node_or_ground():
    stimulus = KIT[0]
    text, _ = deck([copy(stimulus, stimulus), ("B", {"A": 0}, stimulus, stimulus, 0.0)])
    assert "vhigh high 0 {vdd}\n" in text
    assert "xx0 r0 high c0 y_0 vcell 0 C2R_1\n" in text
    assert "xx1 0 r1 c1 y_1 vcell 0 C2R_1\n" in text


# Safer of two searches

def test_safer_takes_the_larger_value_of_each_point():
    # Recovery on the top row, removal (negative) below, each larger once in either grid
    on_edge = [[40 * PS, 310 * PS], [-130 * PS, -25 * PS]]
    on_kit = [[41 * PS, 300 * PS], [-140 * PS, -20 * PS]]
    larger = [[41 * PS, 310 * PS], [-130 * PS, -20 * PS]]
    assert characterise.safer(on_edge, on_kit) == larger
    assert characterise.safer(on_kit, on_edge) == larger


def test_safer_of_grids_of_unequal_size_fails():
    with pytest.raises(ValueError):
        characterise.safer([[1 * PS, 2 * PS]], [[1 * PS]])
    with pytest.raises(ValueError):
        characterise.safer([[1 * PS], [2 * PS]], [[1 * PS]])
