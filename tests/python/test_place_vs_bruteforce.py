"""z3 against the brute-force enumerator ("Placement").

For every library cell (cells/*/*.cell) and every case in tests/cases/ with at most 8
columns: kocgen --place-only places it with z3; the enumerator, written apart, finds the
least (breaks, sites) over every order and flip, and evaluates z3's report with its own code.
- An illegal report (two nets in one region, figures that do not add up) fails the test.
- A cell of more than 8 columns is out of the enumerator's scope by count; it must stand in
  signoff/pending under todo:scope:bruteforce:CELL.
- A placement that z3 did not prove minimal (rlimit reached) must stand in signoff/pending
  under todo:place:not_minimal:CELL.
- A z3 placement that is legal but not least is a miss: it must stand in signoff/pending
  under todo:miss:place:CELL, and then it does not fail CI. A pending row with no miss
  fails, so the list stays true.
"""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
KOCGEN = ROOT / "build" / "cmake" / "kocgen"
BRUTEFORCE = ROOT / "build" / "cmake" / "tools" / "bruteforce" / "bruteforce"
TEMPLATE = ROOT / "template" / "sg13g2.tmpl"
MAX_COLUMNS = 8

CELLS = (sorted(ROOT.glob("cells/*/*.cell")) + sorted((ROOT / "tests" / "cases").glob("*.cell"))
         + sorted((ROOT / "tests" / "cases" / "routing").glob("*.cell")))


def figures(text):
    return dict(line.split(" = ", 1) for line in text.splitlines() if " = " in line)


def pending_misses():
    text = (ROOT / "signoff" / "pending").read_text()
    return set(re.findall(r"^todo:miss:place:(\S+)", text, re.M))


@pytest.mark.parametrize("cell", CELLS, ids=[c.stem for c in CELLS])
def test_z3_equals_the_enumerator(cell, tmp_path):
    assert KOCGEN.exists() and BRUTEFORCE.exists(), "run `make library` first"
    r = subprocess.run([str(KOCGEN), "--template", str(TEMPLATE), "--out", str(tmp_path), "--place-only", str(cell)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    folder = next((tmp_path / "kocgen").iterdir())
    z3 = figures((folder / "place.txt").read_text())
    columns = len(z3["columns"].split())
    if z3["result"] != "minimal":
        # z3 stopped at its rlimit with a placement: said in the report and in the list.
        text = (ROOT / "signoff" / "pending").read_text()
        assert re.search(rf"^todo:place:not_minimal:{z3['cell']}\s", text, re.M), (
            f"{z3['cell']}: {z3['result']}: list it as todo:place:not_minimal:{z3['cell']}")
    if columns > MAX_COLUMNS:
        # Out of the enumerator's scope by count ("Placement"): said, not skipped.
        text = (ROOT / "signoff" / "pending").read_text()
        assert re.search(rf"^todo:scope:bruteforce:{z3['cell']}\s", text, re.M), (
            f"{z3['cell']} has {columns} columns, past the enumerator's 8: list it as todo:scope:bruteforce:{z3['cell']}")
        return
    ev = subprocess.run([str(BRUTEFORCE), "--template", str(TEMPLATE), "--cdl", str(folder / "devices.cdl"),
                         "--evaluate", str(folder / "place.txt")], capture_output=True, text=True)
    assert ev.returncode == 0, ev.stdout + ev.stderr
    bf = subprocess.run([str(BRUTEFORCE), "--template", str(TEMPLATE), "--cdl", str(folder / "devices.cdl")],
                        capture_output=True, text=True)
    assert bf.returncode == 0, bf.stderr
    least = figures(bf.stdout)
    miss = (z3["breaks"], z3["sites"]) != (least["min_breaks"], least["min_sites"])
    name = z3["cell"]
    if miss:
        assert name in pending_misses(), (
            f"{name}: z3 gives {z3['breaks']} breaks, {z3['sites']} sites; the enumerator "
            f"{least['min_breaks']}, {least['min_sites']}: list it as todo:miss:place:{name}")
    else:
        assert name not in pending_misses(), f"{name}: todo:miss:place:{name} stands but z3 equals the enumerator"
        assert z3["result"] == "minimal"
