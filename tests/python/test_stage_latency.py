# Stage latency bench against a second deck, its loads and bad inputs

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import stage_latency as bench  # noqa: E402
from char import arcs, edge, spice  # noqa: E402

CORNER = "typ_1p20V_25C"
SLEW = 98.7e-12
WIRE = 2e-15


@pytest.fixture(scope="module")
def netlist():
    if not bench.NETLIST.exists():
        pytest.fail(f"{bench.NETLIST} is missing: run `make lib` first")
    return bench.NETLIST


def test_typical_rise(netlist, tmp_path):
    delay = bench.measure(CORNER, "rise", SLEW, WIRE, tmp_path)
    print(f"u_stage2 rise, {CORNER}, slew {SLEW * 1e12:.1f} ps, wire {WIRE * 1e15:.0f} fF: {delay * 1e12:.1f} ps")
    assert 50e-12 < delay < 500e-12


def test_rise_against_a_second_deck(netlist, tmp_path):
    # Set the state by a reset pulse with B held high, not by B's sequence, and time the crossings
    # by two WHEN measurements on another time grid
    vdd = spice.corners()[CORNER]["vdd"]
    kit = spice.STDCELL.read_text()
    c2r = spice.subckt_ports(netlist.read_text(), "C2R_1")
    inv = spice.subckt_ports(kit, "sg13g2_inv_1")
    latch = spice.subckt_ports(kit, "sg13g2_dllrq_1")
    start = 1.2e-9
    points = [(0.0, 0.0)] + edge.volts(edge.shape(), SLEW, start, "rise", bench.THRESHOLDS, vdd)
    lines = ["C2R_1 stage rise, second deck (kocgen test)", spice.header(CORNER), f".include {netlist}",
             "vp p 0 {vdd}", "vr r 0 pwl(0 {vdd} 0.3n {vdd} 0.31n 0)", f"va a 0 {arcs.pwl(points)}",
             spice.instance("dut", "C2R_1", c2r, {"A": "a", "B": "p", "R": "r", "Y": "y", "VDD": "p", "VSS": "0"}),
             spice.instance("next", "C2R_1", c2r, {"A": "y", "B": "p", "R": "r", "Y": "n", "VDD": "p", "VSS": "0"}),
             spice.instance("inv", "sg13g2_inv_1", inv, {"A": "y", "Y": "yn", "VDD": "p", "VSS": "0"}),
             spice.instance("latch", "sg13g2_dllrq_1", latch,
                           {"D": "0", "GATE_N": "y", "RESET_B": "p", "Q": "q", "VDD": "p", "VSS": "0"}),
             f"cw y 0 {WIRE:.6g}",
             ".meas tran ta when v(a)={0.5*vdd} rise=1",
             ".meas tran ty when v(y)={0.5*vdd} rise=1 td=0.5n",
             spice.tran(start + 2e-9, spice.max_step(2 * SLEW)), ".end"]
    times = spice.run(tmp_path / "second", "\n".join(lines) + "\n", ["ta", "ty"])
    second = times["ty"] - times["ta"]
    first = bench.measure(CORNER, "rise", SLEW, WIRE, tmp_path / "bench")
    print(f"rise: bench {first * 1e12:.2f} ps, second deck {second * 1e12:.2f} ps")
    assert first == pytest.approx(second, rel=0.01, abs=1e-12)


def test_more_wire_is_slower(netlist, tmp_path):
    delays = {}
    for wire in (0.0, WIRE, 2 * WIRE, 10e-15):
        delays[wire] = bench.measure(CORNER, "rise", SLEW, wire, tmp_path / f"w{wire * 1e15:.0f}")
        print(f"wire {wire * 1e15:.0f} fF: {delays[wire] * 1e12:.2f} ps")
    values = list(delays.values())
    assert all(a < b for a, b in zip(values, values[1:]))


def crossings(folder, name):
    """Delay, A's and Y's times of one run, from its log."""
    m = re.search(rf"^{name}\s*=\s*(\S+)\s+targ=\s*(\S+)\s+trig=\s*(\S+)", (folder / "run.log").read_text(), re.M)
    assert m, f"{folder}: no {name} with its crossings in run.log"
    return float(m.group(1)), float(m.group(3)), float(m.group(2))


def test_each_edge_is_timed_on_its_own_crossing(netlist, tmp_path):
    # A's 50% time is known from the declared edge, so a deck that times the other edge of A
    # shows here, and Y's crossing must follow it
    waveform = edge.shape()
    got = {}
    for name in ("rise", "fall"):
        got[name] = bench.measure(CORNER, name, SLEW, WIRE, tmp_path / name)
        delay, a, y = crossings(tmp_path / name, f"stage_{name}")
        expected = bench.A_START + edge.middle(waveform, SLEW, name, bench.THRESHOLDS)
        print(f"{name}: {delay * 1e12:.2f} ps, A at {a * 1e9:.4f} ns (declared {expected * 1e9:.4f} ns), "
              f"Y at {y * 1e9:.4f} ns")
        assert a == pytest.approx(expected, rel=0, abs=0.1e-12)
        assert y - a == pytest.approx(delay, rel=0, abs=0.01e-12)
        assert delay == got[name]
    assert got["rise"] != got["fall"]


def test_a_swapped_edge_fails(netlist, tmp_path, monkeypatch):
    # Drive A the other way: the bench must refuse the run, not time it
    volts = edge.volts

    def swapped(waveform, slew, start, name, table, vdd):
        return volts(waveform, slew, start, "fall" if name == "rise" else "rise", table, vdd)
    monkeypatch.setattr(bench.declared, "volts", swapped)
    with pytest.raises(bench.BenchError) as error:
        bench.measure(CORNER, "rise", SLEW, WIRE, tmp_path)
    print(f"A falling in the rise deck: {error.value}")


@pytest.mark.parametrize("corner, slew, wire", [(CORNER, -SLEW, WIRE), (CORNER, SLEW, math.nan),
                                                (CORNER, math.inf, WIRE), ("nokit_corner", SLEW, WIRE)])
def test_bad_inputs_raise(tmp_path, corner, slew, wire):
    with pytest.raises(bench.BenchError) as error:
        bench.measure(corner, "rise", slew, wire, tmp_path)
    print(f"{corner}, slew {slew}, wire {wire}: {error.value}")
    assert not (tmp_path / "deck.sp").exists()


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "NETLIST", tmp_path / "none" / "C2R_1.spice")
    with pytest.raises(bench.BenchError, match="is missing"):
        bench.measure(CORNER, "rise", SLEW, WIRE, tmp_path)
    assert bench.main(["--corner", CORNER, "--edge", "rise", "--slew", "98.7", "--wire", "2",
                       "--out", str(tmp_path / "run")]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "is missing" in err


@pytest.mark.parametrize("args, cause", [
    (["--corner", "nokit_corner", "--slew", "98.7", "--wire", "2"], "nokit_corner"),
    (["--corner", CORNER, "--slew", "-98.7", "--wire", "2"], "slew"),
    (["--corner", CORNER, "--slew", "98.7", "--wire", "nan"], "wire")])
def test_command_line_errors(tmp_path, args, cause):
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "stage_latency.py"), "--edge", "rise", *args,
                        "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    print(f"{' '.join(args)}: exit {r.returncode}, {r.stderr.strip()}")
    assert r.returncode != 0
    assert r.stderr.count("\n") == 1 and cause in r.stderr and "Traceback" not in r.stderr
