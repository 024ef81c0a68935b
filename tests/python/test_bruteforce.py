"""The independent brute-force enumerator (tools/bruteforce), the referee of the z3 placer
("Placement"). Every netlist here is hand-written in the format kocgen writes
(devices.cdl); expected figures are worked out in the comments, from the committed
template's rule values.

Template values used in the calculations below (template/sg13g2.tmpl, [rules] and [row]):
    act_b 0.21, gat_b 0.18, cnt_a 0.16, cnt_c 0.07, cnt_f 0.11, grid 0.005,
    psd_c 0.18, psd_overhang 0.07, site 0.48 (um)
    margin_a    = max(ceil_to_grid(0.21 / 2) = 0.105, 0.18 - 0.07 = 0.11) = 110 nm
    END         = 110 + 70 + 160 + 110                                  = 450 nm
    UNCONTACTED = gat_b                                                 = 180 nm
    CONTACTED   = 2 * 110 + 160                                         = 380 nm
    BREAK       = 2 * (110 + 160 + 70) + 210                            = 890 nm
    total = 2 * END + sum of L + sum of boundaries; sites = ceil(total / 480)
    (with lone columns, the positions of section 8, which reduce to this sum)
"""
import importlib.util
import itertools
import math
import os
import random
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "template" / "sg13g2.tmpl"
# KOCGEN_BRUTEFORCE points at a binary built elsewhere (cmake -S tools/bruteforce -B DIR).
BINARY = Path(os.environ.get("KOCGEN_BRUTEFORCE",
                             ROOT / "build" / "cmake" / "tools" / "bruteforce" / "bruteforce"))

END, UNC, CON, BRK, SITE = 450, 180, 380, 890, 480


@pytest.fixture(scope="module")
def bf():
    if not BINARY.is_file():
        pytest.fail(f"{BINARY} is missing: build it first (make generator, or "
                    f"cmake -S tools/bruteforce -B DIR && cmake --build DIR and "
                    f"set KOCGEN_BRUTEFORCE=DIR/bruteforce)")
    return BINARY


def run(bf, cdl, *args, template=TEMPLATE, timeout=600):
    return subprocess.run([str(bf), "--template", str(template), "--cdl", str(cdl), *args],
                          capture_output=True, text=True, timeout=timeout)


def parse(stdout):
    """key = value lines; `order` repeats, so it is kept as a list."""
    out = {"order": []}
    for line in stdout.splitlines():
        key, _, value = line.partition(" = ")
        if key == "order":
            out["order"].append(value)
        elif _:
            out[key] = value
    return out


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


def nmos(key, d, g, s, w="0.74", l="0.13"):
    return f"MN_{key} {d} {g} {s} VSS sg13_lv_nmos w={w}u l={l}u"


def pmos(key, d, g, s, w="1.12", l="0.13"):
    return f"MP_{key} {d} {g} {s} VDD sg13_lv_pmos w={w}u l={l}u"


def cdl(cell, ports, lines):
    return "\n".join([f"* {cell}: hand-written for test_bruteforce.py",
                      f".SUBCKT {cell} {' '.join(ports)} VDD VSS", *lines, ".ENDS", ""])


# ---------------------------------------------------------------------------------------
# 1. and 2. the lecture gate of "Pass-transistor and ratioed logic", Section 1:
#    Y = NOT((A + B) . C . D)

LECTURE = cdl("LECTURE", ["A", "B", "C", "D", "Y"], [
    # pull-down (A | B) & C & D, drains toward Y
    nmos("Y.A", "Y", "A", "n1"), nmos("Y.B", "Y", "B", "n1"),
    nmos("Y.C", "n1", "C", "n2"), nmos("Y.D", "n2", "D", "VSS"),
    # dual pull-up (A & B) | C | D
    pmos("Y.A", "Y", "A", "p1"), pmos("Y.B", "p1", "B", "VDD"),
    pmos("Y.C", "Y", "C", "VDD"), pmos("Y.D", "Y", "D", "VDD"),
])

# The Euler paths, worked out (a row's diffusion graph: nets are vertices, devices edges).
# NMOS: A Y-n1, B Y-n1, C n1-n2, D n2-VSS. Degrees Y 2, n1 3, n2 2, VSS 1: odd n1 and VSS,
#   so a path runs VSS..n1 or n1..VSS. From VSS it is forced: D (to n2), C (to n1), then
#   A and B round the Y loop in either order: D C A B, D C B A. From n1 the loop comes
#   first (C first strands A and B): A B C D, B A C D. Four orders.
# PMOS: A Y-p1, B p1-VDD, C Y-VDD, D Y-VDD. Degrees Y 3, p1 2, VDD 3: odd Y and VDD.
#   From Y: A B C D, A B D C, C D A B, C B A D, D C A B, D B A C; from VDD the reverses:
#   D C B A, C D B A, B A D C, D A B C, B A C D, C A B D. Twelve orders.
# Both rows: the four NMOS orders are all among the twelve PMOS ones.
LECTURE_EULER_BOTH = {"Y.A Y.B Y.C Y.D", "Y.B Y.A Y.C Y.D",
                      "Y.D Y.C Y.A Y.B", "Y.D Y.C Y.B Y.A"}

# Width of D C B A, worked out:
#   NMOS VSS -D- n2 -C- n1 -B- Y -A- n1 (the flips are forced by the path):
#     D|C n2: degree 2, not a port, not a gate, not on the PMOS row: uncontacted 180
#     C|B n1: degree 3: contacted 380;  B|A Y: a port: contacted 380
#   PMOS VDD -D- Y -C- VDD -B- p1 -A- Y (forced too):
#     D|C Y: port 380;  C|B VDD: rail 380;  B|A p1: degree 2, PMOS only: uncontacted 180
#   boundaries max(180, 380) + max(380, 380) + max(380, 180) = 1140
#   total = 2 * 450 + 4 * 130 + 1140 = 2560 nm; sites = ceil(2560 / 480) = 6
# D C A B gives 380 at every boundary too (NMOS 180 380 380, PMOS 380 380 180), and the two
# others are the mirrors, so all four zero-break orders are 2560 nm, 6 sites.
LECTURE_WIDTH = 2 * END + 4 * 130 + (CON + CON + CON)
assert LECTURE_WIDTH == 2560


def test_lecture_gate_finds_the_four_common_euler_orders(bf, tmp_path):
    r = run(bf, write(tmp_path, "lecture.cdl", LECTURE))
    assert r.returncode == 0, r.stderr
    out = parse(r.stdout)
    assert out["cell"] == "LECTURE"
    assert out["columns"] == "4"
    assert out["configurations"] == str(math.factorial(4) * 4 ** 4)  # 6144
    assert out["min_breaks"] == "0"
    assert out["optimal_orders"] == "4"
    assert set(out["order"]) == LECTURE_EULER_BOTH
    assert out["order"] == sorted(out["order"])
    assert "Y.D Y.C Y.B Y.A" in out["order"]


def test_lecture_gate_width_equals_the_hand_calculation(bf, tmp_path):
    r = run(bf, write(tmp_path, "lecture.cdl", LECTURE))
    assert r.returncode == 0, r.stderr
    out = parse(r.stdout)
    assert out["min_width_nm"] == str(LECTURE_WIDTH)
    assert out["min_sites"] == str(math.ceil(LECTURE_WIDTH / SITE)) == "6"


# ---------------------------------------------------------------------------------------
# 3. cases with breaks

# Two inverters (Y1 = !A, Y2 = !B) and a NAND2 Z = !(C . D), whose NMOS is a series pair.
# NMOS graph: Y1-VSS, Y2-VSS, Z-n1 (C), n1-VSS (D). Odd: VSS (3), Y1, Y2, Z: two trails,
#   so at least 1 NMOS break.
# PMOS graph: Y1-VDD, Y2-VDD, Z-VDD twice. Odd: Y1, Y2 only: one trail, 0 breaks possible.
# Both at once: order I1 D C I2: NMOS Y1 -I1- VSS -D- n1 -C- Z | I2 (one break),
#   PMOS Y1 -I1- VDD -D- Z -C- VDD -I2- Y2 (none). min_breaks = 1.
# Width: one boundary is the NMOS break (890). The PMOS row has no internal net (Y1, Y2, Z
#   ports, VDD a rail), so every shared PMOS region is contacted (380) and each other
#   boundary is at least 380: 2 * 450 + 4 * 130 + 890 + 380 + 380 = 3070 nm, 7 sites.
TWO_INV_NAND2 = cdl("INV2NAND", ["A", "B", "C", "D", "Y1", "Y2", "Z"], [
    nmos("I1", "Y1", "A", "VSS"), pmos("I1", "Y1", "A", "VDD"),
    nmos("I2", "Y2", "B", "VSS"), pmos("I2", "Y2", "B", "VDD"),
    nmos("C", "Z", "C", "n1"), pmos("C", "Z", "C", "VDD"),
    nmos("D", "n1", "D", "VSS"), pmos("D", "Z", "D", "VDD"),
])

