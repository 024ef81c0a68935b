"""Yosys and OpenSTA on the committed Liberty"""
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char.cells import CELLS  # noqa: E402

LIBS = {corner: ROOT / "views" / "lib" / f"kocgen_{corner}.lib" for corner in ("typ_1p20V_25C", "slow_1p08V_125C")}
TIMEOUT = 120

# Read as ORFS synthesis does, every cell as a black box and then a white box of each cell whose
# outputs all have a function
YOSYS_READS = {
    "plain": ["read_liberty {lib}"],
    "library": ["read_liberty -lib {lib}"],
    "orfs": ["read_liberty -overwrite -setattr liberty_cell -lib {lib}",
             "read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses {lib}"],
}
OUTPUT_NODE = re.compile(r'^(\s*)(?:state_)?function : "(IQ|G1Q|G2Q)";$', re.M)
OUTPUTS = sum(len(cell.outputs) for cell in CELLS.values())


def run(command, tool):
    """Exit code and merged output of a tool, or a problem when it cannot run."""
    if shutil.which(tool) is None:
        return None, f"{tool} is not on PATH"
    print(f"ran: {shlex.join(command)}")
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return None, f"{tool} did not finish in {TIMEOUT} s"
    for line in done.stdout.splitlines():
        print(f"  {line}")
    return done, None


def verdict(problems):
    print("found: " + ("clean" if not problems else "; ".join(problems)))
    return problems


def yosys_problems(lib, read, folder):
    """What is wrong with Yosys's read of a Liberty, empty when it is clean: a non-zero exit, any
    printed line (quiet Yosys prints only warnings and errors), or a cell set other than the library's."""
    listing = Path(folder) / f"yosys_{read}.ports"
    listing.unlink(missing_ok=True)
    script = "; ".join(step.format(lib=lib) for step in YOSYS_READS[read]) + f"; select -write {listing} =*"
    done, problem = run(["yosys", "-q", "-p", script], "yosys")
    if problem:
        return verdict([problem])

    problems = [f"printed {line.strip()!r}" for line in done.stdout.splitlines() if line.strip()]
    if done.returncode != 0:
        problems.append(f"exit code {done.returncode}")
    elif not listing.exists():
        problems.append("no port listing was written")
    else:
        modules = {line.split("/")[0] for line in listing.read_text().split()}
        if modules != set(CELLS):
            problems.append(f"modules {sorted(modules)}, the library has {sorted(CELLS)}")
    return verdict(problems)


def sta_problems(lib, folder):
    """What is wrong with OpenSTA's read of a Liberty, empty when it is clean: a non-zero exit, a
    warning, an error or any line but the cell list, or a cell set other than the library's."""
    script = Path(folder) / "read.tcl"
    script.write_text(f"read_liberty {{{lib}}}\n"
                      'foreach cell [get_lib_cells */*] { puts "cell [get_name $cell]" }\n')
    done, problem = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], "sta")
    if problem:
        return verdict([problem])

    problems, cells = [], set()
    for line in done.stdout.splitlines():
        m = re.fullmatch(r"cell (\S+)", line.strip())
        if m:
            cells.add(m.group(1))
        elif line.strip():
            problems.append(f"printed {line.strip()!r}")
    if done.returncode != 0:
        problems.append(f"exit code {done.returncode}")
    elif cells != set(CELLS):
        problems.append(f"cells {sorted(cells)}, the library has {sorted(CELLS)}")
    return verdict(problems)


# Committed files

# Listed miss: a plain read builds a white box of every cell and stops with "Missing function on
# output Y of cell C2_1", since a statetable output has no combinational function to give it
PLAIN = pytest.param("plain", marks=pytest.mark.xfail(strict=True, reason="listed miss: Yosys wants a "
                                                      "function on every output it builds as logic"))


@pytest.mark.parametrize("read", [PLAIN, "library", "orfs"])
@pytest.mark.parametrize("corner", sorted(LIBS))
def test_yosys_reads_the_library(tmp_path, corner, read):
    assert yosys_problems(LIBS[corner], read, tmp_path) == []


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_opensta_reads_the_library(tmp_path, corner):
    assert sta_problems(LIBS[corner], tmp_path) == []


# Bad copies

def write_copy(tmp_path, corner, text):
    path = tmp_path / f"bad_{corner}.lib"
    path.write_text(text)
    return path


def old_form(text):
    """Each output's node in function, the form that Yosys cannot resolve."""
    garbled = OUTPUT_NODE.sub(r'\1function : "\2";', text)
    assert len(re.findall(r'^\s*function : "(?:IQ|G1Q|G2Q)";$', garbled, re.M)) == OUTPUTS
    assert "state_function" not in garbled
    return garbled


SYNTAX = {
    "attribute without a colon": lambda t: t.replace("direction : input;", "direction input;", 1),
    "library never closed": lambda t: t[:t.rindex("}")],
}


# A read of black boxes alone cannot tell the two forms apart, so only the reads that build white
# boxes are tried
@pytest.mark.parametrize("read", ["plain", "orfs"])
@pytest.mark.parametrize("corner", sorted(LIBS))
def test_the_old_form_fails_yosys(tmp_path, corner, read):
    path = write_copy(tmp_path, corner, old_form(LIBS[corner].read_text()))
    problems = yosys_problems(path, read, tmp_path)
    assert any("Can't resolve wire name IQ in C2_1" in p for p in problems)


@pytest.mark.parametrize("case", sorted(SYNTAX))
@pytest.mark.parametrize("corner", sorted(LIBS))
def test_a_syntax_error_fails_both(tmp_path, corner, case):
    text = LIBS[corner].read_text()
    garbled = SYNTAX[case](text)
    assert garbled != text
    path = write_copy(tmp_path, corner, garbled)
    for read in YOSYS_READS:
        assert any("syntax error" in p.lower() for p in yosys_problems(path, read, tmp_path))
    assert any("syntax error" in p.lower() for p in sta_problems(path, tmp_path))


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_a_warning_fails_opensta(tmp_path, corner):
    text = LIBS[corner].read_text()
    garbled = text.replace("timing_sense : positive_unate;", "timing_sense : positive_unat;", 1)
    assert garbled != text
    problems = sta_problems(write_copy(tmp_path, corner, garbled), tmp_path)
    assert any("unknown timing_sense positive_unat" in p for p in problems)


# A black-box read takes any cell name, so only the list of cells tells this copy apart
@pytest.mark.parametrize("corner", sorted(LIBS))
def test_a_renamed_cell_fails_both(tmp_path, corner):
    text = LIBS[corner].read_text()
    garbled = text.replace("cell (C2_1)", "cell (C2_9)")
    assert garbled != text
    path = write_copy(tmp_path, corner, garbled)
    assert any("C2_9" in p for p in yosys_problems(path, "library", tmp_path))
    assert any("C2_9" in p for p in sta_problems(path, tmp_path))


def test_a_missing_file_fails_both(tmp_path):
    path = tmp_path / "none.lib"
    for read in YOSYS_READS:
        assert yosys_problems(path, read, tmp_path)
    assert sta_problems(path, tmp_path)


@pytest.mark.parametrize("tool", ["yosys", "sta"])
def test_a_missing_tool_fails(tmp_path, monkeypatch, tool):
    monkeypatch.setenv("PATH", str(tmp_path))
    lib = LIBS["typ_1p20V_25C"]
    problems = yosys_problems(lib, "library", tmp_path) if tool == "yosys" else sta_problems(lib, tmp_path)
    assert problems == [f"{tool} is not on PATH"]
