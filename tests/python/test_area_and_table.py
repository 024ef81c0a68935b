"""The area against a kit build (tools/area/kit.py) and the routing table's readers
(tools/routing/table.py), each against a hand calculation from the kit's LEF."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools" / "routing"))
import table  # noqa: E402

KIT_LEF = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")


def area(*args):
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "area" / "kit.py"), *map(str, args)], capture_output=True, text=True)
    return r, dict(line.split(" = ") for line in r.stdout.splitlines() if " = " in line)


def test_c2_1_against_its_kit_build():
    # nand2_1 and o21ai_1 are 1.92 and 2.40 um wide in the kit's LEF, one row of 3.78 um:
    # (1.92 + 2.40 + 1.92) x 3.78 = 23.5872 um2; C2_1 is 7 sites, 3.36 x 3.78 = 12.7008 um2
    r, f = area(ROOT / "views" / "lef" / "C2_1.lef", "nand2_1", "o21ai_1", "nand2_1")
    assert r.returncode == 0, r.stderr
    assert float(f["kit_build_um2"]) == pytest.approx(23.5872, abs=1e-4)
    assert float(f["C2_1_um2"]) == pytest.approx(12.7008, abs=1e-4)
    assert float(f["ratio"]) == pytest.approx(12.7008 / 23.5872, abs=1e-3)


def test_unknown_cell_and_garbled_lef_fail(tmp_path):
    r, _ = area(ROOT / "views" / "lef" / "C2_1.lef", "nokit_1")
    assert r.returncode != 0 and "no MACRO sg13g2_nokit_1" in r.stderr
    garbled = tmp_path / "C2_1.lef"
    garbled.write_text((ROOT / "views" / "lef" / "C2_1.lef").read_text().replace("SIZE", "SIZ"))
    r, _ = area(garbled, "inv_1")
    assert r.returncode != 0 and "MACRO C2_1 has no SIZE" in r.stderr


def test_table_reads_kit_widths_in_sites():
    assert table.kit_sites(KIT_LEF, "a21oi_1", 0.48) == 5   # 2.40 um
    assert table.kit_sites(KIT_LEF, "a221oi_1", 0.48) == 8  # 3.84 um
    with pytest.raises(SystemExit):
        table.kit_sites(KIT_LEF, "nokit_1", 0.48)


def test_table_reads_the_first_of_each_figure(tmp_path):
    report = tmp_path / "route.txt"
    report.write_text("width_sites = 6\nrefused = a\nrefused = b\n")
    figures, text = table.figures(report)
    assert figures["width_sites"] == "6" and figures["refused"] == "a"
    with pytest.raises(FileNotFoundError):
        table.figures(tmp_path / "none.txt")