# Three inverters: each row's graph is a star Y1, Y2, Y3 round the rail, four odd vertices,
# so one break in each row: min_breaks = 2. Both breaks at one boundary cost one 890; the
# other boundary shares the rails (380): 2 * 450 + 3 * 130 + 890 + 380 = 2560 nm, 6 sites.
# Either boundary can hold the breaks in any order, so all 6 orders reach it.
THREE_INV = cdl("INV3", ["A", "B", "C", "Y1", "Y2", "Y3"], [
    nmos("I1", "Y1", "A", "VSS"), pmos("I1", "Y1", "A", "VDD"),
    nmos("I2", "Y2", "B", "VSS"), pmos("I2", "Y2", "B", "VDD"),
    nmos("I3", "Y3", "C", "VSS"), pmos("I3", "Y3", "C", "VDD"),
])


def test_two_inverters_and_a_series_pair_need_one_break(bf, tmp_path):
    r = run(bf, write(tmp_path, "inv2nand.cdl", TWO_INV_NAND2))
    assert r.returncode == 0, r.stderr
    out = parse(r.stdout)
    assert out["min_breaks"] == "1"
    assert out["min_width_nm"] == str(2 * END + 4 * 130 + BRK + CON + CON) == "3070"
    assert out["min_sites"] == "7"
    assert "I1 D C I2" in out["order"]


def test_three_inverters_break_both_rows(bf, tmp_path):
    r = run(bf, write(tmp_path, "inv3.cdl", THREE_INV))
    assert r.returncode == 0, r.stderr
    out = parse(r.stdout)
    assert out["min_breaks"] == "2"
    assert out["min_width_nm"] == str(2 * END + 3 * 130 + BRK + CON) == "2560"
    assert out["min_sites"] == "6"
    assert out["optimal_orders"] == "6"


# ---------------------------------------------------------------------------------------
# 4. the count bound: n! * 4^n configurations against --limit (default 2.7e9, "Placement":
#    8 columns are 2.64e9, 9 columns 9.5e10)

def test_limit_one_below_the_count_fails(bf, tmp_path):
    r = run(bf, write(tmp_path, "lecture.cdl", LECTURE), "--limit", "6143")
    assert r.returncode == 3
    assert "error: 6144 configurations exceed the limit 6143" in r.stderr
    assert r.stdout == ""


def test_limit_equal_to_the_count_passes(bf, tmp_path):
    r = run(bf, write(tmp_path, "lecture.cdl", LECTURE), "--limit", "6144")
    assert r.returncode == 0, r.stderr
    assert parse(r.stdout)["min_breaks"] == "0"


def nine_inverters():
    keys = [f"I{i}" for i in range(9)]
    lines = []
    for i, k in enumerate(keys):
        lines += [nmos(k, f"Y{i}", f"A{i}", "VSS"), pmos(k, f"Y{i}", f"A{i}", "VDD")]
    ports = [f"A{i}" for i in range(9)] + [f"Y{i}" for i in range(9)]
    return cdl("INV9", ports, lines)


def test_nine_columns_are_past_the_default_limit(bf, tmp_path):
    # 9! * 4^9 = 362880 * 262144 = 95126814720 > 2700000000; it refuses before searching.
    r = run(bf, write(tmp_path, "inv9.cdl", nine_inverters()), timeout=10)
    assert r.returncode == 3
    assert "error: 95126814720 configurations exceed the limit 2700000000" in r.stderr


# A C-element with two fingers a stage (C2_1's devices, twice, keys .0/.1), 8 columns.
# Every net has even degree in both rows (NMOS: x 4, n1 2, n2 2, VSS 6, Y 2; PMOS alike),
# so each row has an Euler circuit and min_breaks = 0.
C2_2 = (ROOT / "tests" / "cases" / "bruteforce" / "c2_2.cdl").read_text()
# Eight inverters: each row's graph is a star of eight edges round its rail, with eight
# odd nets (Y0 to Y7), so four trails and three breaks a row: six in all.
INV8 = ROOT / "tests" / "cases" / "bruteforce" / "inv8.cdl"


def test_eight_columns_are_within_the_default_limit(bf, tmp_path):
    r = run(bf, write(tmp_path, "c2_2.cdl", C2_2))
    assert r.returncode == 0, r.stderr
    out = parse(r.stdout)
    assert out["configurations"] == "2642411520"
    assert out["min_breaks"] == "0"


def test_eight_inverters_need_three_breaks_a_row(bf):
    r = run(bf, INV8)
    assert r.returncode == 0, r.stderr
    out = parse(r.stdout)
    assert (out["min_breaks"], out["min_sites"]) == ("6", "13")


# ---------------------------------------------------------------------------------------
# 5. --evaluate

# The lecture gate in order D C B A, flips as the Euler paths force them (test 2's comment):
#   NMOS D (VSS|n2) flip 0, C (n2|n1) flip 0, B (n1|Y) flip 0, A (Y|n1) flip 1
#   PMOS D (VDD|Y) flip 0, C (Y|VDD) flip 1, B (VDD|p1) flip 0, A (p1|Y) flip 0
LECTURE_PLACE = {
    "cell": "LECTURE",
    "columns": "Y.D Y.C Y.B Y.A",
    "nmos_flip": "0 0 0 1",
    "pmos_flip": "0 1 0 0",
    "nmos_devices": "MN_Y.D MN_Y.C MN_Y.B MN_Y.A",
    "pmos_devices": "MP_Y.D MP_Y.C MP_Y.B MP_Y.A",
    "nmos_regions": "VSS:end n2:shared n1:contacted Y:contacted n1:end",
    "pmos_regions": "VDD:end Y:contacted VDD:contacted p1:shared Y:end",
    "breaks": "0",
    "width_nm": "2560",
    "sites": "6",
}


def report(tmp_path, **over):
    kv = dict(LECTURE_PLACE, **over)
    text = "method = z3\n" + "".join(f"{k} = {v}\n" for k, v in kv.items())
    return write(tmp_path, "place.txt", text)


def evaluate(bf, tmp_path, place, netlist=LECTURE):
    return run(bf, write(tmp_path, "net.cdl", netlist), "--evaluate", str(place))


def test_evaluate_legal_report_passes(bf, tmp_path):
    r = evaluate(bf, tmp_path, report(tmp_path))
    assert r.returncode == 0, r.stdout + r.stderr
    out = parse(r.stdout)
    assert (out["evaluate_breaks"], out["evaluate_width_nm"], out["evaluate_sites"],
            out["legal"]) == ("0", "2560", "6", "yes")


def test_evaluate_merged_nets_fault_is_illegal(bf, tmp_path):
    # C flipped: its left net is n1, D's right net is n2; the report still says n2:shared
    # (the region keeps the left net), so two nets would share one diffusion.
    r = evaluate(bf, tmp_path, report(tmp_path, nmos_flip="0 1 0 1"))
    assert r.returncode == 1
    out = parse(r.stdout)
    assert out["legal"] == "no"
    assert "illegal: boundary 1 NMOS shares n2 with n1" in r.stdout
    assert out["evaluate_breaks"] == "2"  # boundaries 0 and 1 break once C is flipped


def test_evaluate_width_off_by_one_site_fails(bf, tmp_path):
    r = evaluate(bf, tmp_path, report(tmp_path, width_nm=str(2560 + SITE), sites="7"))
    assert r.returncode == 1
    out = parse(r.stdout)
    assert out["legal"] == "yes"
    assert "mismatch: width_nm = 3040 stated, 2560 evaluated" in r.stdout
    assert "mismatch: sites = 7 stated, 6 evaluated" in r.stdout


@pytest.mark.parametrize("over, reason", [
    # n2 stays in the NMOS row with degree 2: uncontacted, so `contacted` is wrong
    ({"nmos_regions": "VSS:end n2:contacted n1:contacted Y:contacted n1:end"},
     "boundary 1 NMOS states n2:contacted but n2 stays in the row"),
    # n1 has degree 3 in the NMOS row: contacted, so `shared` is wrong
    ({"nmos_regions": "VSS:end n2:shared n1:shared Y:contacted n1:end"},
     "boundary 2 NMOS states n1:shared but n1 must be contacted (degree 3 in the row)"),
    # a break where the facing nets are equal
    ({"pmos_regions": "VDD:end Y:contacted VDD/p1:break p1:shared Y:end"},
     "boundary 2 PMOS states a break VDD/p1 but both facing nets are VDD"),
    # the right end names the wrong net
    ({"pmos_regions": "VDD:end Y:contacted VDD:contacted p1:shared p1:end"},
     "PMOS right end states p1:end, the outer net is Y"),
    # a column that is not in the netlist
    ({"columns": "Y.D Y.C Y.B Y.X"}, "column Y.X is not a column of the netlist"),
    # a region list one short
    ({"nmos_regions": "VSS:end n2:shared n1:contacted n1:end"},
     "nmos_regions has 4 entries, 4 columns need 5"),
])
def test_evaluate_illegal_regions(bf, tmp_path, over, reason):
    r = evaluate(bf, tmp_path, report(tmp_path, **over))
    assert r.returncode == 1
    assert "legal = no" in r.stdout
    assert reason in r.stdout


