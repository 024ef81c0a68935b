"""MUTEX2_1 against its kit build."""
import itertools
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import mutex_kit as bench  # noqa: E402

VDD = 1.2
TYP = {"process": "tt", "vdd": 1.2, "temp": 25.0}
SLOW = {"process": "ss", "vdd": 1.08, "temp": 125.0}

# The kit cells' functions, inputs in port order
LOGIC = {
    "inv_1": lambda a: not a,
    "nand2_1": lambda a, b: not (a and b),
    "nand2b_1": lambda a_n, b: not ((not a_n) and b),
    "nor2_1": lambda a, b: not (a or b),
    "nor2b_1": lambda a, b_n: not (a or not b_n),
    "nor3_1": lambda a, b, c: not (a or b or c),
    "and2_1": lambda a, b: a and b,
    "and3_1": lambda a, b, c: a and b and c,
}


def grant(build, own, other, rival):
    nets = {"o1": own, "o2": other, "G2": rival}
    for cell, pins in bench.GRANTS[build]:
        output, *inputs = pins.format(n=1, own="o1", other="o2", rival="G2").split()
        nets[output] = LOGIC[cell](*(nets[name] for name in inputs))
    return nets["G1"]


def waves(tmp_path, rows, names=("v(a_g1)", "v(a_g2)")):
    path = tmp_path / "grants.txt"
    lines = [" ".join(("time",) + tuple(names))]
    lines += [" ".join(f"{v:g}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return bench.outcome(*bench.mutex_grants.read(path), VDD)


@pytest.mark.parametrize("build", sorted(bench.GRANTS))
def test_every_build_is_the_filtered_grant(build):
    print(build, [cell for cell, _ in bench.GRANTS[build]])
    for own, other, rival in itertools.product((False, True), repeat=3):
        assert grant(build, own, other, rival) == (not own and other and not rival), (own, other, rival)


def test_kit_subcircuit_of_the_smallest_build():
    text = bench.subcircuit("nor3_inv")
    assert "xo1 o1 R1 o2 VDD VSS sg13g2_nand2_1" in text
    assert "xg1_0 b1 o2 VDD VSS sg13g2_inv_1" in text
    assert "xg1_1 G1 b1 o1 G2 VDD VSS sg13g2_nor3_1" in text
    assert "xg2_1 G2 b2 o2 G1 VDD VSS sg13g2_nor3_1" in text
    assert bench.cells_of("nor3_inv") == ["nand2_1", "nand2_1", "inv_1", "nor3_1", "inv_1", "nor3_1"]
    with pytest.raises(bench.BenchError, match="no grant build"):
        bench.cells_of("nokit")


def test_area_against_a_hand_sum():
    # 2 x 7.2576 (nand2_1) + 2 x 5.4432 (inv_1) + 2 x 9.0720 (nor3_1), from the kit's LEF sizes
    found = bench.area(f"sg13g2_{cell}" for cell in bench.cells_of("nor3_inv"))
    print("nor3_inv", found)
    assert found == pytest.approx(43.5456, abs=1e-4)


def test_missing_or_garbled_lef_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.area(["sg13g2_inv_1"], tmp_path / "none.lef")
    other = tmp_path / "other.lef"
    other.write_text("VERSION 5.8 ;\nMACRO nokit_inv\n  SIZE 1.0 BY 3.78 ;\nEND nokit_inv\nEND LIBRARY\n")
    with pytest.raises(bench.BenchError):
        bench.area(["sg13g2_inv_1"], other)


def test_smallest_in_both_orders_and_ties():
    assert bench.smallest({"one": 43.5, "two": 47.2}) == "one"
    assert bench.smallest({"two": 47.2, "one": 43.5}) == "one"
    assert bench.smallest({"first": 43.5, "second": 43.5}) == "first"
    with pytest.raises(bench.BenchError):
        bench.smallest({})


def test_deck_from_the_grant_bench():
    text = bench.deck(bench.BENCH.read_text(), "MUTEX2_KIT", "typ_1p20V_25C", TYP)
    lines = text.split("\n")
    assert lines[0].startswith("MUTEX2_KIT grants") and "typ_1p20V_25C" in lines[0]
    assert sum(line.split()[-1:] == ["MUTEX2_KIT"] for line in lines) == 4
    assert not [line for line in lines if line.startswith("x") and line.split()[-1] == "MUTEX2_1"]
    assert ".include cells.spice" in lines and "sg13g2_stdcell.spice" not in text
    assert text.index(".meas tran delay_g1") < text.index(".control")
    assert "val=0.6 rise=1 targ v(s1_g1) val=0.6 rise=1" in text
    slow = bench.deck(bench.BENCH.read_text(), "MUTEX2_1", "slow_1p08V_125C", SLOW)
    assert "mos_ss" in slow and ".temp 125" in slow and "val=0.54 " in slow


def test_garbled_bench_fails():
    good = bench.BENCH.read_text()
    for garbled in (good.replace(".control", "* control"), good.replace(".include", ".include a\n.include"),
                    good.replace("wrdata grants.txt", "wrdata other.txt"),
                    good.replace("vdd 0 MUTEX2_1", "vdd 0 OTHER")):
        with pytest.raises(bench.BenchError):
            bench.deck(garbled, "MUTEX2_KIT", "typ_1p20V_25C", TYP)


def test_both_grants_just_past_and_under_half_vdd(tmp_path):
    past = waves(tmp_path, [(0, 0, 0), (1e-9, 1.2, 0.601), (2e-9, 0, 1.2)])
    assert past[0]["a"] > 0.5
    assert any("both grants" in f for f in bench.findings(*past))
    under = waves(tmp_path, [(0, 0, 0), (1e-9, 1.2, 0.599), (2e-9, 0, 1.2)])
    assert under[0]["a"] < 0.5 and bench.findings(*under) == []


def test_worst_case_in_both_orders():
    assert bench.worst_case({"p1": 0.2, "m1": 0.3}) == "m1"
    assert bench.worst_case({"p1": 0.3, "m1": 0.2}) == "p1"
    assert bench.worst_case({"p1": 0.3, "m1": 0.3}) == "p1"
    with pytest.raises(bench.BenchError):
        bench.worst_case({})


def test_end_of_a_run(tmp_path):
    names = ("v(p100_g1)", "v(p100_g2)", "v(m100_g1)", "v(m100_g2)", "v(p1_g1)", "v(p1_g2)")
    start = (0,) * 7
    none = waves(tmp_path, [start, (6e-9, 0.59, 0.02, 0.0, 1.2, 1.2, 0.0)], names)
    assert none[1] == {"p100": [], "m100": [2], "p1": [1]}
    assert bench.findings(*none) == ["case p100: ends with 0 grants held"]
    both = waves(tmp_path, [start, (6e-9, 1.2, 0.61, 0.0, 1.2, 0.0, 1.2)], names)
    assert "case p100: ends with 2 grants held" in bench.findings(*both)
    late = waves(tmp_path, [start, (6e-9, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2)], names)
    assert bench.findings(*late) == ["case p100: G2 held, G1 expected", "case m100: G1 held, G2 expected"]


def test_missing_or_garbled_waveforms_fail(tmp_path):
    with pytest.raises(bench.mutex_grants.BenchError):
        waves(tmp_path, [(0, 0), (1e-9, 1.2)], names=("v(a_g1)",))
    with pytest.raises(bench.mutex_grants.BenchError):
        waves(tmp_path, [(0, 0, 0), (1e-9, 1.2, 0)], names=("v(a_g1)", "v(a_r2)"))
    with pytest.raises(bench.mutex_grants.BenchError):
        bench.outcome(["time", "v(a_g1)", "v(a_g2)"], [[0, 0, 0], [1, 1.2, 0]], 0.0)


def test_cross_check_against_meas():
    peaks, held = {"a": 0.2885}, {"a": [2]}
    agree = {"meas_peak_a": 0.3462, "end_a_g1": 0.0, "end_a_g2": 1.2}
    bench.cross_check(peaks, held, agree, VDD, "run")
    with pytest.raises(bench.BenchError, match="peak_a"):
        bench.cross_check(peaks, held, agree | {"meas_peak_a": 0.3462 + 0.003}, VDD, "run")
    with pytest.raises(bench.BenchError, match="ends with"):
        bench.cross_check(peaks, held, agree | {"end_a_g1": 1.2, "end_a_g2": 0.0}, VDD, "run")


def test_netlists_missing_or_wrong(tmp_path):
    with pytest.raises(bench.BenchError, match="is missing"):
        bench.netlist(tmp_path, "sg13g2_nor3_1")
    (tmp_path / "sg13g2_nor3_1.spice").write_text(".subckt nokit_nor3 Y A B C VDD VSS\n.ends\n")
    with pytest.raises(bench.BenchError, match="no subcircuit"):
        bench.netlist(tmp_path, "sg13g2_nor3_1")
    with pytest.raises(bench.BenchError, match="has ports"):
        bench.check_ports(".subckt sg13g2_nor3_1 Y A B VDD VSS\n", "sg13g2_nor3_1", "G1 b1 o1 G2")
    bench.check_ports(".subckt sg13g2_nor3_1 Y A B C VDD VSS\n", "sg13g2_nor3_1", "G1 b1 o1 G2")


def test_run_without_netlists_or_with_an_unknown_corner_fails(tmp_path, capsys):
    assert bench.main(["--corner", "typ_1p20V_25C", "--netlists", str(tmp_path), "--out", str(tmp_path / "run")]) == 1
    assert "is missing" in capsys.readouterr().err
    assert bench.main(["--corner", "nokit_corner", "--out", str(tmp_path / "run")]) == 1
    assert "unknown corner" in capsys.readouterr().err
