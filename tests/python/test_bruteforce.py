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
"""
import itertools
import math
import os
import random
import subprocess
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
    assert "illegal: boundary 0 NMOS shares n2 with n1" in r.stdout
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
     "boundary 0 NMOS states n2:contacted but n2 stays in the row"),
    # n1 has degree 3 in the NMOS row: contacted, so `shared` is wrong
    ({"nmos_regions": "VSS:end n2:shared n1:shared Y:contacted n1:end"},
     "boundary 1 NMOS states n1:shared but n1 must be contacted (degree 3 in the row)"),
    # a break where the facing nets are equal
    ({"pmos_regions": "VDD:end Y:contacted VDD/p1:break p1:shared Y:end"},
     "boundary 1 PMOS states a break VDD/p1 but both facing nets are VDD"),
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
    assert "boundary 0 NMOS states break n1/n2 but the facing nets are n2/n1" in r.stdout
    assert "mismatch" not in r.stdout


def test_evaluate_garbled_report_fails(bf, tmp_path):
    place = write(tmp_path, "place.txt",
                  report(tmp_path).read_text().replace("breaks = 0", "breaks 0"))
    r = evaluate(bf, tmp_path, place)
    assert r.returncode == 2
    assert "place.txt:" in r.stderr and "not a `key = value` line: breaks 0" in r.stderr


@pytest.mark.parametrize("over, message", [
    ({"nmos_flip": "0 0 2 1"}, "nmos_flip holds 2, not 0 or 1"),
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
             "nmos_regions": "Y:end n1:shared VSS:end",
             "pmos_regions": "Y:end VDD:contacted Y:end"}),
    # NOR2 A B: NMOS A flip 1 (Y|VSS), B flip 0 (VSS|Y); PMOS A flip 1 (Y|p1), B flip 1
    (NOR2, {"cell": "NOR2", "columns": "Y.A Y.B", "nmos_flip": "1 0", "pmos_flip": "1 1",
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
             "pmos_flip": "1 0 1", "nmos_regions": "Y:end g:shared VSS:contacted Y:end",
             "pmos_regions": "Y:end VDD:contacted Y:contacted VDD:end",
             "breaks": "0", "width_nm": "2050", "sites": "5"}
    p = write(tmp_path, "place.txt", "".join(f"{k} = {v}\n" for k, v in place.items()))
    r = run(bf, tmp_path / "gatenet.cdl", "--evaluate", str(p))
    assert r.returncode == 1
    assert "boundary 0 NMOS states g:shared but g must be contacted (a gate net)" in r.stdout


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


def test_unpaired_column_fails(bf, tmp_path):
    text = LECTURE.replace(pmos("Y.D", "Y", "D", "VDD") + "\n", "")
    r = run(bf, write(tmp_path, "bad.cdl", text))
    assert r.returncode == 2
    lineno = text.splitlines().index(nmos("Y.D", "n2", "D", "VSS")) + 1
    assert f"bad.cdl:{lineno}: column Y.D has no PMOS device" in r.stderr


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


def random_netlist(rng, n):
    lines, cols = [], []
    for i in range(n):
        key = f"k{i}"
        g = rng.choice(GATES)
        l = rng.choice(["0.13", "0.13", "0.5"])
        devs = []
        for row in ("N", "P"):
            # m1 and the port Z touch only the NMOS row, q1 and the port W only the PMOS
            # row; m1 is also a gate
            pool = [x for x in NETS_D if x != ("VDD" if row == "N" else "VSS")]
            pool += ["m1", "Z"] if row == "N" else ["q1", "W"]
            d, s = rng.choice(pool), rng.choice(pool)
            devs.append((d, s))
            lines.append((nmos if row == "N" else pmos)(key, d, g, s, l=l))
        cols.append((key, g, int(round(float(l) * 1000)), devs))
    return cdl("RND", PORTS, lines), cols


def py_model(cols):
    n = len(cols)
    gates = {c[1] for c in cols}
    on_row = [set(), set()]
    degree = [{}, {}]
    for _, _, _, devs in cols:
        for r in (0, 1):
            for net in devs[r]:
                on_row[r].add(net)
                degree[r][net] = degree[r].get(net, 0) + 1

    def contacted(r, net):
        return (net in ("VDD", "VSS") or net in PORTS or net in gates
                or net in on_row[1 - r] or degree[r][net] > 2)

    def cost(order, flips):
        breaks, width = 0, 2 * END + sum(cols[c][2] for c in order)
        for i in range(n - 1):
            b = 0
            for r in (0, 1):
                d1, s1 = cols[order[i]][3][r]
                d2, s2 = cols[order[i + 1]][3][r]
                right = s1 if flips[i][r] else d1
                left = d2 if flips[i + 1][r] else s2
                if right != left:
                    breaks += 1
                    v = BRK
                else:
                    v = CON if contacted(r, right) else UNC
                b = max(b, v)
            width += b
        return breaks, math.ceil(width / SITE), width

    best, orders, best_w = None, set(), None
    for order in itertools.permutations(range(n)):
        for flips in itertools.product([(0, 0), (0, 1), (1, 0), (1, 1)], repeat=n):
            br, si, w = cost(order, flips)
            if best is None or (br, si) < best:
                best, orders, best_w = (br, si), set(), w
            if (br, si) == best:
                orders.add(" ".join(cols[c][0] for c in order))
                best_w = min(best_w, w)
    return best[0], best[1], best_w, orders, cost


@pytest.mark.parametrize("seed", range(12))
def test_program_agrees_with_a_second_model(bf, tmp_path, seed):
    rng = random.Random(seed)
    n = 2 + seed % 3
    text, cols = random_netlist(rng, n)
    r = run(bf, write(tmp_path, "rnd.cdl", text))
    assert r.returncode == 0, r.stderr
    out = parse(r.stdout)
    breaks, sites, width, orders, cost = py_model(cols)
    assert (int(out["min_breaks"]), int(out["min_sites"]), int(out["min_width_nm"])) == \
        (breaks, sites, width)
    assert set(out["order"]) == orders
    assert int(out["optimal_orders"]) == len(orders)

    # a random placement, reported as a placer would, evaluates legal with the same figures
    order = list(range(n))
    rng.shuffle(order)
    flips = [(rng.randint(0, 1), rng.randint(0, 1)) for _ in range(n)]
    br, si, w = cost(order, flips)
    regions = []
    for r_ in (0, 1):
        def left(i):
            d, s = cols[order[i]][3][r_]
            return d if flips[i][r_] else s

        def right(i):
            d, s = cols[order[i]][3][r_]
            return s if flips[i][r_] else d
        words = [f"{left(0)}:end"]
        for i in range(n - 1):
            a, b = right(i), left(i + 1)
            if a != b:
                words.append(f"{a}/{b}:break")
            else:
                # contacted by the same rule as py_model's
                gates = {c[1] for c in cols}
                other = {x for c in cols for x in c[3][1 - r_]}
                deg = sum(x == a for c in cols for x in c[3][r_])
                con = (a in ("VDD", "VSS") or a in PORTS or a in gates or a in other or deg > 2)
                words.append(f"{a}:{'contacted' if con else 'shared'}")
        words.append(f"{right(n - 1)}:end")
        regions.append(" ".join(words))
    place = write(tmp_path, "place.txt", "".join(f"{k} = {v}\n" for k, v in {
        "cell": "RND", "columns": " ".join(cols[c][0] for c in order),
        "nmos_flip": " ".join(str(f[0]) for f in flips),
        "pmos_flip": " ".join(str(f[1]) for f in flips),
        "nmos_regions": regions[0], "pmos_regions": regions[1],
        "breaks": br, "width_nm": w, "sites": si}.items()))
    r = run(bf, tmp_path / "rnd.cdl", "--evaluate", str(place))
    assert r.returncode == 0, r.stdout + r.stderr


@pytest.mark.parametrize("seed", range(4))
def test_speedups_agree_with_the_exhaustive_search(bf, tmp_path, seed):
    rng = random.Random(100 + seed)
    text, _ = random_netlist(rng, 5 + seed % 2)
    p = write(tmp_path, "rnd.cdl", text)
    fast, full = run(bf, p), run(bf, p, "--exhaustive")
    assert fast.returncode == full.returncode == 0
    a, b = parse(fast.stdout), parse(full.stdout)
    assert int(b["evaluated"]) == int(b["configurations"])
    a.pop("evaluated"), b.pop("evaluated")
    assert a == b