def test_evaluate_stated_break_names_the_facing_nets(bf, tmp_path):
    # C flipped, boundaries 0 and 1 break: n2/n1 then n2/n1 again (C is n1|n2 now).
    # 2 * 450 + 4 * 130 + 890 + 890 + 380 = 3580 nm, ceil(3580 / 480) = 8 sites.
    good = report(tmp_path, nmos_flip="0 1 0 1",
                  nmos_regions="VSS:end n2/n1:break n2/n1:break Y:contacted n1:end",
                  breaks="2", width_nm=str(2 * END + 4 * 130 + BRK + BRK + CON), sites="8")
    r = evaluate(bf, tmp_path, good)
    assert r.returncode == 0, r.stdout + r.stderr
    swapped = report(tmp_path, nmos_flip="0 1 0 1",
                     nmos_regions="VSS:end n1/n2:break n2/n1:break Y:contacted n1:end",
                     breaks="2", width_nm="3580", sites="8")
    r = evaluate(bf, tmp_path, swapped)
    assert r.returncode == 1
    assert "boundary 1 NMOS states break n1/n2 but the facing nets are n2/n1" in r.stdout
    assert "mismatch" not in r.stdout


def test_evaluate_garbled_report_fails(bf, tmp_path):
    place = write(tmp_path, "place.txt",
                  report(tmp_path).read_text().replace("breaks = 0", "breaks 0"))
    r = evaluate(bf, tmp_path, place)
    assert r.returncode == 2
    assert "place.txt:" in r.stderr and "not a `key = value` line: breaks 0" in r.stderr


@pytest.mark.parametrize("over, message", [
    ({"nmos_flip": "0 0 2 1"}, "nmos_flip holds 2, not 0, 1 or -"),
    ({"pmos_flip": "0 1 0"}, "pmos_flip has 3 values for 4 columns"),
    ({"nmos_regions": "VSS:end n2 n1:contacted Y:contacted n1:end"}, "region n2 is not NET:WORD"),
    ({"sites": "six"}, "sites is not a whole number"),
])
def test_evaluate_garbled_fields_fail(bf, tmp_path, over, message):
    r = evaluate(bf, tmp_path, report(tmp_path, **over))
    assert r.returncode == 2
    assert message in r.stderr


def test_evaluate_report_missing_a_key_fails(bf, tmp_path):
    text = "".join(l for l in report(tmp_path).read_text().splitlines(True)
                   if not l.startswith("width_nm"))
    r = evaluate(bf, tmp_path, write(tmp_path, "place.txt", text))
    assert r.returncode == 2
    assert "missing key width_nm" in r.stderr


def test_evaluate_missing_report_fails(bf, tmp_path):
    r = evaluate(bf, tmp_path, tmp_path / "nowhere" / "place.txt")
    assert r.returncode == 2
    assert "cannot read placement report" in r.stderr and "nowhere" in r.stderr


# ---------------------------------------------------------------------------------------
# 6. the boundary is the larger of the two rows' values, whichever row is wider

# NAND2: NMOS series Y -A- n1 -B- VSS, n1 uncontacted (180); PMOS parallel, sharing Y or VDD,
#   contacted (380). PMOS wider: boundary 380. total 900 + 260 + 380 = 1540 nm, 4 sites
#   (the NMOS value alone would give 1340 nm, 3 sites).
# NOR2: the rows swapped: NMOS parallel (380), PMOS series p1 (180). NMOS wider: 380,
#   1540 nm, 4 sites (the PMOS value alone: 1340 nm, 3 sites).
NAND2 = cdl("NAND2", ["A", "B", "Y"], [
    nmos("Y.A", "Y", "A", "n1"), nmos("Y.B", "n1", "B", "VSS"),
    pmos("Y.A", "Y", "A", "VDD"), pmos("Y.B", "Y", "B", "VDD")])
NOR2 = cdl("NOR2", ["A", "B", "Y"], [
    nmos("Y.A", "Y", "A", "VSS"), nmos("Y.B", "Y", "B", "VSS"),
    pmos("Y.A", "Y", "A", "p1"), pmos("Y.B", "p1", "B", "VDD")])
# A break in one row against a shared region in the other: four nets that touch one row
# only (degree 1 each), so that row must break (890); the other row shares a rail (380).
NBREAK = cdl("NBREAK", ["A", "B", "Y"], [
    nmos("Y.A", "a1", "A", "a2"), nmos("Y.B", "b1", "B", "b2"),
    pmos("Y.A", "Y", "A", "VDD"), pmos("Y.B", "Y", "B", "VDD")])
PBREAK = cdl("PBREAK", ["A", "B", "Y"], [
    nmos("Y.A", "Y", "A", "VSS"), nmos("Y.B", "Y", "B", "VSS"),
    pmos("Y.A", "a1", "A", "a2"), pmos("Y.B", "b1", "B", "b2")])


@pytest.mark.parametrize("name, netlist, breaks, boundary", [
    ("NAND2", NAND2, 0, max(UNC, CON)),   # PMOS wider
    ("NOR2", NOR2, 0, max(CON, UNC)),     # NMOS wider
    ("NBREAK", NBREAK, 1, max(BRK, CON)),  # NMOS wider
    ("PBREAK", PBREAK, 1, max(CON, BRK)),  # PMOS wider
])
def test_boundary_takes_the_wider_row(bf, tmp_path, name, netlist, breaks, boundary):
    r = run(bf, write(tmp_path, f"{name}.cdl", netlist))
    assert r.returncode == 0, r.stderr
    out = parse(r.stdout)
    total = 2 * END + 2 * 130 + boundary
    assert out["min_breaks"] == str(breaks)
    assert out["min_width_nm"] == str(total)
    assert out["min_sites"] == str(math.ceil(total / SITE))


@pytest.mark.parametrize("netlist, place", [
    # NAND2 A B: NMOS A flip 1 (Y|n1), B flip 1 (n1|VSS); PMOS A flip 1 (Y|VDD), B flip 0
    (NAND2, {"cell": "NAND2", "columns": "Y.A Y.B", "nmos_flip": "1 1", "pmos_flip": "1 0",
             "nmos_devices": "MN_Y.A MN_Y.B", "pmos_devices": "MP_Y.A MP_Y.B",
             "nmos_regions": "Y:end n1:shared VSS:end",
             "pmos_regions": "Y:end VDD:contacted Y:end"}),
    # NOR2 A B: NMOS A flip 1 (Y|VSS), B flip 0 (VSS|Y); PMOS A flip 1 (Y|p1), B flip 1
    (NOR2, {"cell": "NOR2", "columns": "Y.A Y.B", "nmos_flip": "1 0", "pmos_flip": "1 1",
            "nmos_devices": "MN_Y.A MN_Y.B", "pmos_devices": "MP_Y.A MP_Y.B",
            "nmos_regions": "Y:end VSS:contacted Y:end",
            "pmos_regions": "Y:end p1:shared VDD:end"}),
])
def test_evaluate_takes_the_wider_row(bf, tmp_path, netlist, place):
    def rep(width, sites):
        kv = dict(place, breaks="0", width_nm=str(width), sites=str(sites))
        return write(tmp_path, "place.txt", "".join(f"{k} = {v}\n" for k, v in kv.items()))
    r = evaluate(bf, tmp_path, rep(1540, 4), netlist)
    assert r.returncode == 0, r.stdout + r.stderr
    r = evaluate(bf, tmp_path, rep(1340, 3), netlist)  # the narrower row's figure
    assert r.returncode == 1
    assert "mismatch: width_nm = 1340 stated, 1540 evaluated" in r.stdout


