"""kocgen as a command: a failed cell leaves none of its outputs, one call takes each cell name once, and
bad input is refused at once with its file and line."""
import os
import re
import shutil
import signal
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
KOCGEN = ROOT / "build" / "cmake" / "kocgen"
TEMPLATE = ROOT / "template" / "sg13g2.tmpl"
C2_1 = ROOT / "cells" / "C2_1" / "C2_1.cell"
MUTEX2_1 = ROOT / "cells" / "MUTEX2_1" / "MUTEX2_1.cell"
REFUSED = ROOT / "tests" / "cases" / "refused"

# A refusal comes before placing: well inside MUTEX2_1's few minutes of routing
AT_ONCE_S = 20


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


def test_refused_cell_file_keeps_earlier_outputs(built, tmp_path):
    out = fresh_copy(built, tmp_path)
    before = snapshot(out)
    r = kocgen(out, ROOT / "tests" / "cases" / "refused" / "state_named_n1.cell")
    assert r.returncode == 1
    assert "derived internal net" in r.stderr
    assert len(outputs(out, "C2_1")) == 4 and snapshot(out) == before


def test_garbled_cell_file_keeps_earlier_outputs(built, tmp_path):
    out = fresh_copy(built, tmp_path)
    before = snapshot(out)
    garbled = tmp_path / "C2_1.cell"
    garbled.write_text(C2_1.read_text() + "wn = = 3\n")
    r = kocgen(out, garbled)
    assert r.returncode == 1
    assert snapshot(out) == before


def test_cell_that_fails_to_route_keeps_no_placement(built, tmp_path):
    out = fresh_copy(built, tmp_path)
    case = tmp_path / "starved.cell"
    case.write_text(C2_1.read_text().replace('cell  = "C2_1"', 'cell  = "STARVED"').replace("rlimit = 64000000", "rlimit = 4000"))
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


