"""OpenSTA's arcs of C2R_1 with its inputs held by constants"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import kit_driver, libread  # noqa: E402

CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
TIMEOUT = 120
SLEW, LOAD = 0.0966, 0.0234      # ns and pF, a point of the grid
ARRIVAL = re.compile(r"^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+([v^])\s+u/Y \(C2R_1\)$", re.M)

# One C2R_1 with A and B tied high in the netlist, or held by case analysis
NETLISTS = {
    "tied": "module top (r, y);\n  input r;\n  output y;\n  C2R_1 u (.A(1'b1), .B(1'b1), .R(r), .Y(y));\nendmodule\n",
    "case": "module top (a, b, r, y);\n  input a, b, r;\n  output y;\n  C2R_1 u (.A(a), .B(b), .R(r), .Y(y));\nendmodule\n",
}


def timed(tmp_path, corner, how, edge):
    """The delay OpenSTA gives from R's edge to Y through u, or None where it finds no path."""
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    (tmp_path / "top.v").write_text(NETLISTS[how])
    case = "set_case_analysis 1 [get_ports {a b}]\n" if how == "case" else ""
    script = (f"read_liberty {ROOT / 'views' / 'lib' / f'kocgen_{corner}.lib'}\n"
              f"read_verilog {tmp_path / 'top.v'}\nlink_design top\n{case}"
              f"set_input_transition {SLEW} [get_ports r]\nset_load {LOAD} [get_ports y]\n"
              f"report_checks -{edge}_from [get_ports r] -to [get_ports y] -unconstrained -format full -digits 4\n")
    (tmp_path / "run.tcl").write_text(script)
    done = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "run.tcl")], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
    print(done.stdout)
    assert done.returncode == 0, "sta failed"
    if "No paths found" in done.stdout:
        return None
    found = ARRIVAL.search(done.stdout)
    assert found, "no arrival at u/Y in the report"
    return float(found.group(1)), found.group(3)


@pytest.mark.parametrize("how", ["tied", "case"])
@pytest.mark.parametrize("corner", CORNERS)
def test_r_rise_to_y_fall_is_timed_with_a_and_b_high(tmp_path, corner, how):
    got = timed(tmp_path, corner, how, "rise")
    assert got is not None, f"{corner}, A and B {how} high: no path from R rise"
    delay, edge = got
    lib = libread.read(ROOT / "views" / "lib" / f"kocgen_{corner}.lib")
    want = kit_driver.table_point(lib, "C2R_1", "Y", "R", "A & B", "fall", 1, 1) * 1e9
    print(f"{corner}, A and B {how} high: R rise -> Y fall {delay:.4f} ns, table {want:.4f} ns")
    assert edge == "v" and delay == pytest.approx(want, abs=5e-4)


@pytest.mark.parametrize("corner", CORNERS)
def test_r_fall_to_y_rise_is_timed_with_a_and_b_high(tmp_path, corner):
    got = timed(tmp_path, corner, "tied", "fall")
    assert got is not None and got[1] == "^"