# A net that leaves the row only because it is a gate: g joins Y.A and Y.B in the NMOS row
# (degree 2, not a port, not on the PMOS row) and drives the gate of K. So n|g|... is
# contacted (380), where a degree-2 internal net would be uncontacted (180).
#   order Y.A Y.B K, NMOS Y -A- g -B- VSS -K- Y, PMOS Y -A- VDD -B- Y -K- VDD:
#   boundaries max(380, 380) + max(380, 380) = 760; 900 + 390 + 760 = 2050 nm, 5 sites
#   (g taken as uncontacted: 1850 nm, 4 sites).
GATE_NET = cdl("GATENET", ["A", "B", "Y"], [
    nmos("Y.A", "Y", "A", "g"), nmos("Y.B", "g", "B", "VSS"), nmos("K", "Y", "g", "VSS"),
    pmos("Y.A", "Y", "A", "VDD"), pmos("Y.B", "Y", "B", "VDD"), pmos("K", "Y", "g", "VDD")])


def test_a_gate_net_is_contacted(bf, tmp_path):
    r = run(bf, write(tmp_path, "gatenet.cdl", GATE_NET))
    assert r.returncode == 0, r.stderr
    out = parse(r.stdout)
    assert (out["min_breaks"], out["min_width_nm"], out["min_sites"]) == ("0", "2050", "5")
    # Y.A flip 1 (Y|g), Y.B flip 1 (g|VSS), K flip 0 (VSS|Y); PMOS Y.A 1 (Y|VDD), Y.B 0, K 1
    place = {"cell": "GATENET", "columns": "Y.A Y.B K", "nmos_flip": "1 1 0",
             "pmos_flip": "1 0 1", "nmos_devices": "MN_Y.A MN_Y.B MN_K",
             "pmos_devices": "MP_Y.A MP_Y.B MP_K",
             "nmos_regions": "Y:end g:shared VSS:contacted Y:end",
             "pmos_regions": "Y:end VDD:contacted Y:contacted VDD:end",
             "breaks": "0", "width_nm": "2050", "sites": "5"}
    p = write(tmp_path, "place.txt", "".join(f"{k} = {v}\n" for k, v in place.items()))
    r = run(bf, tmp_path / "gatenet.cdl", "--evaluate", str(p))
    assert r.returncode == 1
    assert "boundary 1 NMOS states g:shared but g must be contacted (a gate net)" in r.stdout


# A net that leaves the row only because it is a port: o joins Y.A and Y.B in the NMOS row
# (degree 2, not a gate, not on the PMOS row); PMOS is the series pair Y -A- p1 -B- VDD,
# p1 uncontacted (180). The one boundary is max(380, 180) = 380: 900 + 260 + 380 = 1540 nm,
# 4 sites (o taken as uncontacted: 1340 nm, 3 sites).
PORT_NET = cdl("PORTNET", ["A", "B", "Y", "o"], [
    nmos("Y.A", "Y", "A", "o"), nmos("Y.B", "o", "B", "VSS"),
    pmos("Y.A", "Y", "A", "p1"), pmos("Y.B", "p1", "B", "VDD")])


def test_a_port_net_is_contacted(bf, tmp_path):
    r = run(bf, write(tmp_path, "portnet.cdl", PORT_NET))
    assert r.returncode == 0, r.stderr
    out = parse(r.stdout)
    assert (out["min_breaks"], out["min_width_nm"], out["min_sites"]) == ("0", "1540", "4")


# ---------------------------------------------------------------------------------------
# 8. lone devices: a device whose gate net has no partner in the other row takes a column of
#    its own. Column p has its gate at X_p; X_0 >= END, X_p >= X_{p-1} + L + UNC (poly
#    spacing), and in each row X_b >= X_a + L_a + row value for consecutive devices a < b of
#    the row, across any empty slots. Width = the least right end that leaves END after each
#    row's last device.

CASES = ROOT / "tests" / "cases" / "bruteforce"

# LONEBRK (lone_break.cdl): A and B full, C an NMOS only.
#   NMOS Y1 -A- n1 -C- VSS -B- Y2: degrees Y1 1, n1 2, VSS 2, Y2 1, so one path, A C B or its
#   mirror, and any other order breaks the NMOS row.
#   PMOS A (Y1, VDD) and B (Y2, W) have no net in common: one PMOS break in every order.
#   Least breaks 1, at A C B. Positions, n1 uncontacted (degree 2, NMOS only, not a gate):
#     X_A = 450
#     X_C = max(poly 450 + 130 + 180, NMOS n1 450 + 130 + 180)                  = 760
#     X_B = max(poly 760 + 130 + 180, NMOS VSS 760 + 130 + 380,
#               PMOS break across C 450 + 130 + 890 = 1470)                        = 1470
#     width 1470 + 130 + 450 = 2050 nm, 5 sites (a break stopped by the empty slot: 1850, 4)
#   With C 0.5 um long, the NMOS path is the longer one:
#     X_C = 760, X_B = max(760 + 500 + 180, 760 + 500 + 380 = 1640, 1470)         = 1640
#     width 1640 + 130 + 450 = 2220 nm, 5 sites
# LONESHR (lone_shared.cdl): LONEBRK with B's PMOS on VDD, so A and B share VDD across C.
#   Least breaks 0, at A C B only (the NMOS path). X_A 450, X_C 760,
#   X_B = max(1070, NMOS 760 + 130 + 380 = 1270, PMOS VDD 450 + 130 + 380 = 960) = 1270
#   width 1270 + 130 + 450 = 1850 nm, 4 sites
# LONEEND (lone_end.cdl): D a PMOS only, at the row end.
#   PMOS Y -A- VDD -B- q -D- W: degrees Y 1, VDD 2, q 2, W 1, one path A B D; NMOS A and B
#   share VSS. Least breaks 0, at A B D only.
#     X_A = 450, X_B = 450 + 130 + 380 (VSS, VDD)                              = 960
#     X_D = max(poly 960 + 130 + 180, PMOS q 960 + 130 + 180)                  = 1270
#     width max(NMOS 960 + 130 + 450, PMOS 1270 + 130 + 450) = 1850 nm, 4 sites
# LONEPAIR (lone_pair.cdl): C an NMOS only, D a PMOS only.
#   NMOS Y -A- n1 -C- VSS -B- Z and PMOS Y -A- p1 -D- VDD -B- Z are single paths, so 0 breaks
#   needs A, then C and D in either order, then B. For A C D B:
#     X_A = 450, X_C = max(760, NMOS n1 760) = 760
#     X_D = max(poly 760 + 130 + 180 = 1070, PMOS p1 450 + 130 + 180 = 760)   = 1070
#     X_B = max(poly 1380, NMOS VSS 760 + 130 + 380 = 1270, PMOS VDD 1070 + 130 + 380) = 1580
#     width 1580 + 130 + 450 = 2160 nm, 5 sites; A D C B is its twin with the rows swapped
# ACP2_1 (acp2_1_lone.cdl): x pulled down by A & B and up by A, so x.B is an NMOS only.
#   Every column holds an NMOS, so the NMOS row alone sets three gaps. Its one path is
#   Y -Y.x- VSS -keeper- x -x.A- n1 -x.B- VSS, with regions VSS and x contacted (a rail and a
#   gate net) and n1 uncontacted: the gaps are at least 380 + 380 + 180 = 940.
#   Width at least 900 + 3 x 130 + 500 + 940 = 2730 nm, 6 sites, met by x.B x.A keeper Y.x:
#     X_x.B 450, X_x.A max(760, NMOS n1 760) = 760, X_keeper 760 + 130 + 380 (x, both rows)
#     = 1270, X_Y.x 1270 + 500 + 380 = 2150, width 2150 + 130 + 450 = 2730 nm, 6 sites.
LONE_CASES = {
    "lone_break.cdl": ("1", "5", "2050", {"A C B", "B C A"}),
    "lone_shared.cdl": ("0", "4", "1850", {"A C B", "B C A"}),
    "lone_end.cdl": ("0", "4", "1850", {"A B D", "D B A"}),
    "lone_pair.cdl": ("0", "5", "2160", {"A C D B", "A D C B", "B C D A", "B D C A"}),
    "acp2_1_lone.cdl": ("0", "6", "2730", None),
}


@pytest.mark.parametrize("name", sorted(LONE_CASES))
def test_lone_case_least(bf, name):
    breaks, sites, width, orders = LONE_CASES[name]
    r = run(bf, CASES / name)
    assert r.returncode == 0, r.stderr
    out = parse(r.stdout)
    assert (out["min_breaks"], out["min_sites"], out["min_width_nm"]) == (breaks, sites, width)
    assert int(out["lone_columns"]) >= 1
    if orders:
        assert set(out["order"]) == orders
    else:
        assert "x.B x.A keeper Y.x" in out["order"]


