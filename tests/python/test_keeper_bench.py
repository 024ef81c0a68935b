"""The keeper stall bench's own figures (benches/keeper_stall.py): the bisection to 1% against a
known stall width, a keeper just past the limit, the two sides in both orders of which is
smaller, a run that never switches, and a garbled ngspice output."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import keeper_stall as bench  # noqa: E402


def at(stall):
    """A simulator stand-in: Y flips while the keeper side is narrower than `stall` um."""
    runs = []

    def flips(width):
        runs.append(width)
        return width < stall
    return flips, runs


def test_bisection_lands_within_one_percent():
    flips, runs = at(0.62)
    found = bench.bisect(flips, 0.15)
    assert 0.62 <= found <= 0.62 * 1.01
    assert len(runs) < 20


def test_keeper_just_past_the_limit():
    # A stall at 1.99 times the drawn width fails the 2.0 row; at 2.03 times it passes
    under, _ = at(0.15 * 1.99)
    over, _ = at(0.15 * 2.03)
    assert bench.margin(bench.bisect(under, 0.15), 0.15, 3.0, 0.15)[0] < 2.0
    assert bench.margin(bench.bisect(over, 0.15), 0.15, 3.0, 0.15)[0] >= 2.0


def test_smaller_side_in_both_orders():
    assert bench.margin(0.60, 0.15, 3.00, 0.15) == (pytest.approx(4.0), "nmos")
    assert bench.margin(3.00, 0.15, 0.60, 0.15) == (pytest.approx(4.0), "pmos")


def test_a_run_that_never_switches_fails():
    never, _ = at(0.0)
    with pytest.raises(bench.BenchError, match="already stalls"):
        bench.bisect(never, 0.15)
    always, _ = at(1e9)
    with pytest.raises(bench.BenchError, match="still switches"):
        bench.bisect(always, 0.15)


def test_garbled_output_and_netlist_fail():
    assert bench.parse("y_end = 1.0797e+00\n", "run") == pytest.approx(1.0797)
    with pytest.raises(bench.BenchError, match="no y_end"):
        bench.parse("y_end = \nError: measure failed\n", "run")
    with pytest.raises(bench.BenchError, match="no subcircuit C2_1"):
        bench.grown(".subckt OTHER a b\n.ends\n", "C2_1", "nmos", 0.5, 0.5)
    netlist = ".subckt C2_1 A B Y VDD VSS\nX0 x Y VSS VSS sg13_lv_nmos w=0.15u l=0.5u\n.ends\n"
    assert "Xstall x Y VDD VDD sg13_lv_pmos w=0.4000u l=0.5u" in bench.grown(netlist, "C2_1", "pmos", 0.4, 0.5)
    assert bench.grown(netlist, "C2_1", "nmos", 0.0, 0.5) == netlist
