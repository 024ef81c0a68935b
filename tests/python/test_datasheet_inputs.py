"""Bad inputs of the datasheet writer: a values.csv row that is short, long or holds an open
quote, a file with no header or column, and a cell's datasheet.toml that is missing or garbled.
Each stops the writer with the file and line, and no page is written."""
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tools" / "datasheet" / "datasheet.py"
LIBS = ROOT / "tests" / "cases" / "liberty"
VALUES = ROOT / "tests" / "cases" / "datasheet" / "values.csv"
KIT_DRIVER = ROOT / "tests" / "cases" / "datasheet" / "kit_driver.csv"
HEADER = "row,where,value,unit,netlist"
GOOD = "keeper_margin_C2_1,typ_1p20V_25C,3.6455,x,layout"


def run(tmp_path, values, cell="C2_1"):
    out = tmp_path / f"{cell}.md"
    command = [sys.executable, str(SCRIPT), cell, "--lib-dir", str(LIBS), "--values", str(values),
               "--kit-driver", str(KIT_DRIVER), "--out", str(out)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120), out


def values_with(tmp_path, *lines):
    """The test values.csv with its first C2_1 row replaced by the given lines."""
    text = VALUES.read_text()
    assert GOOD + "\n" in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(GOOD + "\n", "".join(line + "\n" for line in lines), 1))
    return path


def refused(r, out, message):
    lines = r.stderr.strip().splitlines()
    assert r.returncode == 1, r.stderr
    assert len(lines) == 1 and message in lines[0], r.stderr
    assert "Traceback" not in r.stderr
    assert not out.exists()


# values.csv

@pytest.mark.parametrize("line,message", [
    ("keeper_margin_C2_1,typ_1p20V_25C,3.6455", "values.csv:2: 3 fields for 5 columns"),
    ("keeper_margin_C2_1,typ_1p20V_25C,3.6455,x", "values.csv:2: 4 fields for 5 columns"),
    ("keeper_margin_C2_1", "values.csv:2: 1 fields for 5 columns"),
    ("keeper_margin_C2_1,typ_1p20V_25C,3.6455,x,layout,extra", "values.csv:2: 6 fields for 5 columns"),
    ('keeper_margin_C2_1,typ_1p20V_25C,"3.6455,x,layout', "values.csv:2: a quoted field is never closed"),
    ('"keeper_margin_C2_1,typ_1p20V_25C,3.6455,x,layout', "values.csv:2: a quoted field is never closed"),
    ('keeper_margin_C2_1,typ_1p20V_25C,"3.6"455,x,layout', "values.csv:2: ',' expected after '\"'"),
    ("keeper_margin_C2_1,typ_1p20V_25C,3.6.455,x,layout", "values.csv:2: keeper_margin_C2_1 at typ_1p20V_25C: "
                                                          "'3.6.455' is no number"),
])
def test_a_bad_row_is_refused_with_its_line(tmp_path, line, message):
    r, out = run(tmp_path, values_with(tmp_path, line))
    refused(r, out, message)


def test_an_open_quote_on_another_cells_row_still_stops_the_page(tmp_path):
    path = values_with(tmp_path, GOOD, 'keeper_margin_C2R_1,typ_1p20V_25C,"4.1,x,layout')
    r, out = run(tmp_path, path)
    refused(r, out, "values.csv:3: a quoted field is never closed")


def test_a_quoted_field_that_closes_reads(tmp_path):
    path = values_with(tmp_path, 'keeper_margin_C2_1,typ_1p20V_25C,3.6455,x,"layout, extracted"')
    r, out = run(tmp_path, path)
    assert r.returncode == 0, r.stderr
    assert "| typ_1p20V_25C | 3.6455x | layout, extracted |" in out.read_text()


@pytest.mark.parametrize("text,message", [
    ("", "values.csv: no header"),
    ("\n\n", "values.csv: no header"),
    (HEADER + "\n", "values.csv: no row keeper_margin_C2_1"),
    ("row,where,value,netlist\n" + "keeper_margin_C2_1,typ_1p20V_25C,3.6455,layout\n", "values.csv:1: no column unit"),
    ('row,where,"value,unit,netlist\n', "values.csv:1: a quoted field is never closed"),
])
def test_a_file_without_its_header_or_rows_is_refused(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    r, out = run(tmp_path, path)
    refused(r, out, message)


def test_a_values_file_that_is_no_text_is_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_bytes(b"\xff\xfe\x00row")
    r, out = run(tmp_path, path)
    refused(r, out, "values.csv: cannot read")


# The cell's own texts

@pytest.fixture()
def datasheet(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "ROOT", tmp_path)
    (tmp_path / "cells" / "C2_1").mkdir(parents=True)
    return module


def texts_file(tmp_path, text):
    (tmp_path / "cells" / "C2_1" / "datasheet.toml").write_text(text)


ABOUT = 'about = "C2_1 is a C-element."\npower_up = "Drive A and B low."\n'


def test_texts_with_one_figure_and_no_kit_read(tmp_path, datasheet):
    texts_file(tmp_path, ABOUT + 'figures = ["keeper_margin_C2_1"]\n')
    assert datasheet.texts("C2_1") == {"about": "C2_1 is a C-element.", "power_up": "Drive A and B low.",
                                       "figures": ["keeper_margin_C2_1"], "kit": None}


@pytest.mark.parametrize("text,message", [
    (ABOUT + "figures = []\n", "figures must be a list of names"),
    (ABOUT + 'figures = ["keeper_margin_C2_1", ""]\n', "figures must be a list of names"),
    (ABOUT + 'figures = ["keeper_margin_C2_1"]\nkit = []\n', "kit must be a list of names"),
    (ABOUT + 'figures = "keeper_margin_C2_1"\n', "figures must be a list of names"),
    ('about = 3\npower_up = "Drive A and B low."\nfigures = ["f"]\n', "about must be a text"),
    ('power_up = "Drive A and B low."\nfigures = ["f"]\n', "no about"),
    (ABOUT, "no figures"),
    (ABOUT + 'figures = ["f"]\nabuot = "typo"\n', "unknown key abuot"),
    (ABOUT + 'figures = ["f"]\nkit = [nand2_1]\n', "(at line 4, column 11)"),
])
def test_garbled_texts_are_refused(tmp_path, datasheet, text, message):
    texts_file(tmp_path, text)
    with pytest.raises(datasheet.DatasheetError, match="^cells/C2_1/datasheet.toml: .*" + re.escape(message)):
        datasheet.texts("C2_1")


def test_missing_texts_are_refused(datasheet):
    with pytest.raises(datasheet.DatasheetError, match="^cells/C2_1/datasheet.toml: cannot read"):
        datasheet.texts("C2_1")


@pytest.mark.parametrize("figure", ["nokit_margin_C2_1", "keeper_margin_C2R_1"])
def test_a_figure_of_no_known_kind_is_refused(datasheet, figure):
    with pytest.raises(datasheet.DatasheetError, match=f"C2_1: figure {figure} is of no kind the page describes"):
        datasheet.signoff_section(VALUES, "C2_1", [figure])