@pytest.mark.parametrize("name", sorted(LONE_CASES))
def test_lone_case_exhaustive_agrees(bf, name):
    fast, full = run(bf, CASES / name), run(bf, CASES / name, "--exhaustive")
    assert fast.returncode == full.returncode == 0, fast.stderr + full.stderr
    a, b = parse(fast.stdout), parse(full.stdout)
    assert int(b["evaluated"]) == int(b["configurations"])
    a.pop("evaluated"), b.pop("evaluated")
    assert a == b


def test_lone_case_configurations_count_two_flips_a_lone_column(bf):
    # ACP2_1: 4! x 4^3 x 2 = 3072; LONEPAIR 4! x 4^2 x 2^2 = 1536
    assert parse(run(bf, CASES / "acp2_1_lone.cdl").stdout)["configurations"] == "3072"
    assert parse(run(bf, CASES / "lone_pair.cdl").stdout)["configurations"] == "1536"


@pytest.mark.parametrize("name", sorted(LONE_CASES))
def test_lone_case_device_order_does_not_matter(bf, tmp_path, name):
    # the search meets the columns in the other order, so a least found late must still win
    lines = (CASES / name).read_text().splitlines()
    devices = [l for l in lines if l.startswith("M")]
    text = "\n".join([l for l in lines if not l.startswith("M") and l != ".ENDS"]
                     + devices[::-1] + [".ENDS", ""])
    a, b = run(bf, CASES / name), run(bf, write(tmp_path, "reversed.cdl", text))
    assert a.returncode == b.returncode == 0, b.stderr
    a, b = parse(a.stdout), parse(b.stdout)
    for key in ("min_breaks", "min_sites", "min_width_nm", "optimal_orders", "order"):
        assert a[key] == b[key]


def test_lone_break_spans_the_slot_or_the_long_column_sets_the_gap(bf, tmp_path):
    # the PMOS break across C is the longer path at l = 0.13 um, the NMOS path at 0.5 um
    text = (CASES / "lone_break.cdl").read_text()
    short = parse(run(bf, CASES / "lone_break.cdl").stdout)
    long_c = text.replace("MN_C n1 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u",
                          "MN_C n1 C VSS VSS sg13_lv_nmos w=0.74u l=0.5u")
    assert long_c != text
    long_ = parse(run(bf, write(tmp_path, "long.cdl", long_c)).stdout)
    assert short["min_width_nm"] == str(450 + 130 + BRK + 130 + END) == "2050"
    assert long_["min_width_nm"] == str(450 + 130 + 180 + 500 + CON + 130 + END) == "2220"
    assert short["min_sites"] == long_["min_sites"] == "5"


def swap_rows(text):
    """The same circuit with NMOS and PMOS, VDD and VSS exchanged."""
    swap = {"MN_": "MP_", "MP_": "MN_", "sg13_lv_nmos": "sg13_lv_pmos",
            "sg13_lv_pmos": "sg13_lv_nmos", "VDD": "VSS", "VSS": "VDD",
            "nmos": "pmos", "pmos": "nmos"}
    out = []
    for line in text.splitlines():
        words = []
        for word in line.split(" "):
            for a, b in swap.items():
                if word.startswith(a) and a in ("MN_", "MP_"):
                    word = b + word[3:]
                    break
                if word == a or word.startswith(a + "_") or word.startswith(a + ":"):
                    word = b + word[len(a):]
                    break
            words.append(word)
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def test_lone_end_either_row_last(bf, tmp_path):
    # LONEEND ends on the PMOS row; its twin with the rows exchanged ends on the NMOS row
    for text in ((CASES / "lone_end.cdl").read_text(), swap_rows((CASES / "lone_end.cdl").read_text())):
        out = parse(run(bf, write(tmp_path, "end.cdl", text)).stdout)
        assert (out["min_breaks"], out["min_sites"], out["min_width_nm"]) == ("0", "4", "1850")


# Reports of the least placements above, flips as the paths force them (flip 0: source
# left, drain right). An empty slot is `-`; a region runs from a device to the row's next one.
LONE_REPORTS = {
    "acp2_1_lone.cdl": {
        "cell": "ACP2_1", "columns": "x.B x.A keeper Y.x",
        "nmos_flip": "0 0 1 0", "nmos_devices": "MN_x.B MN_x.A MN_keeper MN_Y.x",
        "nmos_regions": "VSS:end n1:shared x:contacted VSS:contacted Y:end",
        "pmos_flip": "- 0 1 0", "pmos_devices": "- MP_x.A MP_keeper MP_Y.x",
        "pmos_regions": "VDD:end - x:contacted VDD:contacted Y:end",
        "breaks": "0", "width_nm": "2730", "sites": "6"},
    "lone_break.cdl": {
        "cell": "LONEBRK", "columns": "A C B",
        "nmos_flip": "1 1 0", "nmos_devices": "MN_A MN_C MN_B",
        "nmos_regions": "Y1:end n1:shared VSS:contacted Y2:end",
        "pmos_flip": "0 - 0", "pmos_devices": "MP_A - MP_B",
        "pmos_regions": "VDD:end Y1/W:break - Y2:end",
        "breaks": "1", "width_nm": "2050", "sites": "5"},
    "lone_shared.cdl": {
        "cell": "LONESHR", "columns": "A C B",
        "nmos_flip": "1 1 0", "nmos_devices": "MN_A MN_C MN_B",
        "nmos_regions": "Y1:end n1:shared VSS:contacted Y2:end",
        "pmos_flip": "1 - 0", "pmos_devices": "MP_A - MP_B",
        "pmos_regions": "Y1:end VDD:contacted - Y2:end",
        "breaks": "0", "width_nm": "1850", "sites": "4"},
    "lone_end.cdl": {
        "cell": "LONEEND", "columns": "A B D",
        "nmos_flip": "1 0 -", "nmos_devices": "MN_A MN_B -",
        "nmos_regions": "Y:end VSS:contacted Z:end -",
        "pmos_flip": "1 0 0", "pmos_devices": "MP_A MP_B MP_D",
        "pmos_regions": "Y:end VDD:contacted q:shared W:end",
        "breaks": "0", "width_nm": "1850", "sites": "4"},
    "lone_pair.cdl": {
        "cell": "LONEPAIR", "columns": "A C D B",
        "nmos_flip": "1 1 - 0", "nmos_devices": "MN_A MN_C - MN_B",
        "nmos_regions": "Y:end n1:shared VSS:contacted - Z:end",
        "pmos_flip": "1 - 1 0", "pmos_devices": "MP_A - MP_D MP_B",
        "pmos_regions": "Y:end p1:shared - VDD:contacted Z:end",
        "breaks": "0", "width_nm": "2160", "sites": "5"},
}


def lone_report(tmp_path, name, **over):
    kv = dict(LONE_REPORTS[name], **over)
    return write(tmp_path, "place.txt", "".join(f"{k} = {v}\n" for k, v in kv.items()))


def lone_evaluate(bf, tmp_path, name, **over):
    return run(bf, CASES / name, "--evaluate", str(lone_report(tmp_path, name, **over)))


@pytest.mark.parametrize("name", sorted(LONE_REPORTS))
def test_lone_report_is_legal(bf, tmp_path, name):
    r = lone_evaluate(bf, tmp_path, name)
    assert r.returncode == 0, r.stdout + r.stderr
    out, rep = parse(r.stdout), LONE_REPORTS[name]
    assert (out["evaluate_breaks"], out["evaluate_width_nm"], out["evaluate_sites"], out["legal"]) == \
        (rep["breaks"], rep["width_nm"], rep["sites"], "yes")


def test_lone_end_report_with_the_rows_exchanged_is_legal(bf, tmp_path):
    # the NMOS row ends last here, so the width must come from the other row than above
    twin = {swap_rows(k).strip(): swap_rows(v).strip() for k, v in LONE_REPORTS["lone_end.cdl"].items()}
    place = write(tmp_path, "place.txt", "".join(f"{k} = {v}\n" for k, v in twin.items()))
    cdl_twin = write(tmp_path, "twin.cdl", swap_rows((CASES / "lone_end.cdl").read_text()))
    assert twin["nmos_regions"] == "Y:end VSS:contacted q:shared W:end"
    r = run(bf, cdl_twin, "--evaluate", str(place))
    assert r.returncode == 0, r.stdout + r.stderr
    assert parse(r.stdout)["evaluate_width_nm"] == "1850"


def test_lone_break_report_without_the_span_mismatches(bf, tmp_path):
    # the width of a model whose break stops at the empty slot (1850 nm, 4 sites)
    r = lone_evaluate(bf, tmp_path, "lone_break.cdl", width_nm="1850", sites="4")
    assert r.returncode == 1
    assert "legal = yes" in r.stdout
    assert "mismatch: width_nm = 1850 stated, 2050 evaluated" in r.stdout
    assert "mismatch: sites = 4 stated, 5 evaluated" in r.stdout


