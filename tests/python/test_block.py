"""The block's own scripts: the loop opener, the timing script's reading of OpenSTA, the
gate-level simulation runner and the density reader; then, on the routed block, the gate-level
simulation, the MUTEX2_1 model with and without its planted bug, the timing at both corners
against ngspice, and the density deck against KLayout's own area count."""
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "block"))
import density  # noqa: E402
import open_loops  # noqa: E402
import sim  # noqa: E402
import timing  # noqa: E402

CASES = ROOT / "tests" / "cases" / "block"
LOOP_NETLIST = CASES / "loop_netlist.v"
RESULTS = timing.RESULTS


def cuts_file(tmp_path, text):
    path = tmp_path / "cuts.txt"
    path.write_text(text)
    return path


def opened(tmp_path, cuts):
    module = open_loops.parse(LOOP_NETLIST.read_text())
    loops = open_loops.open_loops(module, open_loops.read_cuts(cuts_file(tmp_path, cuts)))
    return module, loops


def need_block():
    for name in ("6_final.v", "6_final.spef", "6_final.gds"):
        if not (RESULTS / name).is_file():
            pytest.fail(f"{RESULTS / name} is missing: run `make block` first")


# Loop opener

def test_each_cut_pin_gets_a_port_and_its_net_an_output(tmp_path):
    module, loops = opened(tmp_path, "u_stage1/B\nu_stage2/B  # the sink's side\n")
    assert loops == [("u_stage1_B", "stage2_n"), ("u_stage2_B", "done")]
    stage1 = next(i for i in module["instances"] if i["name"] == "u_stage1")
    assert ["B", "u_stage1_B"] in stage1["pins"]
    again = open_loops.parse(open_loops.write(module))
    directions = {n: kind for kind, names in again["declarations"] for n in names}
    assert directions["u_stage1_B"] == "input" and directions["stage2_n"] == "output"
    assert directions["done"] == "output" and "u_stage2_B" in again["ports"]
    assert again["ports"].count("done") == 1


@pytest.mark.parametrize("cut, says", [
    ("nosuch/B", "no such instance"),
    ("u_stage1/Q", "no such pin"),
    ("FILLER_0_0/A", "no such pin"),
    ("input1/A", "input port"),
])
def test_a_cut_that_opens_nothing_is_refused(tmp_path, cut, says):
    with pytest.raises(open_loops.NetlistError, match=says):
        opened(tmp_path, cut + "\n")


@pytest.mark.parametrize("text, says", [
    ("", "no cut"),
    ("# only a comment\n", "no cut"),
    ("u_stage1 B\n", "expected instance/pin"),
    ("u_stage1/B\nu_stage1/B\n", "cut twice"),
])
def test_a_garbled_cut_file_is_refused(tmp_path, text, says):
    with pytest.raises(open_loops.NetlistError, match=says):
        open_loops.read_cuts(cuts_file(tmp_path, text))


@pytest.mark.parametrize("change, says", [
    (lambda t: t.replace("endmodule", ""), "no endmodule"),
    (lambda t: t.replace(" wire net1;", " always @(req) x = 1;"), "statement not read"),
    (lambda t: t.replace(" wire net1;", " wire [1:0] net1;"), "bus"),
    (lambda t: t.replace("sg13g2_buf_1 input1 (.A(req),\n    .X(net1));", "sg13g2_buf_1 input1 (req, net1);"),
     "not by name"),
    (lambda t: t + t, "more than one module"),
    (lambda t: t.replace(" wire stage2;\n", " wire stage2\n"), "statement not read"),
])
def test_a_garbled_netlist_is_refused(change, says):
    with pytest.raises(open_loops.NetlistError, match=says):
        open_loops.parse(change(LOOP_NETLIST.read_text()))


def test_the_opener_command_fails_on_a_missing_netlist(tmp_path):
    cuts = cuts_file(tmp_path, "u_stage1/B\n")
    r = subprocess.run([sys.executable, str(ROOT / "block" / "open_loops.py"), str(tmp_path / "none.v"),
                        "--cuts", str(cuts), "-o", str(tmp_path / "out.v")], capture_output=True, text=True)
    assert r.returncode == 1 and "no such file" in r.stderr


