"""OpenSTA and the load of a cell's other output"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
LIB = ROOT / "tests" / "cases" / "liberty" / "related_output.lib"
TIMEOUT = 120
ARRIVAL = re.compile(r"^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+\^\s+u/Y2 \((\w+)\)$", re.M)


def y2_rise(tmp_path, cell, y1_load):
    """OpenSTA's output of A rise to Y2 rise through u, with y1_load (pF) on Y1 and 1 fF on Y2,
    and the delay of u's last arc."""
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    folder = tmp_path / f"{cell}_{y1_load}"
    folder.mkdir()
    (folder / "top.v").write_text(f"module top (a, y1, y2);\n  input a;\n  output y1, y2;\n"
                                  f"  {cell} u (.A(a), .Y1(y1), .Y2(y2));\nendmodule\n")
    (folder / "run.tcl").write_text(
        f"read_liberty {LIB}\nread_verilog {folder / 'top.v'}\nlink_design top\n"
        f"set_input_transition 0.01 [get_ports a]\nset_load 0.001 [get_ports y2]\n"
        f"set_load {y1_load} [get_ports y1]\n"
        f"report_checks -rise_from [get_ports a] -rise_to [get_ports y2] -unconstrained -format full -digits 3\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(folder / "run.tcl")], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
    print(done.stdout)
    assert done.returncode == 0, "sta failed"
    found = ARRIVAL.search(done.stdout)
    assert found, "no arrival at u/Y2 in the report"
    return done.stdout, float(found.group(1))


@pytest.mark.xfail(strict=True, reason="listed miss: OpenSTA 3.1.0 looks the table up at no load on the "
                   "related output (signoff/pending, todo:liberty:mutex_handover_load)")
def test_a_table_over_the_related_output_load_follows_that_load(tmp_path):
    _, light = y2_rise(tmp_path, "RELATED", 0.001)
    _, heavy = y2_rise(tmp_path, "RELATED", 0.3)
    print(f"A -> Y2 rise: {light} ns with 1 fF on Y1, {heavy} ns with 300 fF")
    assert heavy > light + 0.5


def test_an_arc_from_an_output_follows_its_load_but_draws_a_warning(tmp_path):
    # Y2's arc from Y1 adds Y1's delay into its own load and Y1's slew to Y2's delay
    text, light = y2_rise(tmp_path, "FROM_OUTPUT", 0.001)
    _, heavy = y2_rise(tmp_path, "FROM_OUTPUT", 0.3)
    print(f"Y1 fall -> Y2 rise: {light} ns with 1 fF on Y1, {heavy} ns with 300 fF")
    assert heavy > light + 0.1
    assert re.search(r"^Warning 1212: .*related_output\.lib line \d+, timing group from output port\.$", text, re.M)