@pytest.mark.parametrize("name, over, reason", [
    # sharing across an empty slot between two different nets
    ("lone_break.cdl", {"pmos_regions": "VDD:end Y1:contacted - Y2:end"},
     "illegal: boundary 1 PMOS shares Y1 with W (states Y1:contacted)"),
    # a break across an empty slot between equal nets
    ("lone_shared.cdl", {"pmos_regions": "Y1:end VDD/VDD:break - Y2:end"},
     "illegal: boundary 1 PMOS states a break VDD/VDD but both facing nets are VDD"),
    # the region across the slot names the wrong kind
    ("lone_shared.cdl", {"pmos_regions": "Y1:end VDD:shared - Y2:end"},
     "illegal: boundary 1 PMOS states VDD:shared but VDD must be contacted (a rail)"),
    # a `-` where a device stands in the flips
    ("acp2_1_lone.cdl", {"nmos_flip": "- 0 1 0"},
     "illegal: column 0 (x.B) has MN_x.B but nmos_flip states -"),
    # a missing `-` in the flips
    ("acp2_1_lone.cdl", {"pmos_flip": "0 0 1 0"},
     "illegal: column 0 (x.B) has no PMOS device but pmos_flip states 0, not -"),
    # a missing `-` in the devices
    ("acp2_1_lone.cdl", {"pmos_devices": "MP_x.B MP_x.A MP_keeper MP_Y.x"},
     "illegal: column 0 (x.B) has no PMOS device but pmos_devices states MP_x.B, not -"),
    # a device named for the wrong column
    ("acp2_1_lone.cdl", {"nmos_devices": "MN_x.A MN_x.B MN_keeper MN_Y.x"},
     "illegal: column 0 (x.B) has MN_x.B but nmos_devices states MN_x.A"),
    # a region where the slot is empty, in place of `-`
    ("acp2_1_lone.cdl", {"pmos_regions": "VDD:end VDD:end x:contacted VDD:contacted Y:end"},
     "illegal: boundary 1 PMOS states VDD:end but column 0 (x.B) has no PMOS device there"),
    # a `-` where a region starts
    ("acp2_1_lone.cdl", {"pmos_regions": "VDD:end - - VDD:contacted Y:end"},
     "illegal: boundary 2 PMOS states - but column 1 (x.A) holds MP_x.A"),
    # a `-` at the left end
    ("acp2_1_lone.cdl", {"pmos_regions": "- - x:contacted VDD:contacted Y:end"},
     "illegal: boundary 0 PMOS states - but it is the row's left end"),
    # the `-` dropped, one entry short
    ("acp2_1_lone.cdl", {"pmos_regions": "VDD:end x:contacted VDD:contacted Y:end"},
     "illegal: pmos_regions has 4 entries, 4 columns need 5"),
    # the right end stated at the last boundary instead of where the row's devices stop
    ("lone_end.cdl", {"nmos_regions": "Y:end VSS:contacted - Z:end"},
     "illegal: boundary 2 NMOS states - but column 1 (B) holds MN_B"),
    ("lone_end.cdl", {"nmos_regions": "Y:end VSS:contacted - Z:end"},
     "illegal: boundary 3 NMOS states Z:end but column 2 (D) has no NMOS device there"),
    # the right end at the row's last device names the wrong net
    ("lone_end.cdl", {"nmos_regions": "Y:end VSS:contacted VSS:end -"},
     "illegal: NMOS right end states VSS:end, the outer net is Z (Z:end at boundary 2)"),
    # a region kind inside the row where the row ends
    ("lone_end.cdl", {"nmos_regions": "Y:end VSS:contacted Z:contacted -"},
     "illegal: NMOS right end states Z:contacted, the outer net is Z"),
    # the left end passes an empty slot: its net is the first device's
    ("acp2_1_lone.cdl", {"pmos_regions": "x:end - x:contacted VDD:contacted Y:end"},
     "illegal: PMOS left end states x:end, the outer net is VDD (VDD:end at boundary 0)"),
])
def test_lone_report_garbled_or_illegal(bf, tmp_path, name, over, reason):
    r = lone_evaluate(bf, tmp_path, name, **over)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "legal = no" in r.stdout
    assert reason in r.stdout


@pytest.mark.parametrize("over, message", [
    ({"pmos_flip": "x 0 1 0"}, "pmos_flip holds x, not 0, 1 or -"),
    ({"pmos_devices": "MP_x.A MP_keeper MP_Y.x"}, "pmos_devices has 3 values for 4 columns"),
    ({"nmos_regions": "VSS:end n1:shared x:contacted VSS:contacted Y:"},
     "region Y:: the word must be end"),
])
def test_lone_report_unreadable_fields_fail(bf, tmp_path, over, message):
    r = lone_evaluate(bf, tmp_path, "acp2_1_lone.cdl", **over)
    assert r.returncode == 2
    assert message in r.stderr


def test_lone_report_without_devices_fails(bf, tmp_path):
    text = "".join(l for l in lone_report(tmp_path, "acp2_1_lone.cdl").read_text().splitlines(True)
                   if not l.startswith("pmos_devices"))
    r = run(bf, CASES / "acp2_1_lone.cdl", "--evaluate", str(write(tmp_path, "place.txt", text)))
    assert r.returncode == 2
    assert "missing key pmos_devices" in r.stderr


# The count with lone columns: n! x 4 for each full column x 2 for each lone one.
def inverters_with_lone(n, lone):
    """n inverters; the first `lone` of them keep only an NMOS (even) or a PMOS (odd)."""
    lines, ports = [], []
    for i in range(n):
        ports += [f"A{i}", f"Y{i}"]
        if i >= lone or i % 2 == 0:
            lines.append(nmos(f"I{i}", f"Y{i}", f"A{i}", "VSS"))
        if i >= lone or i % 2 == 1:
            lines.append(pmos(f"I{i}", f"Y{i}", f"A{i}", "VDD"))
    return cdl(f"INV{n}L{lone}", ports, lines)


def test_lone_limit_one_below_the_count_fails(bf):
    r = run(bf, CASES / "acp2_1_lone.cdl", "--limit", "3071")
    assert r.returncode == 3
    assert "error: 3072 configurations exceed the limit 3071" in r.stderr
    r = run(bf, CASES / "acp2_1_lone.cdl", "--limit", "3072")
    assert r.returncode == 0, r.stderr


def test_nine_columns_five_lone_are_just_past_the_limit(bf, tmp_path):
    # 9! x 4^4 x 2^5 = 362880 x 256 x 32 = 2972712960 > 2700000000: refused before searching
    r = run(bf, write(tmp_path, "inv9.cdl", inverters_with_lone(9, 5)), timeout=10)
    assert r.returncode == 3
    assert "error: 2972712960 configurations exceed the limit 2700000000" in r.stderr


def test_nine_columns_six_lone_are_within_the_limit(bf):
    # 9! x 4^3 x 2^6 = 1486356480. Six inverters a row (three lone, three full), each row a
    # star of six edges round its rail with six odd nets: three trails, two breaks a row.
    r = run(bf, CASES / "inv9_lone6.cdl", timeout=120)
    assert r.returncode == 0, r.stderr
    out = parse(r.stdout)
    assert (out["configurations"], out["lone_columns"], out["min_breaks"]) == ("1486356480", "6", "4")


def test_eight_lone_columns_are_within_the_limit(bf, tmp_path):
    # 8! x 2^8 = 10321920; four inverters a row, each row a star: one break a row
    r = run(bf, write(tmp_path, "inv8.cdl", inverters_with_lone(8, 8)))
    assert r.returncode == 0, r.stderr
    out = parse(r.stdout)
    assert (out["configurations"], out["min_breaks"]) == ("10321920", "2")


# ---------------------------------------------------------------------------------------
# 7. garbled or missing netlist and template

@pytest.mark.parametrize("line, message", [
    ("MN_Y.A Y A n1 sg13_lv_nmos w=0.74u l=0.13u", "a device line needs 8 fields"),
    ("MN_Y.A Y A n1 VSS sg13_lv_pmos w=0.74u l=0.13u", "needs the model sg13_lv_nmos"),
    ("MN_Y.A Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13", "garbled parameter l=0.13"),
    ("MN_Y.A Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u", "NMOS gate B and PMOS gate A differ"),
    ("MN_Y.A Y A n1 VSS sg13_lv_nmos w=0.74u l=0.5u", "NMOS l and PMOS l differ"),
    ("MX_Y.A Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u", "must start with MN_ or MP_"),
])
def test_garbled_cdl_names_the_line(bf, tmp_path, line, message):
    text = LECTURE.replace(nmos("Y.A", "Y", "A", "n1"), line)
    r = run(bf, write(tmp_path, "bad.cdl", text))
    assert r.returncode == 2
    assert message in r.stderr
    lineno = text.splitlines().index(line) + 1
    pmos_a = text.splitlines().index(pmos("Y.A", "Y", "A", "p1")) + 1
    # the line is the device's own, or (for a pair that disagrees) the later of the pair
    assert f"bad.cdl:{lineno}:" in r.stderr or f"bad.cdl:{pmos_a}:" in r.stderr


