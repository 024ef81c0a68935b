"""The dropped-constraint fault ("Design review table", L3): a copy of the project with
tests/faults/dropped_share_constraint.patch applied places tests/cases/routing/merge_bait.cell
(four odd-degree nets a row) one site narrower than its legal least, by merging two nets
into one region; the brute-force enumerator's evaluation of that report finds the merge.
The same case placed by the product passes the evaluation.

The rows' least breaks (from Boost.Graph) are asserted in the placer, so the fault cannot
show as fewer breaks: it shows where a merge saves width."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
PATCH = ROOT / "tests" / "faults" / "dropped_share_constraint.patch"
CASE = ROOT / "tests" / "cases" / "routing" / "merge_bait.cell"
BRUTEFORCE = ROOT / "build" / "cmake" / "tools" / "bruteforce" / "bruteforce"
KOCGEN = ROOT / "build" / "cmake" / "kocgen"
VENV_PY = ROOT / "build" / "venv" / "bin" / "python"


def report(text):
    return dict(line.split(" = ", 1) for line in text.splitlines() if " = " in line)


def place(kocgen, out):
    r = subprocess.run([str(kocgen), "--template", str(ROOT / "template" / "sg13g2.tmpl"), "--out", str(out),
                        "--place-only", str(CASE)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return out / "kocgen" / "MERGE"


def evaluate(folder):
    return subprocess.run([str(BRUTEFORCE), "--template", str(ROOT / "template" / "sg13g2.tmpl"),
                           "--cdl", str(folder / "devices.cdl"), "--evaluate", str(folder / "place.txt")],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def patched_kocgen(tmp_path_factory):
    for tool in (BRUTEFORCE, KOCGEN, VENV_PY):
        assert tool.exists(), f"{tool} is missing: run `make library` first"
    copy = tmp_path_factory.mktemp("fault") / "kocgen"
    copy.mkdir()
    for part in ("CMakeLists.txt", "src", "tools", "tests"):
        src = ROOT / part
        (shutil.copytree if src.is_dir() else shutil.copy)(src, copy / part)
    first = PATCH.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug"), first
    r = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    build = copy / "build"
    r = subprocess.run(["cmake", "-S", str(copy), "-B", str(build), "-DCMAKE_BUILD_TYPE=Release", "-Wno-dev",
                        f"-DKOCGEN_PYTHON={VENV_PY}"], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    r = subprocess.run(["cmake", "--build", str(build), "--target", "kocgen", "-j", "4"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    return build / "kocgen"


def test_product_placement_passes_the_evaluation(tmp_path):
    folder = place(KOCGEN, tmp_path)
    rep = report((folder / "place.txt").read_text())
    assert (rep["breaks"], rep["sites"], rep["lower_bound_breaks"]) == ("2", "8", "2")
    r = evaluate(folder)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "legal = yes" in r.stdout


def test_patched_placer_merges_two_nets_and_the_evaluation_finds_it(patched_kocgen, tmp_path):
    folder = place(patched_kocgen, tmp_path)
    rep = report((folder / "place.txt").read_text())
    # Narrower than the legal least (8 sites): two nets share a region somewhere.
    assert int(rep["sites"]) < 8, rep
    r = evaluate(folder)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "legal = no" in r.stdout
    assert "illegal" in r.stdout
