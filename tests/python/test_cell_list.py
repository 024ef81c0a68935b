"""One list of cells: `[library] cells` of signoff/kocgen.toml. Every listed cell has its folder,
files and characterisation entry; the Makefile, char/, the datasheet writer, the block's config
and scripts read the same list, and the block instantiates every cell. A cell folder that is not
listed, and a missing or garbled list or entry, fail."""
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "block"))
from char import cells, library  # noqa: E402

NAMES = library.cells()
CELL_FILES = ["{name}.cell", "{name}.cdl", "{name}.v", "char.py", "datasheet.toml"]
LIST_LINE = re.compile(r"^cells = .*$", re.M)


def folder_problems(root, names):
    """Files a listed cell's folder lacks, and every cell folder that is not listed."""
    problems = []
    for name in names:
        for pattern in CELL_FILES:
            path = Path("cells") / name / pattern.format(name=name)
            if not (root / path).is_file():
                problems.append(f"{path} is missing")
    for folder in sorted((root / "cells").iterdir()):
        if folder.is_dir() and folder.name not in names:
            problems.append(f"cells/{folder.name}/ is not in [library] cells")
    return problems


def copy_cells(tmp_path):
    for name in NAMES:
        shutil.copytree(ROOT / "cells" / name, tmp_path / "cells" / name)
    return tmp_path


def make(*args, cwd=ROOT):
    return subprocess.run(["make", "-s", "--no-print-directory", *args], cwd=cwd, capture_output=True, text=True,
                          timeout=60)


def config_with(tmp_path, line):
    """signoff/kocgen.toml with its [library] cells line replaced."""
    text = (ROOT / "signoff" / "kocgen.toml").read_text()
    assert len(LIST_LINE.findall(text)) == 1
    path = tmp_path / "signoff" / "kocgen.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(LIST_LINE.sub(lambda _: line, text))
    return path


GARBLED_LISTS = [
    ('cells = ["C2_1", ', "Invalid value"),
    ('cells = "C2_1 C2R_1"', "is not a list of cell names"),
    ("cells = []", "is not a list of cell names"),
    ('cells = ["C2_1", "C2 R_1"]', "holds 'C2 R_1', which is not a cell name"),
    ('cells = ["C2_1", "C2_1"]', "lists C2_1 twice"),
    ('cellz = ["C2_1"]', "no [library] cells"),
]


# The list itself

def test_the_list_is_the_four_built_cells_in_order():
    assert NAMES == ["C2_1", "C2R_1", "ACP2_1", "MUTEX2_1"]


@pytest.mark.parametrize("line,message", GARBLED_LISTS)
def test_a_garbled_list_fails(tmp_path, line, message):
    with pytest.raises(library.LibraryError, match=re.escape(message)):
        library.cells(config_with(tmp_path, line))


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(library.LibraryError, match="kocgen.toml: cannot read"):
        library.cells(tmp_path / "kocgen.toml")


# Cell folders

def test_every_listed_cell_has_its_folder_and_no_folder_is_unlisted():
    assert folder_problems(ROOT, NAMES) == []


def test_a_cell_folder_that_is_not_listed_fails(tmp_path):
    root = copy_cells(tmp_path)
    (root / "cells" / "NOCELL_1").mkdir()
    (root / "cells" / "NOCELL_1" / "NOCELL_1.cell").write_text('cell = "NOCELL_1"\n')
    assert folder_problems(root, NAMES) == ["cells/NOCELL_1/ is not in [library] cells"]


@pytest.mark.parametrize("pattern", CELL_FILES)
def test_a_listed_cell_without_one_of_its_files_fails(tmp_path, pattern):
    root = copy_cells(tmp_path)
    (root / "cells" / "ACP2_1" / pattern.format(name="ACP2_1")).unlink()
    assert folder_problems(root, NAMES) == [f"cells/ACP2_1/{pattern.format(name='ACP2_1')} is missing"]


# Characterisation entries

def test_the_characterisation_entries_are_the_list():
    assert list(cells.CELLS) == NAMES
    assert [cell.name for cell in cells.CELLS.values()] == NAMES
    assert cells.load_all() == cells.CELLS


def entry(tmp_path, text, name="C2_1"):
    path = tmp_path / "cells" / name / "char.py"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.mark.parametrize("text,message", [
    ("from char.cells import Cell\n\nC2_1 = Cell(\n", r"char\.py:3: '\(' was never closed"),
    ("from char.cells import Cell\n\nC2_1 = Cell(name='C2_1')\n", r"char\.py:3: TypeError: "),
    ("from char.cells import Cell\n\n\nC2_1 = Step('A', 1)\n", r"char\.py:4: NameError: name 'Step'"),
    ("C2_1 = 3\n", r"char\.py: defines no C2_1 = Cell\(\.\.\.\)"),
    ("C2R_1 = 3\n", r"char\.py: defines no C2_1 = Cell\(\.\.\.\)"),
    ("from char.cells import CELLS\n\nC2_1 = CELLS['C2R_1']\n", r"char\.py: C2_1 is named 'C2R_1'"),
])
def test_a_garbled_entry_fails_with_its_file_and_line(tmp_path, text, message):
    entry(tmp_path, text)
    with pytest.raises(cells.CellError, match=message):
        cells.load("C2_1", tmp_path)


def test_a_listed_cell_without_an_entry_fails(tmp_path):
    config = config_with(tmp_path, 'cells = ["C2_1", "NOCELL_1"]')
    shutil.copytree(ROOT / "cells" / "C2_1", tmp_path / "cells" / "C2_1")
    with pytest.raises(cells.CellError, match=r"cells/NOCELL_1/char\.py: no characterisation entry of NOCELL_1"):
        cells.load_all(config, tmp_path)