def test_lone_column_is_read(bf, tmp_path):
    # Y.D without its PMOS: 4! x 4^3 x 2 = 3072 configurations
    text = LECTURE.replace(pmos("Y.D", "Y", "D", "VDD") + "\n", "")
    r = run(bf, write(tmp_path, "lone.cdl", text))
    assert r.returncode == 0, r.stderr
    out = parse(r.stdout)
    assert (out["columns"], out["lone_columns"], out["configurations"]) == ("4", "1", "3072")


def test_row_without_devices_fails(bf, tmp_path):
    text = cdl("NONLY", ["A", "B", "Y"], [nmos("Y.A", "Y", "A", "n1"), nmos("Y.B", "n1", "B", "VSS")])
    r = run(bf, write(tmp_path, "bad.cdl", text))
    assert r.returncode == 2
    assert "bad.cdl: the PMOS row has no device" in r.stderr


def test_second_device_of_a_row_in_one_column_fails(bf, tmp_path):
    text = LECTURE.replace(nmos("Y.B", "Y", "B", "n1"), nmos("Y.A", "Y", "B", "n1"))
    r = run(bf, write(tmp_path, "bad.cdl", text))
    assert r.returncode == 2
    assert "column Y.A has a second NMOS device" in r.stderr


def test_cdl_without_ends_fails(bf, tmp_path):
    r = run(bf, write(tmp_path, "bad.cdl", LECTURE.replace(".ENDS", "")))
    assert r.returncode == 2
    assert "no .ENDS line" in r.stderr


def test_missing_cdl_fails(bf, tmp_path):
    r = run(bf, tmp_path / "absent.cdl")
    assert r.returncode == 2
    assert "cannot read netlist" in r.stderr and "absent.cdl" in r.stderr


def test_missing_template_fails(bf, tmp_path):
    r = run(bf, write(tmp_path, "lecture.cdl", LECTURE), template=tmp_path / "no.tmpl")
    assert r.returncode == 2
    assert "cannot read template" in r.stderr


def test_template_without_a_rule_fails(bf, tmp_path):
    text = "".join(l for l in TEMPLATE.read_text().splitlines(True) if not l.startswith("cnt_f"))
    r = run(bf, write(tmp_path, "lecture.cdl", LECTURE),
            template=write(tmp_path, "t.tmpl", text))
    assert r.returncode == 2
    assert "missing key rules.cnt_f" in r.stderr


def test_template_with_a_garbled_rule_fails(bf, tmp_path):
    text = TEMPLATE.read_text().replace("gat_b = 0.18", "gat_b = 0.18um")
    r = run(bf, write(tmp_path, "lecture.cdl", LECTURE),
            template=write(tmp_path, "t.tmpl", text))
    assert r.returncode == 2
    assert "rules.gat_b is not a length in um: 0.18um" in r.stderr


# ---------------------------------------------------------------------------------------
# The speed-ups keep it exact, and a second model agrees.
# A small model of the same width rules in Python, written for this test, costs every
# configuration of random netlists of 2 to 4 columns; the program must give the same
# minimum and the same set of orders, and --exhaustive (no mirror, no pruning) must agree
# with the default search on 5 and 6 columns.

NETS_D = ["VDD", "VSS", "Y", "n1", "n2", "n3", "A"]
GATES = ["A", "B", "C", "Y", "n1", "m1"]
PORTS = ["A", "B", "C", "Y", "Z", "W"]


def random_netlist(rng, n, lone=False):
    """Columns of random nets; with lone, each column holds an NMOS, a PMOS or both."""
    kinds = [rng.choice(["both", "N", "P"]) for _ in range(n)] if lone else ["both"] * n
    for row in ("N", "P"):
        if all(k not in ("both", row) for k in kinds):
            kinds[-1] = "both"
    lines, cols = [], []
    for i, kind in enumerate(kinds):
        key = f"k{i}"
        g = rng.choice(GATES)
        l = rng.choice(["0.13", "0.13", "0.5"])
        devs = []
        for row in ("N", "P"):
            if kind not in ("both", row):
                devs.append(None)
                continue
            # m1 and the port Z touch only the NMOS row, q1 and the port W only the PMOS
            # row; m1 is also a gate
            pool = [x for x in NETS_D if x != ("VDD" if row == "N" else "VSS")]
            pool += ["m1", "Z"] if row == "N" else ["q1", "W"]
            d, s = rng.choice(pool), rng.choice(pool)
            devs.append((d, s))
            lines.append((nmos if row == "N" else pmos)(key, d, g, s, l=l))
        cols.append((key, g, int(round(float(l) * 1000)), devs))
    return cdl("RND", PORTS, lines), cols


def py_contacted(cols):
    gates = {c[1] for c in cols}
    on_row = [set(), set()]
    degree = [{}, {}]
    for _, _, _, devs in cols:
        for r in (0, 1):
            for net in devs[r] or ():
                on_row[r].add(net)
                degree[r][net] = degree[r].get(net, 0) + 1

    def contacted(r, net):
        return (net in ("VDD", "VSS") or net in PORTS or net in gates
                or net in on_row[1 - r] or degree[r][net] > 2)
    return contacted


def py_model(cols):
    """Every configuration costed from the constraint list: X_0 >= END, poly spacing between
    neighbours, a row value between consecutive devices of a row, END after each row's last."""
    n = len(cols)
    contacted = py_contacted(cols)

    def value(r, a, b):
        return BRK if a != b else CON if contacted(r, a) else UNC

    def cost(order, flips):
        length = [cols[c][2] for c in order]
        dev = [[cols[c][3][r] for c in order] for r in (0, 1)]
        x, breaks = [], 0
        for p in range(n):
            low = [END] if p == 0 else [x[p - 1] + length[p - 1] + UNC]
            for r in (0, 1):
                if dev[r][p] is None:
                    continue
                before = [a for a in range(p) if dev[r][a] is not None]
                if not before:
                    low.append(END)
                    continue
                a = before[-1]
                right = dev[r][a][1] if flips[a][r] else dev[r][a][0]
                left = dev[r][p][0] if flips[p][r] else dev[r][p][1]
                breaks += right != left
                low.append(x[a] + length[a] + value(r, right, left))
            x.append(max(low))
        width = max(x[a] + length[a] + END
                    for r in (0, 1) for a in range(n) if dev[r][a] is not None)
        return breaks, math.ceil(width / SITE), width

    def settings(c):
        n_flips = (0, 1) if cols[c][3][0] else (None,)
        p_flips = (0, 1) if cols[c][3][1] else (None,)
        return list(itertools.product(n_flips, p_flips))

    best, orders, best_w = None, set(), None
    for order in itertools.permutations(range(n)):
        for flips in itertools.product(*(settings(c) for c in order)):
            br, si, w = cost(order, flips)
            if best is None or (br, si) < best:
                best, orders, best_w = (br, si), set(), w
            if (br, si) == best:
                orders.add(" ".join(cols[c][0] for c in order))
                best_w = min(best_w, w)
    return best[0], best[1], best_w, orders, cost


def py_report(cols, order, flips, cost):
    """A placement report as kocgen writes it, `-` in every empty slot."""
    n = len(order)
    contacted = py_contacted(cols)
    fields = {"cell": "RND", "columns": " ".join(cols[c][0] for c in order)}
    for r, row, prefix in ((0, "nmos", "MN_"), (1, "pmos", "MP_")):
        dev = [cols[c][3][r] for c in order]
        on = [p for p in range(n) if dev[p] is not None]

        def left(p):
            return dev[p][0] if flips[p][r] else dev[p][1]

        def right(p):
            return dev[p][1] if flips[p][r] else dev[p][0]
        words = []
        for k in range(n + 1):
            later = [p for p in on if p >= k]
            if k > 0 and dev[k - 1] is None:
                words.append("-")
            elif k == 0:
                words.append(f"{left(on[0])}:end")
            elif not later:
                words.append(f"{right(k - 1)}:end")
            else:
                a, b = right(k - 1), left(later[0])
                if a != b:
                    words.append(f"{a}/{b}:break")
                else:
                    words.append(f"{a}:{'contacted' if contacted(r, a) else 'shared'}")
        fields[f"{row}_flip"] = " ".join("-" if d is None else str(flips[p][r])
                                         for p, d in enumerate(dev))
        fields[f"{row}_devices"] = " ".join("-" if d is None else prefix + cols[c][0]
                                            for c, d in zip(order, dev))
        fields[f"{row}_regions"] = " ".join(words)
    fields["breaks"], fields["sites"], fields["width_nm"] = cost(order, flips)
    return "".join(f"{k} = {v}\n" for k, v in fields.items())


