"""kocgen as a command: a failed cell leaves none of its outputs, and one call takes each cell name once."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
KOCGEN = ROOT / "build" / "cmake" / "kocgen"
TEMPLATE = ROOT / "template" / "sg13g2.tmpl"
C2_1 = ROOT / "cells" / "C2_1" / "C2_1.cell"


def kocgen(out, *args):
    print("kocgen", *[Path(a).name for a in args])
    return subprocess.run([str(KOCGEN), "--template", str(TEMPLATE), "--out", str(out), *map(str, args)],
                          capture_output=True, text=True)


def outputs(out, cell):
    return [p for p in (out / "gds" / f"{cell}.gds", out / "lef" / f"{cell}.lef",
                        out / "annotated" / f"{cell}.cdl", out / "kocgen" / cell) if p.exists()]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    assert KOCGEN.is_file(), f"{KOCGEN} is missing: run `make library` first"
    out = tmp_path_factory.mktemp("built")
    r = kocgen(out, C2_1)
    assert r.returncode == 0, r.stderr
    assert len(outputs(out, "C2_1")) == 4
    return out


def fresh_copy(built, tmp_path):
    out = tmp_path / "out"
    shutil.copytree(built, out)
    return out


def test_failed_cell_clears_its_earlier_outputs(built, tmp_path):
    out = fresh_copy(built, tmp_path)
    r = kocgen(out, ROOT / "tests" / "cases" / "refused" / "state_named_n1.cell")
    assert r.returncode == 1
    assert "derived internal net" in r.stderr
    assert outputs(out, "C2_1") == []


def test_garbled_cell_file_clears_its_outputs(built, tmp_path):
    out = fresh_copy(built, tmp_path)
    garbled = tmp_path / "C2_1.cell"
    garbled.write_text(C2_1.read_text() + "wn = = 3\n")
    r = kocgen(out, garbled)
    assert r.returncode == 1
    assert outputs(out, "C2_1") == []


def test_cell_that_fails_to_route_keeps_no_placement(built, tmp_path):
    out = fresh_copy(built, tmp_path)
    case = tmp_path / "starved.cell"
    case.write_text(C2_1.read_text().replace('cell  = "C2_1"', 'cell  = "STARVED"').replace("rlimit = 16000000", "rlimit = 1000"))
    assert kocgen(out, "--place-only", case).returncode == 0
    assert (out / "kocgen" / "STARVED" / "place.txt").is_file()
    r = kocgen(out, case)
    assert r.returncode == 1
    assert "z3 stopped at its route rlimit 1000" in r.stderr
    assert outputs(out, "STARVED") == []
    assert len(outputs(out, "C2_1")) == 4


def test_place_only_after_a_full_run_leaves_no_layout(built, tmp_path):
    out = fresh_copy(built, tmp_path)
    assert kocgen(out, "--place-only", C2_1).returncode == 0
    assert outputs(out, "C2_1") == [out / "annotated" / "C2_1.cdl", out / "kocgen" / "C2_1"]
    assert not (out / "kocgen" / "C2_1" / "route.txt").exists()


def test_two_files_of_one_cell_name_are_refused(tmp_path):
    other = tmp_path / "other.cell"
    other.write_text(C2_1.read_text())
    r = kocgen(tmp_path / "out", C2_1, other)
    assert r.returncode == 1
    assert "cell C2_1 is also made by" in r.stderr
    assert outputs(tmp_path / "out", "C2_1") == []