# Reading OpenSTA

GOOD_LOG = """segment typ u_stage1_B stage2_n
arcs u_stage1/A u_stage1/Y
A -> Y combinational
  Condition: B*!R
  ^ -> ^ 0.16:0.17:0.27:0.28
  v -> v 0.17:0.18:0.26:0.28
disabled
u_id1 RESET_B Q timing_enable_preset_clear_arcs
timing: done
"""
CUT = {("u_stage1", "stage2_n")}
CELLS = {"u_stage1"}


def test_a_clean_log_gives_every_arc():
    arcs = timing.parse_log(GOOD_LOG, CUT, CELLS)
    assert arcs[("u_stage1/A", "u_stage1/Y")][1] == ("v", "v", [0.17, 0.18, 0.26, 0.28])


@pytest.mark.parametrize("values", ["0.00:0.17:0.27:0.28", "0.16:0.17:0.27:0.00", "0.16:-0.01:0.27:0.28"])
def test_an_arc_that_reads_zero_fails_wherever_it_stands(values):
    with pytest.raises(timing.TimingError, match="reads"):
        timing.parse_log(GOOD_LOG.replace("0.17:0.18:0.26:0.28", values), CUT, CELLS)


@pytest.mark.parametrize("change, says", [
    (lambda t: t.replace("disabled\n", "No paths found.\ndisabled\n"), "No paths found"),
    (lambda t: t.replace("disabled\n", "disabled\nu_stage1 A Y when: B*!R loop\n"), "still cut a loop"),
    (lambda t: t.replace("timing: done\n", ""), "stopped before the end"),
    (lambda t: t.replace("  ^ -> ^ 0.16:0.17:0.27:0.28\n  v -> v 0.17:0.18:0.26:0.28\n", ""), "no delay"),
    (lambda t: t.replace("0.16:0.17:0.27:0.28", "fast"), "not read"),
    (lambda t: t.replace("0.16:0.17:0.27:0.28", "0.16:x:0.27:0.28"), "not read"),
    (lambda t: "stray words\n" + t, "line not read"),
    (lambda t: t.replace("disabled\n", "Warning 1234: something else.\ndisabled\n"), "something else"),
    (lambda t: t.replace("disabled\n", "Warning 1651: x.spef line 3, u_stage2 not connected to net stage2_n.\n"
                                       "disabled\n"), "u_stage2"),
])
def test_a_log_with_anything_amiss_fails(change, says):
    with pytest.raises(timing.TimingError, match=says):
        timing.parse_log(change(GOOD_LOG), CUT, CELLS)


def test_the_cut_pins_own_parasitic_warning_passes():
    log = GOOD_LOG.replace("disabled\n", "Warning 1651: x.spef line 3, u_stage1 not connected to net stage2_n.\n"
                                         "disabled\n")
    assert timing.parse_log(log, CUT, CELLS)


def test_every_kocgen_instance_must_have_its_arcs():
    with pytest.raises(timing.TimingError, match="kocgen instances"):
        timing.parse_log(GOOD_LOG, CUT, CELLS | {"u_stage2"})


def path_report(tmp_path, points, checks=1):
    path = tmp_path / "path.json"
    check = {"startpoint": "a", "endpoint": "b", "source_path": points}
    path.write_text(json.dumps({"checks": [check] * checks}))
    return path


POINTS = [
    {"pin": "u_stage1_B", "arrival": 0.0, "slew": 1.37e-11, "capacitance": 3.3e-15},
    {"pin": "u_stage2/A", "arrival": 1.795e-10, "slew": 8.69e-11},
    {"pin": "u_stage2/Y", "arrival": 3.57e-10, "slew": 6.28e-11, "capacitance": 1.002e-14},
    {"pin": "u_stage2_n/A", "arrival": 3.576e-10, "slew": 6.28e-11},
    {"pin": "u_stage2_n/Y", "arrival": 4.029e-10, "slew": 3.71e-11, "capacitance": 5e-15},
]