@pytest.mark.parametrize("seed, lone", [(s, False) for s in range(12)] + [(s, True) for s in range(12)])
def test_program_agrees_with_a_second_model(bf, tmp_path, seed, lone):
    rng = random.Random(seed + (1000 if lone else 0))
    n = 2 + seed % 3
    text, cols = random_netlist(rng, n, lone)
    r = run(bf, write(tmp_path, "rnd.cdl", text))
    assert r.returncode == 0, r.stderr
    out = parse(r.stdout)
    breaks, sites, width, orders, cost = py_model(cols)
    assert (int(out["min_breaks"]), int(out["min_sites"]), int(out["min_width_nm"])) == \
        (breaks, sites, width)
    assert set(out["order"]) == orders
    assert int(out["optimal_orders"]) == len(orders)
    assert int(out["lone_columns"]) == sum(None in c[3] for c in cols)

    # a random placement, reported as a placer would, evaluates legal with the same figures
    order = list(range(n))
    rng.shuffle(order)
    flips = [tuple(None if cols[c][3][r] is None else rng.randint(0, 1) for r in (0, 1))
             for c in order]
    place = write(tmp_path, "place.txt", py_report(cols, order, flips, cost))
    r = run(bf, tmp_path / "rnd.cdl", "--evaluate", str(place))
    assert r.returncode == 0, r.stdout + r.stderr


@pytest.mark.parametrize("seed, lone", [(s, False) for s in range(4)] + [(s, True) for s in range(4)])
def test_speedups_agree_with_the_exhaustive_search(bf, tmp_path, seed, lone):
    rng = random.Random(100 + seed + (1000 if lone else 0))
    text, _ = random_netlist(rng, 5 + seed % 2, lone)
    p = write(tmp_path, "rnd.cdl", text)
    fast, full = run(bf, p), run(bf, p, "--exhaustive")
    assert fast.returncode == full.returncode == 0
    a, b = parse(fast.stdout), parse(full.stdout)
    assert int(b["evaluated"]) == int(b["configurations"])
    a.pop("evaluated"), b.pop("evaluated")
    assert a == b


# ---------------------------------------------------------------------------------------
# 9. the random draw (tools/bruteforce/random_draw.py): cells with lone devices, placed by
#    kocgen and compared with the enumerator

_spec = importlib.util.spec_from_file_location("random_draw", ROOT / "tools" / "bruteforce" / "random_draw.py")
random_draw = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(random_draw)
KOCGEN = ROOT / "build" / "cmake" / "kocgen"


def test_draw_cells_fit_the_bounds():
    rng, again = random.Random(1), random.Random(1)
    for k in range(60):
        name, text, columns, lone = random_draw.draw_cell(rng, k)
        assert random_draw.draw_cell(again, k)[1] == text  # one seed, one draw
        cell = tomllib.loads(text)
        assert 3 <= columns <= 8 and lone >= 1, text
        assert cell["place"]["rlimit"] == random_draw.PLACE_RLIMIT
        # the columns again: per stage, the gates of either network; lone, those of one only
        count, single = 0, 0
        for s in cell["stage"]:
            down = set(random_draw.leaves(s["pdn"]))
            up = down if s["pun"] in ("dual", "mirror") else set(random_draw.leaves(s["pun"]))
            count += len(down | up)
            single += len(down ^ up)
        assert (count + ("keeper" in cell), single) == (columns, lone)
        read = {g for s in cell["stage"] for key in ("pdn", "pun") for g in random_draw.leaves(s[key])}
        assert {p for p in cell["ports"] if not p.startswith("Y")} == read - {"dual", "mirror"} - \
            {s["out"] for s in cell["stage"]}


@pytest.mark.parametrize("z3, least, kind", [
    (("0", "6"), ("0", "6"), "equal"),
    (("1", "5"), ("0", "6"), "differs"), (("0", "6"), ("1", "5"), "differs"),
    (("0", "7"), ("0", "6"), "differs"), (("0", "6"), ("0", "7"), "differs"),
])
def test_draw_verdict(z3, least, kind):
    assert random_draw.verdict(z3, least) == kind


def test_draw_without_kocgen_fails(tmp_path, capsys):
    code = random_draw.main(["--draws", "1", "--out", str(tmp_path / "run"),
                             "--kocgen", str(tmp_path / "no_kocgen")])
    assert code == 2
    assert "no_kocgen is missing" in capsys.readouterr().err


def test_draw_keeps_a_folder_it_did_not_make(tmp_path, capsys):
    keep = tmp_path / "keep"
    keep.mkdir()
    (keep / "notes.txt").write_text("not a run folder")
    assert random_draw.main(["--draws", "1", "--out", str(keep)]) == 2
    assert "is not a run folder of this script" in capsys.readouterr().err
    assert (keep / "notes.txt").is_file()


def draw_lines(text):
    pattern = (r"^draw (\d+) = columns (\d+) lone (\d+): (z3 \d+/\d+.*, enumerator \d+/\d+.*, "
               r"(equal|differs)|.*illegal: .+|refused by kocgen: .+|kocgen failed: .+)$")
    lines = [l for l in text.splitlines() if l.startswith("draw ")]
    for line in lines:
        assert re.match(pattern, line), line
    return lines


def test_draw_runs_and_scores(bf, tmp_path, capsys):
    assert KOCGEN.is_file(), f"{KOCGEN} is missing: build kocgen first"
    code = random_draw.main(["--draws", "4", "--seed", "1", "--out", str(tmp_path / "run")])
    out = capsys.readouterr().out
    assert code == 0, out
    assert len(draw_lines(out)) == 4
    assert re.search(r"^score = \d of 4 equal$", out, re.M), out


def fake_tool(tmp_path, name, body):
    path = tmp_path / name
    path.write_text(f"#!{sys.executable}\nimport sys, subprocess\n{body}\n")
    path.chmod(0o755)
    return path


def test_draw_counts_a_refusal_and_a_kocgen_failure(tmp_path, capsys):
    # a refusal names the cell file and line; any other failure is kocgen's own
    refuse = fake_tool(tmp_path, "refuse", "cell = sys.argv[-1]\n"
                       "print(f'kocgen: {cell}:3: refused for the test', file=sys.stderr)\nsys.exit(1)")
    code = random_draw.main(["--draws", "2", "--out", str(tmp_path / "a"), "--kocgen", str(refuse)])
    out = capsys.readouterr().out
    assert code == 0
    assert len([l for l in draw_lines(out) if "refused by kocgen" in l]) == 2
    assert "score = 0 of 2 equal" in out and "2 refused" in out
    crash = fake_tool(tmp_path, "crash", "print('kocgen: z3 crashed', file=sys.stderr)\nsys.exit(1)")
    code = random_draw.main(["--draws", "1", "--out", str(tmp_path / "b"), "--kocgen", str(crash)])
    out = capsys.readouterr().out
    assert code == 1
    assert "kocgen failed: kocgen: z3 crashed" in out and "1 error" in out


def test_draw_counts_an_illegal_report(bf, tmp_path, capsys):
    # the real enumerator, except that every evaluation says the report is illegal
    assert KOCGEN.is_file(), f"{KOCGEN} is missing: build kocgen first"
    judge = fake_tool(tmp_path, "judge", f"if '--evaluate' in sys.argv:\n"
                      f"    print('legal = no'); print('illegal: planted for the test'); sys.exit(1)\n"
                      f"sys.exit(subprocess.run([{str(bf)!r}] + sys.argv[1:]).returncode)")
    code = random_draw.main(["--draws", "4", "--seed", "1", "--out", str(tmp_path / "run"),
                             "--bruteforce", str(judge)])
    out = capsys.readouterr().out
    placed = [l for l in draw_lines(out) if "refused" not in l]
    assert code == 0 and placed, out
    assert all(l.endswith("illegal: illegal: planted for the test") for l in placed), out
    assert "score = 0 of 4 equal" in out


def test_draw_counts_an_enumerator_without_figures(bf, tmp_path, capsys):
    assert KOCGEN.is_file(), f"{KOCGEN} is missing: build kocgen first"
    mute = fake_tool(tmp_path, "mute", "print('cell = X')")
    code = random_draw.main(["--draws", "4", "--seed", "1", "--out", str(tmp_path / "run"),
                             "--bruteforce", str(mute)])
    out = capsys.readouterr().out
    assert code == 1, out
    assert "enumerator printed no least" in out
