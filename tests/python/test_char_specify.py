"""Specify delays from the Liberty tables"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import libread, specify  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char"


def near(value, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any two values in ps, fF or fJ."""
    return pytest.approx(value, rel=rel, abs=0)


@pytest.fixture(scope="module")
def lib():
    # Entry [i][j] of table N reads N.ij
    return libread.read(CASES / "specify.lib")


def model(cell):
    return (CASES / f"{cell}.v").read_text()


# Delays at the chosen point

def test_the_point_is_the_second_slew_and_second_load(lib):
    assert (specify.SLEW_INDEX, specify.LOAD_INDEX) == (1, 1)
    assert specify.delays(lib, "ACP2_1")[("A", "Y")]["rise"] == near(10.11)


@pytest.mark.parametrize("slew, load, rise", [(2, 0, 10.20), (0, 2, 10.02), (2, 1, 10.21)])
def test_a_swapped_index_shows(lib, monkeypatch, slew, load, rise):
    monkeypatch.setattr(specify, "SLEW_INDEX", slew)
    monkeypatch.setattr(specify, "LOAD_INDEX", load)
    assert specify.delays(lib, "ACP2_1")[("A", "Y")]["rise"] == near(rise)


def test_the_greater_of_two_side_states_in_either_order(lib):
    got = specify.delays(lib, "MUTEX2_1")
    # R1 => G1 falls under !R2 (2.11) and under R2 (3.11); R2 => G2 under R1 (6.11) and under !R1 (5.11)
    assert got[("R1", "G1")] == {"rise": near(1.11), "fall": near(3.11)}
    assert got[("R2", "G2")] == {"rise": near(7.11), "fall": near(6.11)}
    assert specify.delays(lib, "ACP2_1")[("A", "Y")]["fall"] == near(12.11)


def test_an_edge_with_no_table_is_none(lib):
    got = specify.delays(lib, "MUTEX2_1")
    assert got[("R2", "G1")] == {"rise": near(4.11), "fall": None}
    assert got[("R1", "G2")] == {"rise": near(8.11), "fall": None}


def test_checks_are_no_paths(lib):
    got = specify.delays(lib, "C2R_1")
    assert set(got) == {("A", "Y"), ("B", "Y"), ("R", "Y")}
    assert got[("R", "Y")] == {"rise": near(26.11), "fall": near(25.11)}


def test_a_cell_missing_from_the_liberty_fails(lib):
    with pytest.raises(libread.LibertyError, match="no cell \\(C2_1\\)"):
        specify.delays(lib, "C2_1")


# Filling the model

def test_every_path_is_filled(lib):
    text = specify.fill(model("MUTEX2_1"), specify.delays(lib, "MUTEX2_1"), "MUTEX2_1")
    assert "    (R1 => G1) = (1.1100, 3.1100);\n" in text
    assert "    (R2 => G2) = (7.1100, 6.1100);\n" in text
    assert "  assign G1 = R1 & ~G2;\n" in text and text.endswith("endmodule\n")


def test_a_rise_only_arc_copies_the_rise_into_the_fall(lib):
    text = specify.fill(model("MUTEX2_1"), specify.delays(lib, "MUTEX2_1"), "MUTEX2_1")
    assert "    (R2 => G1) = (4.1100, 4.1100);\n" in text
    assert "    (R1 => G2) = (8.1100, 8.1100);\n" in text
    text = specify.fill(model("ACP2_1"), specify.delays(lib, "ACP2_1"), "ACP2_1")
    assert "    (B => Y) = (13.1100, 13.1100);\n" in text


def test_a_fall_only_arc_copies_the_fall_into_the_rise():
    table = {("A", "Y"): {"rise": 0.5, "fall": 0.25}, ("B", "Y"): {"rise": None, "fall": 0.125}}
    text = specify.fill(model("ACP2_1"), table, "ACP2_1")
    assert "    (B => Y) = (0.1250, 0.1250);\n" in text


def test_a_model_path_with_no_liberty_arc_fails(lib):
    text = model("ACP2_1").replace("    (B => Y) = (0.0, 0.0);\n", "    (B => Y) = (0.0, 0.0);\n    (A => Z) = (0.0, 0.0);\n")
    with pytest.raises(specify.SpecifyError, match="ACP2_1: no Liberty arc for \\(A => Z\\)"):
        specify.fill(text, specify.delays(lib, "ACP2_1"), "ACP2_1")


def test_a_liberty_arc_with_no_model_path_fails(lib):
    text = model("MUTEX2_1").replace("    (R2 => G1) = (0.0, 0.0);\n", "")
    with pytest.raises(specify.SpecifyError, match="MUTEX2_1: the model has no path for R2 => G1"):
        specify.fill(text, specify.delays(lib, "MUTEX2_1"), "MUTEX2_1")


def test_a_model_with_no_specify_block_fails(lib):
    text = model("ACP2_1").replace("  specify\n", "").replace("  endspecify\n", "")
    with pytest.raises(specify.SpecifyError, match="no specify block"):
        specify.fill(text, specify.delays(lib, "ACP2_1"), "ACP2_1")


def test_a_specify_line_that_is_no_plain_path_fails(lib):
    text = model("MUTEX2_1").replace("    (R1 => G1) = (0.0, 0.0);\n",
                                     "    (R1 => G1) = (0.0, 0.0);\n    if (R2) (R1 => G1) = (0.0, 0.0);\n")
    with pytest.raises(specify.SpecifyError):
        specify.fill(text, specify.delays(lib, "MUTEX2_1"), "MUTEX2_1")


def test_an_arc_with_no_delay_table_fails():
    table = {("A", "Y"): {"rise": 0.5, "fall": 0.25}, ("B", "Y"): {"rise": None, "fall": None}}
    with pytest.raises(specify.SpecifyError):
        specify.fill(model("ACP2_1"), table, "ACP2_1")


# Command

def test_main_fills_the_models_in_place(tmp_path, capsys):
    folder = tmp_path / "MUTEX2_1"
    folder.mkdir()
    (folder / "MUTEX2_1.v").write_text(model("MUTEX2_1"))
    assert specify.main(["MUTEX2_1", "--lib", str(CASES / "specify.lib"), "--models", str(tmp_path)]) == 0
    assert "(R1 => G1) = (1.1100, 3.1100);" in (folder / "MUTEX2_1.v").read_text()
    assert "specify: " in capsys.readouterr().out


def test_main_fails_on_a_missing_model(tmp_path, capsys):
    assert specify.main(["ACP2_1", "--lib", str(CASES / "specify.lib"), "--models", str(tmp_path)]) == 1
    assert "specify: " in capsys.readouterr().err
