"""The Liberty reader (char/libread.py) on a small Liberty, on the kit's own, and on garbled
copies, each of which must fail with its file and line."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import libread  # noqa: E402

SMALL = ROOT / "tests" / "cases" / "liberty" / "small.lib"
KIT_LIB = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


def line_of(text, snippet):
    return text[:text.index(snippet)].count("\n") + 1


def test_groups_attributes_and_complex_attributes():
    library = libread.read(SMALL)
    assert library["kind"] == "library" and library["args"] == ["small"]
    assert library["attrs"]["time_unit"] == "1ns"
    assert library["complex"]["capacitive_load_unit"] == ["1", "pf"]
    assert [g["kind"] for g in library["groups"]] == ["lu_table_template", "power_lut_template", "cell"]

    cell = libread.find(library, "cell", "INV")
    assert cell["attrs"]["area"] == "3.6288"
    assert [p["args"] for p in libread.children(cell, "pin")] == [["A"], ["Y"]]
    y = libread.find(cell, "pin", "Y")
    assert y["attrs"]["direction"] == "output" and y["attrs"]["function"] == "!A"

    # The continued line joins into one value, without its backslash
    table = libread.find(cell, "statetable")["attrs"]["table"]
    assert "\\" not in table
    assert [row.split() for row in table.split(",")] == [["H", ":", "-", ":", "L"], ["L", ":", "-", ":", "H"]]


def test_table_from_its_template():
    y = libread.find(libread.find(libread.read(SMALL), "cell", "INV"), "pin", "Y")
    rise = libread.find(libread.find(y, "timing"), "cell_rise")
    first, second, values = libread.table(rise)
    assert first == [0.01, 0.1, 1.0] and second == [0.001, 0.1]
    assert values == [[0.011, 0.012], [0.021, 0.022], [0.031, 0.032]]


def test_own_index_overrides_the_template():
    y = libread.find(libread.find(libread.read(SMALL), "cell", "INV"), "pin", "Y")
    fall = libread.find(libread.find(y, "timing"), "cell_fall")
    first, second, values = libread.table(fall)
    assert first == [0.02, 0.2] and second == [0.001, 0.1]
    assert values[1][0] == 0.7


def test_one_index_table():
    a = libread.find(libread.find(libread.read(SMALL), "cell", "INV"), "pin", "A")
    power = libread.find(libread.find(a, "internal_power"), "rise_power")
    assert libread.table(power) == ([0.01, 0.1, 1.0], None, [[0.001, 0.002, 0.003]])


def test_numbers_and_find():
    assert libread.numbers("0.1, 0.2,0.3") == [0.1, 0.2, 0.3]
    with pytest.raises(ValueError):
        libread.numbers("0.1, x")
    with pytest.raises(libread.LibertyError, match=r"small\.lib:3: no cell \(NAND2\)"):
        libread.find(libread.read(SMALL), "cell", "NAND2")


def test_the_kit_liberty_reads():
    # sg13g2_nand2_1, A to Y, cell_rise at 0.0966 ns and 0.0234 pF: row 2, column 2 of its table
    library = libread.read(KIT_LIB)
    y = libread.find(libread.find(library, "cell", "sg13g2_nand2_1"), "pin", "Y")
    first, second, values = libread.table(libread.find(libread.find(y, "timing"), "cell_rise"))
    assert (first[1], second[1]) == (0.0966, 0.0234)
    assert values[1][1] == 0.129513


GARBLED = {
    "unclosed brace": (lambda t: t[:t.rindex("}")], "library (small) {", "is never closed"),
    "extra brace": (lambda t: t + "}\n", None, "closes no group"),
    "missing brace in a cell": (lambda t: t.replace("        }\n      }\n    }\n    statetable",
                                                    "        }\n      }\n    statetable"),
                                "library (small) {", "is never closed"),
    "neither attribute nor group": (lambda t: t.replace("direction : input;", "direction input;"),
                                    "direction input;", "neither an attribute nor a group"),
    "attribute without a semicolon": (lambda t: t.replace("nom_voltage : 1.2;", "nom_voltage : 1.2"),
                                      "nom_voltage : 1.2", "does not end in ';'"),
    "row too short": (lambda t: t.replace('"0.021, 0.022"', '"0.021"'),
                      "cell_rise (delay_3x2)", "row 2 holds 1 values for an index_2 of 2"),
    "row missing": (lambda t: t.replace('            "0.021, 0.022", \\\n', ""),
                    "cell_rise (delay_3x2)", "2 rows for an index_1 of 3"),
    "one index, one value too many": (lambda t: t.replace('"0.001, 0.002, 0.003"', '"0.001, 0.002, 0.003, 0.004"'),
                                      "rise_power (passive_3)", "4 values for an index of 3"),
    "value not a number": (lambda t: t.replace('"0.031, 0.032"', '"0.031, 0.03x"'),
                           "cell_rise (delay_3x2)", "could not convert"),
    "unknown template": (lambda t: t.replace("cell_rise (delay_3x2)", "cell_rise (delay_9x9)"),
                         "cell_rise (delay_9x9)", "names template delay_9x9"),
    "unclosed comment": (lambda t: t.replace("/* after a value */", "/* after a value"),
                         "/* after a value", "comment is never closed"),
    "unclosed string": (lambda t: t.replace('function : "!A";', 'function : "!A;'),
                        'function : "!A;', "string is never closed"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_liberty_fails_with_file_and_line(tmp_path, case):
    garble, at, message = GARBLED[case]
    text = garble(SMALL.read_text())
    assert text != SMALL.read_text()
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    line = line_of(text, at) if at else text.count("\n")
    with pytest.raises(libread.LibertyError) as caught:
        libread.read(path)
    assert f"{path}:{line}:" in str(caught.value)
    assert message in str(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(libread.LibertyError, match="cannot read"):
        libread.read(tmp_path / "none.lib")