def test_the_stage_figure_is_y_less_a_with_the_slew_at_a():
    figure = timing.stage_figure([(p["pin"], p["arrival"], p["slew"], p.get("capacitance")) for p in POINTS])
    assert figure["delay"] == pytest.approx(3.57e-10 - 1.795e-10)
    assert figure["slew"] == pytest.approx(8.69e-11) and figure["load"] == pytest.approx(1.002e-14)


def test_a_path_report_is_read_point_by_point(tmp_path):
    pins = timing.read_path(path_report(tmp_path, POINTS))
    assert [p[0] for p in pins] == [p["pin"] for p in POINTS]
    arcs = timing.arc_increments(pins, {"u_stage2"})
    assert [(a[0], round(a[3] * 1e12, 1)) for a in arcs] == [("u_stage2", 177.5)]


@pytest.mark.parametrize("points, checks, says", [
    (POINTS, 0, "No paths found"),
    (POINTS, 2, "2 paths"),
    (POINTS[:1], 1, "a path of 1"),
    ([dict(POINTS[0], arrival=float("nan"))] + POINTS[1:], 1, "no number"),
    ([{"pin": "x", "slew": 0.0}] + POINTS[1:], 1, "without its numbers"),
])
def test_a_path_report_that_is_short_or_garbled_fails(tmp_path, points, checks, says):
    with pytest.raises(timing.TimingError, match=says):
        timing.read_path(path_report(tmp_path, points, checks))


def test_a_missing_or_broken_path_report_fails(tmp_path):
    with pytest.raises(timing.TimingError, match="no path report"):
        timing.read_path(tmp_path / "none.json")
    (tmp_path / "cut.json").write_text('{"checks": [')
    with pytest.raises(timing.TimingError, match="no path report"):
        timing.read_path(tmp_path / "cut.json")


def test_a_path_that_misses_the_stage_fails():
    with pytest.raises(timing.TimingError, match="does not pass"):
        timing.stage_figure([(p["pin"], p["arrival"], p["slew"], None) for p in POINTS], "u_stage3")


SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 stage2
*2 stage20
*D_NET *2 0.009
*D_NET *1 0.0012
"""


def test_wire_capacitance_goes_through_the_name_map(tmp_path):
    (tmp_path / "a.spef").write_text(SPEF)
    assert timing.wire_capacitance(tmp_path / "a.spef", "stage2") == pytest.approx(1.2e-15)
    assert timing.wire_capacitance(tmp_path / "a.spef", "stage20") == pytest.approx(9e-15)
    (tmp_path / "b.spef").write_text(SPEF.replace("1 PF", "1 FF"))
    assert timing.wire_capacitance(tmp_path / "b.spef", "stage2") == pytest.approx(1.2e-18)


@pytest.mark.parametrize("text, net, says", [
    (SPEF, "stage3", "no \\*D_NET"),
    (SPEF.replace("*C_UNIT 1 PF\n", ""), "stage2", "C_UNIT"),
])
def test_wire_capacitance_of_a_missing_net_or_unit_fails(tmp_path, text, net, says):
    (tmp_path / "a.spef").write_text(text)
    with pytest.raises(timing.TimingError, match=says):
        timing.wire_capacitance(tmp_path / "a.spef", net)


# Simulation runner

def test_a_testbench_that_prints_no_result_fails():
    with pytest.raises(sim.SimError, match="no result"):
        sim.results("handshakes1 = 40\n")
    assert sim.results("both_grants = 0\nresult = fail\n")["result"] == "fail"


def test_a_netlist_needs_exactly_one_mutex(tmp_path):
    one = tmp_path / "one.v"
    one.write_text(" MUTEX2_1 u_mutex (.R1(a), .R2(b), .G1(c), .G2(d));\n")
    assert sim.mutex_instance(one) == "u_mutex"
    two = tmp_path / "two.v"
    two.write_text(one.read_text() * 2)
    with pytest.raises(sim.SimError, match="2 MUTEX2_1"):
        sim.mutex_instance(two)
    (tmp_path / "none.v").write_text("module x; endmodule\n")
    with pytest.raises(sim.SimError, match="0 MUTEX2_1"):
        sim.mutex_instance(tmp_path / "none.v")


def test_a_testbench_that_does_not_compile_fails(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text("module mutex_tb; initial begin $display(\"result = pass\") end endmodule\n")
    with pytest.raises(sim.SimError, match="iverilog"):
        sim.compile_and_run([bad], [], tmp_path / "run", "mutex_tb")
    with pytest.raises(sim.SimError, match="no such file"):
        sim.compile_and_run([tmp_path / "none.v"], [], tmp_path / "run", "mutex_tb")


# Density reader

DENSITY_LOG = "\n".join(
    f"2026-12-21 03:02:03 +0000: Memory Usage (389988K) : {layer:10s} Density % = {value:5.2f}%  [{bounds}]"
    for layer, value, bounds in [
        ("Activ", 19.30, "Min = 35.00%,  Max = 55.00%"), ("GatPoly", 17.49, "Min = 15.00%"),
        ("Metal1", 22.44, "Min = 35.00%,  Max = 60.00%"), ("Metal2", 17.31, "Min = 35.00%,  Max = 60.00%"),
        ("Metal3", 19.55, "Min = 35.00%,  Max = 60.00%"), ("Metal4", 19.67, "Min = 35.00%,  Max = 60.00%"),
        ("Metal5", 21.58, "Min = 35.00%,  Max = 60.00%"), ("TopMetal1", 32.65, "Min = 25.00%,  Max = 70.00%"),
        ("TopMetal2", 33.19, "Min = 25.00%,  Max = 70.00%"), ("LBE", 0.0, "Max = 20.00%")]) + "\n"


def test_density_gaps_just_past_each_bound():
    table = density.parse(DENSITY_LOG.replace("22.44", "34.99").replace("17.49", "15.01")
                          .replace("21.58", "60.01"))
    assert ("Metal1", 34.99, 35.0, "under") in density.gaps(table)
    assert ("Metal5", 60.01, 60.0, "over") in density.gaps(table)
    assert not [g for g in density.gaps(table) if g[0] == "GatPoly"]
    at = density.parse(DENSITY_LOG.replace("22.44", "35.00"))
    assert not [g for g in density.gaps(at) if g[0] == "Metal1"]


@pytest.mark.parametrize("change, says", [
    (lambda t: "\n".join(line for line in t.splitlines() if "Metal3" not in line), "no density for Metal3"),
    (lambda t: t.replace("Min = 35.00%,  Max = 60.00%", "Min = lots", 1), "bound not read"),
    (lambda t: t.replace("Density % = 19.30%", "Density % = n/a"), "not read"),
    (lambda t: t + t, "twice"),
    (lambda t: "", "no density"),
])
def test_a_density_log_with_anything_amiss_fails(change, says):
    with pytest.raises(density.DensityError, match=says):
        density.parse(change(DENSITY_LOG))


# The routed block

def test_the_gate_level_netlist_runs_every_handshake(tmp_path):
    need_block()
    values = sim.results(sim.block(RESULTS / "6_final.v", tmp_path / "block"))
    assert values["result"] == "pass", values
    assert values["both_grants"] == "0" and values["order_errors"] == "0"
    assert int(values["tokens_arrived"]) == 80


def copy_for_mutex(tmp_path):
    copy = tmp_path / "copy"
    for name in ("block/sim.py", "cells/MUTEX2_1/MUTEX2_1.v", "tests/cases/block/mutex_tb.v"):
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    return copy


def run_mutex(copy):
    return subprocess.run([sys.executable, "block/sim.py", "mutex"], cwd=copy, capture_output=True, text=True)


def test_the_mutex_model_passes_and_its_planted_bug_fails(tmp_path):
    copy = copy_for_mutex(tmp_path)
    clean = run_mutex(copy)
    assert clean.returncode == 0 and "sim: mutex passed" in clean.stdout, clean.stdout + clean.stderr
    patch = ROOT / "tests" / "faults" / "mutex_delayed_arbitration.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    planted = run_mutex(copy)
    assert planted.returncode == 1 and "sim: mutex failed" in planted.stdout
    assert "both_grants = 0" not in planted.stdout


def test_the_block_with_the_planted_mutex_model_fails(tmp_path):
    need_block()
    models = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", models)
    patch = ROOT / "tests" / "faults" / "mutex_delayed_arbitration.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    values = sim.results(sim.block(RESULTS / "6_final.v", tmp_path / "block", models))
    assert values["result"] == "fail" and values["both_grants"] != "0"


def test_the_block_times_at_both_corners_and_agrees_with_ngspice(tmp_path):
    need_block()
    report = timing.run(RESULTS, ROOT / "build" / "lib", tmp_path / "timing")
    assert len(report["segments"]) == 20
    for key, figure in report["stage"].items():
        assert abs(figure["difference"]) <= timing.AGREEMENT, (key, figure)
    # The slow corner is the slower one on every segment
    for (corner, label), value in report["segments"].items():
        if corner == "typ":
            assert report["segments"][("slow", label)] > value


def test_a_loop_left_closed_fails(tmp_path):
    need_block()
    cuts = cuts_file(tmp_path, "".join(line + "\n" for line in (ROOT / "block" / "loops.txt").read_text()
                                       .splitlines() if line.strip() and line != "u_stage2/B"))
    with pytest.raises(timing.TimingError):
        timing.run(RESULTS, ROOT / "build" / "lib", tmp_path / "timing", spice=False, cuts=cuts)


def test_the_density_deck_agrees_with_klayouts_own_area(tmp_path):
    need_block()
    table = density.run(RESULTS / "6_final.gds", tmp_path / "density")
    import klayout.db as klayout
    layout = klayout.Layout()
    layout.read(str(RESULTS / "6_final.gds"))
    top = layout.cell("arbiter_pipeline")
    metal1 = klayout.Region(top.begin_shapes_rec(layout.layer(8, 0)))
    metal1 += klayout.Region(top.begin_shapes_rec(layout.layer(8, 22)))
    share = metal1.merged().area() / top.bbox().area() * 100
    assert math.isclose(share, table["Metal1"]["density"], abs_tol=0.5), (share, table["Metal1"])


def test_opensta_cuts_closed_loops_where_it_likes(tmp_path):
    """The reason for the opened view: on the closed netlist, with every acknowledge input
    disabled, OpenSTA still breaks the loops at forward arcs and finds no forward path."""
    libs = [timing.PLATFORM / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
            ROOT / "views" / "lib" / "kocgen_typ_1p20V_25C.lib"]
    script = tmp_path / "closed.tcl"
    script.write_text("\n".join(
        [f"read_liberty {lib}" for lib in libs]
        + [f"read_verilog {ROOT / 'block' / 'arbiter_pipeline.v'}", "link_design arbiter_pipeline"]
        + [f"set_disable_timing [get_pins {cut}]" for cut in open_loops.read_cuts(ROOT / "block" / "loops.txt")
           for cut in ["/".join(cut)]]
        + ["report_disabled_edges",
           "report_checks -unconstrained -from [get_ports req1] -to [get_ports sink_req]"]) + "\n")
    r = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "u_stage2 A Y" in r.stdout and " loop" in r.stdout
    assert "No paths found." in r.stdout


def test_a_relative_run_folder_works(tmp_path):
    copy = copy_for_mutex(tmp_path)
    r = subprocess.run([sys.executable, "block/sim.py", "mutex", "--out", "build/sim/here"], cwd=copy,
                       capture_output=True, text=True)
    assert r.returncode == 0 and "sim: mutex passed" in r.stdout, r.stdout + r.stderr


def test_a_cut_pin_whose_name_holds_an_underscore():
    log = GOOD_LOG.replace("disabled\n", "Warning 1651: x.spef line 3, u_id1 not connected to net rst_n.\n"
                                         "disabled\n")
    assert timing.parse_log(log, CUT | {("u_id1", "rst_n")}, CELLS)
    with pytest.raises(timing.TimingError, match="u_id1"):
        timing.parse_log(log, CUT | {("u_id1_RESET", "rst_n")}, CELLS)
