"""Recovery and removal bisection"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import constraint  # noqa: E402
from char.cells import C2R_1  # noqa: E402

VDD = 1.2
PS = 1e-12
PORTS = ["A", "B", "R", "Y", "VDD", "VSS"]
RAMPS_C = [{"driver": "sg13g2_inv_1", "fall": s * 1.3, "slew": s} for s in (18.6 * PS, 516.36 * PS)]
RAMPS_R = [{"driver": "sg13g2_inv_1", "fall": s * 1.3, "slew": s} for s in (18.6 * PS, 516.36 * PS, 1263 * PS)]

# Each pair of slews has its own flip and its own skew of the 50% points at equal starts
FLIP = [[40 * PS, -25 * PS, 310 * PS], [-130 * PS, 75 * PS, 5 * PS]]
SKEW = [[12 * PS, 150 * PS, -400 * PS], [-60 * PS, 0.0, 900 * PS]]


class Bench:
    """A stand-in for constraint.measure: the output ends high once the related pin's 50% point
    comes `flip` or more after the constrained pin's."""

    def __init__(self, flip=FLIP, skew=SKEW):
        self.flip, self.skew, self.runs = flip, skew, []

    def __call__(self, folder, cell, constrained, related, side, netlist_path, ports, corner, copies, vdd):
        self.runs.append(Path(folder).name)
        out = []
        for ramp_c, ramp_r, offset in copies:
            i, k = RAMPS_C.index(ramp_c), RAMPS_R.index(ramp_r)
            m = offset + self.skew[i][k]
            out.append((m, m >= self.flip[i][k]))
        return out


def search(monkeypatch, bench):
    monkeypatch.setattr(constraint, "measure", bench)
    return constraint.search("/nonexistent", C2R_1, "R", "A", {"B": 1}, "cell.spice", PORTS, "typ_1p20V_25C",
                             RAMPS_C, RAMPS_R, VDD)


def test_recovery_and_removal_at_the_flip(monkeypatch):
    bench = Bench()
    found = search(monkeypatch, bench)
    assert len(found["recovery"]) == 2 and all(len(row) == 3 for row in found["recovery"])
    for i, row in enumerate(FLIP):
        for k, flip in enumerate(row):
            # Recovery is the offset at the first captured end, removal minus the one at the last held end
            assert 0 <= found["recovery"][i][k] - flip <= 2 * PS
            assert 0 < flip + found["removal"][i][k] <= 2 * PS

    # Halving 3 ns down to 2 ps takes 11 rounds
    assert found["rounds"] == 11
    assert bench.runs[:2] == ["meet", "ends"] and len(bench.runs) == 2 + found["rounds"]


@pytest.mark.parametrize("flip, fails", [
    # The ends lie 1.5 ns either side of the 50% points meeting
    (1.49e-9, False), (1.51e-9, True), (-1.49e-9, False), (-1.51e-9, True),
])
def test_a_flip_just_past_the_span_fails(monkeypatch, flip, fails):
    flips = [row[:] for row in FLIP]
    flips[1][2] = flip
    if fails:
        with pytest.raises(constraint.ConstraintError, match="at slews 1, 2: the output does not flip"):
            search(monkeypatch, Bench(flips))
    else:
        found = search(monkeypatch, Bench(flips))
        assert 0 <= found["recovery"][1][2] - flip <= 2 * PS


@pytest.mark.parametrize("flip", [-10.0, 10.0])
def test_ends_that_do_not_flip_fail(monkeypatch, flip):
    with pytest.raises(constraint.ConstraintError, match="does not flip"):
        search(monkeypatch, Bench([[flip] * 3] * 2))


# Measurement runs

def simulator(monkeypatch, groups):
    """A stand-in for ngspice: `groups` maps a run's folder name to its m<n>, y<n> values."""
    runs = []

    def run(folder, deck, names):
        runs.append((Path(folder).name, deck))
        v = groups[Path(folder).name]
        assert sorted(names) == sorted(v)
        return v
    monkeypatch.setattr(constraint.spice, "run", run)
    return runs


def measure(copies):
    return constraint.measure("/nonexistent", C2R_1, "R", "A", {"B": 1}, "cell.spice", PORTS, "typ_1p20V_25C",
                              copies, VDD)


def test_copies_run_in_groups_of_the_slower_slew(monkeypatch):
    fast, slow = RAMPS_R[0], RAMPS_R[1]
    copies = [(fast, slow, 0.0), (fast, fast, 0.0), (slow, fast, 10 * PS)]
    runs = simulator(monkeypatch, {"group0": {"m0": 5 * PS, "y0": 0.02},
                                   "group1": {"m0": -7 * PS, "y0": 1.19, "m1": 3 * PS, "y1": 0.01}})
    assert measure(copies) == [(-7 * PS, True), (5 * PS, False), (3 * PS, False)]
    assert [name for name, _ in runs] == ["group0", "group1"]
    assert "vir0 ir0 0 pwl(0 0 2e-10 0" in runs[0][1]
    assert ".meas tran y1 find v(y_1)" in runs[1][1]


@pytest.mark.parametrize("share, fails, captured", [
    (0.09, False, False), (0.11, True, None), (0.89, True, None), (0.91, False, True)])
def test_an_output_between_the_rails_fails(monkeypatch, share, fails, captured):
    simulator(monkeypatch, {"group0": {"m0": 5 * PS, "y0": share * VDD}})
    copies = [(RAMPS_C[0], RAMPS_R[0], 0.0)]
    if fails:
        with pytest.raises(constraint.ConstraintError, match="between the rails"):
            measure(copies)
    else:
        assert measure(copies) == [(5 * PS, captured)]


def test_the_related_start_follows_the_offset():
    text, names = constraint.deck(C2R_1, "R", "A", {"B": 1}, "cell.spice", PORTS, "typ_1p20V_25C",
                                  [(RAMPS_C[0], RAMPS_R[0], 50 * PS), (RAMPS_C[0], RAMPS_R[0], -50 * PS)])
    assert names == ["m0", "y0", "m1", "y1"]
    assert "vic0 ic0 0 pwl(0 0 2e-10 0" in text and "vir0 ir0 0 pwl(0 0 2.5e-10 0" in text
    assert "vic1 ic1 0 pwl(0 0 2.5e-10 0" in text and "vir1 ir1 0 pwl(0 0 2e-10 0" in text