def snapshot(folder):
    """Every file under the folder, with its bytes."""
    return {p.relative_to(folder): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


def earlier_outputs(out, cell):
    """Stand-ins for a previous run's outputs of the cell."""
    for rel in (f"gds/{cell}.gds", f"lef/{cell}.lef", f"annotated/{cell}.cdl", f"kocgen/{cell}/place.txt",
                f"kocgen/{cell}/route.txt"):
        (out / rel).parent.mkdir(parents=True, exist_ok=True)
        (out / rel).write_text(f"{rel} of an earlier run\n")


def run_timed(args, **kwargs):
    print(" ".join(Path(a).name if "/" in str(a) else str(a) for a in args))
    start = time.monotonic()
    r = subprocess.run([str(a) for a in args], capture_output=True, text=True, timeout=600, **kwargs)
    return r, time.monotonic() - start


REFUSED_CASES = [
    ("pun_source_twice", 10, "stage x: a mirror pull-up takes VDD as its source"),
    ("pun_source_later", 18, "stage G1: pun_source o2 is a later stage (cycle between stages; list it under feedback"),
    ("feedback_no_stage", 10, "stage x: feedback zz is no stage's output"),
    ("probe_series_net", 4, "probe n1 is a net inside a series stack"),
    ("wn_nan", 10, "wn = nan is not a number"),
    ("wp_inf", 11, "wp = inf is not a finite number"),
    ("parallel_repeat", 8, "stage x: pdn holds A twice in parallel"),
    ("rlimit_over_z3", 28, "place.rlimit = 9223372036854775807 is over 4294967295, the most that z3 takes"),
    ("long_cell_name", 2, 'cell name "CCCCCCCCCCCCCCCC..." is 300 characters long, over the 200 that kocgen takes'),
]


@pytest.mark.parametrize("case,line,message", REFUSED_CASES, ids=[c[0] for c in REFUSED_CASES])
def test_refused_cell_file_names_its_line(built, tmp_path, case, line, message):
    out = fresh_copy(built, tmp_path)
    path = REFUSED / f"{case}.cell"
    name = re.search(r'^cell\s*=\s*"(\w+)"', path.read_text(), re.M).group(1)
    if len(name) <= 200:
        earlier_outputs(out, name)
    before = snapshot(out)
    r, took = run_timed([KOCGEN, "--template", TEMPLATE, "--out", out, path])
    assert r.returncode == 1, r.stderr
    assert r.stderr.startswith(f"kocgen: {path}:{line}: {message}"), r.stderr
    assert took < AT_ONCE_S
    assert snapshot(out) == before


def test_folder_given_as_the_cell_file(built, tmp_path):
    out = fresh_copy(built, tmp_path)
    before = snapshot(out)
    r = kocgen(out, C2_1.parent)
    assert r.returncode == 1
    assert r.stderr == f"kocgen: {C2_1.parent}: is a folder, not a cell file\n"
    assert snapshot(out) == before


def test_missing_cell_file(built, tmp_path):
    out = fresh_copy(built, tmp_path)
    before = snapshot(out)
    r = kocgen(out, tmp_path / "nothing.cell")
    assert r.returncode == 1
    assert r.stderr == f"kocgen: {tmp_path / 'nothing.cell'}: cannot open the cell file\n"
    assert snapshot(out) == before


@pytest.mark.parametrize("option,wanted", [("--out", "a folder"), ("--template", "a file")])
def test_option_without_its_value(tmp_path, option, wanted):
    earlier_outputs(tmp_path / "build", "C2_1")
    before = snapshot(tmp_path)
    for args in ([C2_1, option], [option, "--place-only", C2_1]):
        r, _ = run_timed([KOCGEN, *args], cwd=tmp_path)
        assert r.returncode == 2
        assert r.stderr == f"kocgen: {option} needs a value ({wanted})\n"
    assert snapshot(tmp_path) == before


def test_out_naming_a_file(tmp_path):
    target = tmp_path / "outputs"
    target.write_text("a file, not a folder\n")
    r, took = run_timed([KOCGEN, "--template", TEMPLATE, "--out", target, MUTEX2_1])
    assert r.returncode == 1
    assert r.stderr == f"kocgen: {target}: is a file, not a folder for the outputs\n"
    assert took < AT_ONCE_S
    assert target.read_text() == "a file, not a folder\n"


def test_read_only_output_folder():
    # Root writes through a read-only mode, so root runs kocgen as nobody; the folder sits where
    # nobody can reach it
    folder = Path(tempfile.mkdtemp(prefix="kocgen_read_only_", dir="/tmp"))
    try:
        folder.chmod(0o755)
        out = folder / "out"
        earlier_outputs(out, "MUTEX2_1")
        before = snapshot(out)
        for path in [out, *[p for p in out.rglob("*") if p.is_dir()]]:
            path.chmod(0o555)
        command = [KOCGEN, "--template", TEMPLATE, "--out", out, MUTEX2_1]
        if os.geteuid() == 0:
            command = ["setpriv", "--reuid=65534", "--regid=65534", "--clear-groups", *command]
        r, took = run_timed(command)
        assert r.returncode == 1, r.stderr
        assert r.stderr == f"kocgen: {out}: the output folder is not writable (Permission denied)\n"
        assert took < AT_ONCE_S
        assert snapshot(out) == before
    finally:
        for path in [folder, *folder.rglob("*")]:
            if path.is_dir():
                path.chmod(0o755)
        shutil.rmtree(folder)


def test_concurrent_runs_of_one_cell_take_turns(tmp_path):
    out = tmp_path / "out"
    command = [str(KOCGEN), "--template", str(TEMPLATE), "--out", str(out), "--place-only", str(C2_1)]
    pairs = 50
    print(f"{pairs} pairs of kocgen --place-only C2_1 into one folder")
    with ThreadPoolExecutor(max_workers=2) as pool:
        for pair in range(pairs):
            runs = list(pool.map(lambda _: subprocess.run(command, capture_output=True, text=True, timeout=120), range(2)))
            for r in runs:
                assert r.returncode == 0, f"pair {pair}: {r.stderr}"
                assert r.stderr == ""
            assert (out / "kocgen" / "C2_1" / "place.txt").is_file(), f"pair {pair}"
            assert (out / "annotated" / "C2_1.cdl").is_file(), f"pair {pair}"
    assert not (out / ".partial").exists()


@pytest.fixture(scope="module")
def mutex_place_s(tmp_path_factory):
    """How long MUTEX2_1 takes to place here, so that a signal can be aimed at its routing."""
    r, took = run_timed([KOCGEN, "--template", TEMPLATE, "--out", tmp_path_factory.mktemp("placed"), "--place-only",
                         MUTEX2_1])
    assert r.returncode == 0, r.stderr
    print(f"MUTEX2_1 places in {took:.1f} s")
    return took


@pytest.mark.parametrize("sent", [signal.SIGINT, signal.SIGTERM], ids=["SIGINT", "SIGTERM"])
def test_interrupt_while_routing_keeps_earlier_outputs(tmp_path, mutex_place_s, sent):
    out = tmp_path / "out"
    earlier_outputs(out, "MUTEX2_1")
    before = snapshot(out)
    run = subprocess.Popen([str(KOCGEN), "--template", str(TEMPLATE), "--out", str(out), str(MUTEX2_1)],
                           stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    time.sleep(mutex_place_s + 2)
    assert run.poll() is None, "MUTEX2_1 finished before the signal"
    print(f"{sent.name} after {mutex_place_s + 2:.1f} s")
    run.send_signal(sent)
    start = time.monotonic()
    _, stderr = run.communicate(timeout=60)
    print(f"kocgen stopped {time.monotonic() - start:.2f} s later")
    assert run.returncode == 128 + sent
    assert stderr == f"kocgen: interrupted ({sent.name}) before MUTEX2_1 was finished; its earlier outputs are kept\n"
    assert snapshot(out) == before
    assert not (out / ".partial").exists()