def test_a_copied_entry_loads_as_the_committed_one(tmp_path):
    config = config_with(tmp_path, 'cells = ["MUTEX2_1"]')
    shutil.copytree(ROOT / "cells" / "MUTEX2_1", tmp_path / "cells" / "MUTEX2_1")
    assert cells.load_all(config, tmp_path) == {"MUTEX2_1": cells.CELLS["MUTEX2_1"]}


# Makefile

def test_the_makefile_reads_the_list():
    r = make("-f", "Makefile", "print-CELLS")
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() == NAMES


def test_every_makefile_loop_takes_every_cell():
    r = make("-n", "datasheets-check")
    assert r.returncode == 0, r.stderr
    assert re.findall(r"datasheet\.py (\w+)", r.stdout) == NAMES
    assert re.findall(r"diff -u cells/(\w+)/", r.stdout) == NAMES
    r = make("print-LIBS")
    assert r.returncode == 0 and r.stdout.split() == ["build/lib/kocgen_typ_1p20V_25C.lib",
                                                     "build/lib/kocgen_slow_1p08V_125C.lib"]


def copy_reader(tmp_path, makefile):
    shutil.copy(ROOT / makefile, tmp_path / makefile)
    (tmp_path / "char").mkdir()
    shutil.copy(ROOT / "char" / "library.py", tmp_path / "char" / "library.py")


@pytest.mark.parametrize("line,message", GARBLED_LISTS)
def test_the_makefile_stops_on_a_garbled_list(tmp_path, line, message):
    config_with(tmp_path, line)
    copy_reader(tmp_path, "Makefile")
    r = make("print-CELLS", cwd=tmp_path)
    assert r.returncode != 0 and r.stdout == ""
    assert "library: signoff/kocgen.toml: " in r.stderr and message in r.stderr
    assert "no [library] cells read from signoff/kocgen.toml" in r.stderr


# The block

def block_config(config, cwd):
    """KOCGEN_CELLS and the lists made from it, as ORFS reads config.mk from its own folder."""
    show = "show:\n" + "".join(f"\t@echo '{v}=$({v})'\n" for v in
                               ("KOCGEN_CELLS", "ADDITIONAL_LEFS", "ADDITIONAL_GDS", "DONT_USE_CELLS"))
    r = subprocess.run(["make", "-s", "--no-print-directory", "-f", str(config), "-f", "-", "show"], cwd=cwd,
                       input=show, capture_output=True, text=True, timeout=60)
    return r, dict(line.split("=", 1) for line in r.stdout.splitlines())


def test_the_block_config_reads_the_list_from_another_folder(tmp_path):
    r, found = block_config(ROOT / "block" / "config.mk", tmp_path)
    assert r.returncode == 0, r.stderr
    assert found["KOCGEN_CELLS"].split() == NAMES
    assert found["ADDITIONAL_LEFS"].split() == [str(ROOT / "views" / "lef" / f"{n}.lef") for n in NAMES]
    assert found["ADDITIONAL_GDS"].split() == [str(ROOT / "build" / "gds" / f"{n}.gds") for n in NAMES]
    assert set(NAMES) <= set(found["DONT_USE_CELLS"].split())


@pytest.mark.parametrize("line,message", GARBLED_LISTS)
def test_the_block_config_stops_on_a_garbled_list(tmp_path, line, message):
    config_with(tmp_path, line)
    (tmp_path / "block").mkdir()
    copy_reader(tmp_path, "block/config.mk")
    r, _ = block_config(tmp_path / "block" / "config.mk", ROOT)
    assert r.returncode != 0 and message in r.stderr
    assert f"no [library] cells read from {tmp_path}/signoff/kocgen.toml" in r.stderr


def test_the_block_scripts_read_the_list():
    import sim
    import timing
    assert list(timing.KOCGEN_CELLS) == NAMES
    assert sim.cell_models(ROOT / "cells") == [ROOT / "cells" / n / f"{n}.v" for n in NAMES]


def test_the_block_instantiates_every_cell_and_no_other():
    design = (ROOT / "block" / "arbiter_pipeline.v").read_text()
    used = set(re.findall(r"^\s*(\w+)\s+\w+\s*\(", design, re.M)) - {"module"}
    for name in NAMES:
        assert name in used, f"{name} is not in the block"
    assert {u for u in used if not u.startswith("sg13g2_")} == set(NAMES)


# No second list

def test_no_other_file_lists_the_cells():
    pair = re.compile(r"\b(" + "|".join(NAMES) + r")\b[\"', ]+\b(" + "|".join(NAMES) + r")\b")
    files = [ROOT / "Makefile", ROOT / "block" / "config.mk", *(ROOT / "block").glob("*.py"),
             *(ROOT / "block").glob("*.tcl"), *(ROOT / "char").glob("*.py"), *(ROOT / "tools").rglob("*.py")]
    listed = [f"{path.relative_to(ROOT)}:{text[:m.start()].count(chr(10)) + 1}"
              for path in files for text in [path.read_text()] for m in pair.finditer(text)]
    assert listed == []


# The datasheet writer

def test_the_datasheet_writer_takes_the_list_and_has_every_cells_texts():
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet" / "datasheet.py"), "--help"],
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    assert re.search(r"\{([^}]*)\}", r.stdout).group(1).split(",") == NAMES
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name in NAMES:
        assert set(module.texts(name)) == set(module.TEXTS), name
