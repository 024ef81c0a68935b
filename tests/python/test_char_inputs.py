"""Bad inputs of the characterisation: a corner that is not locked, a missing, garbled or cut
netlist. Each is refused in one line that names the cause and the file, before any folder is
made, and earlier records stay as they were."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import characterise, extracted  # noqa: E402
from char.cells import CELLS  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
CORNER = "typ_1p20V_25C"


def netlist_text(cell="C2_1"):
    path = EXTRACTED / f"{cell}.spice"
    assert path.exists(), f"{path} is missing: run `make lib` first"
    return path.read_text()


def run(tmp_path, corner, netlist=None, cell="C2_1"):
    """characterise.py as make runs it, into tmp_path/records/CORNER/CELL.json."""
    out = tmp_path / "records" / corner / f"{cell}.json"
    command = [sys.executable, "-m", "char.characterise", cell, corner, "--out", str(out)]
    if netlist is not None:
        command += ["--netlist", str(netlist)]
    r = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    return r, out


def refused(r, *words):
    lines = r.stderr.strip().splitlines()
    assert r.returncode == 1, (r.returncode, r.stderr)
    assert len(lines) == 1, f"not one line: {r.stderr}"
    for word in words:
        assert word in lines[0], (word, lines[0])
    assert "Traceback" not in r.stderr and r.stdout == ""


def garbled(tmp_path, text, name="C2_1.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Corners

def test_a_corner_that_is_not_locked_is_refused_without_a_folder(tmp_path):
    r, out = run(tmp_path, "nokit")
    refused(r, "no corner nokit", "kocgen.limits.toml", "typ_1p20V_25C")
    assert not (tmp_path / "records").exists()


def test_the_default_folder_is_not_made_for_a_refused_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    assert characterise.main(["C2_1", "nokit", "--netlist", str(EXTRACTED / "C2_1.spice")]) == 1
    assert "no corner nokit" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# Netlists

def test_every_extracted_netlist_reads_with_its_ports():
    for name, cell in CELLS.items():
        netlist_text(name)
        assert extracted.ports(EXTRACTED / f"{name}.spice", cell) == cell.inputs + cell.outputs + ["VDD", "VSS"]


def test_a_missing_netlist_is_refused(tmp_path):
    r, _ = run(tmp_path, CORNER, tmp_path / "none.spice")
    refused(r, "none.spice: cannot read")
    assert not (tmp_path / "records").exists()


def test_a_netlist_cut_at_a_line_is_refused(tmp_path):
    path = garbled(tmp_path, "".join(netlist_text().splitlines(True)[:20]))
    r, _ = run(tmp_path, CORNER, path)
    refused(r, f"{path}:2: ", "never ends in .ends", "cut short")
    assert not (tmp_path / "records").exists()


@pytest.mark.parametrize("kept,line,message", [
    ("Cw18 Y x 6.65", 2, "cut short"),
    ("Cw18 Y x", 29, "Cw18 has 2 fields before its parameters, fewer than 3"),
])
def test_a_netlist_cut_inside_a_line_is_refused(tmp_path, kept, line, message):
    text = netlist_text()
    path = garbled(tmp_path, text[:text.index("Cw18") + len(kept)])
    r, _ = run(tmp_path, CORNER, path)
    refused(r, f"{path}:{line}: ", message)


def test_the_whole_netlist_with_its_ends_reads(tmp_path):
    path = garbled(tmp_path, netlist_text())
    assert extracted.ports(path, CELLS["C2_1"]) == ["A", "B", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("old,new,message", [
    ("w=0.15u l=0.5u", "w=0.1#5u l=0.5u", "'w=0.1#5u', which is no name=number"),
    ("w=0.15u l=0.5u", "w= l=0.5u", "'w=', which is no name=number"),
    ("Cw0 A B 1.3054e-16", "Cw0 A B 1.30$54e-16", "which is no number"),
    ("Cw0 A B 1.3054e-16", "Cw0 A B", "fewer than 3"),
    ("Cw0 A B 1.3054e-16", "Cw0 A B C 1.3054e-16", "which is no number"),
    ("X0 x Y VDD VDD sg13_lv_pmos", "X0 x Y VDD VDD 13_lv_pmos", "'13_lv_pmos', which is no model"),
    ("Cw0 A B 1.3054e-16", "Q0 A B 1.3054e-16", "Q0 is no element"),
    ("Cw0 A B 1.3054e-16", ".param w=1", ".param is not read"),
])
def test_a_garbled_line_is_refused_with_its_line(tmp_path, old, new, message):
    text = netlist_text()
    assert old in text
    line = text[:text.index(old)].count("\n") + 1
    path = garbled(tmp_path, text.replace(old, new, 1))
    r, _ = run(tmp_path, CORNER, path)
    refused(r, f"{path}:{line}: ", message)
    assert not (tmp_path / "records").exists()


@pytest.mark.parametrize("change,message", [
    (lambda t: "garbage\n" + t, "garbage stands outside any .subckt"),
    (lambda t: t.replace(".subckt C2_1", ".subckt C2_X"), "no .subckt C2_1"),
    (lambda t: t + t, "a second .subckt C2_1"),
    (lambda t: t.replace(".ends C2_1", ""), "never ends in .ends"),
    (lambda t: t + ".ends\n", ".ends outside any .subckt"),
    (lambda t: t.replace(" B Y VDD VSS", " B VDD VSS"), "has no port Y"),
    (lambda t: t.replace(" B Y VDD VSS", " B Y Z VDD VSS"), "has the port Z"),
    (lambda t: t.replace(" B Y VDD VSS", " B Y Y VDD VSS"), "has the port Y"),
    (lambda t: "+ w=1\n" + t, "a continuation line with no statement before it"),
])
def test_a_garbled_netlist_is_refused_naming_the_file(tmp_path, change, message):
    path = garbled(tmp_path, change(netlist_text()))
    r, _ = run(tmp_path, CORNER, path)
    refused(r, str(path), message)


def test_a_netlist_that_is_no_text_is_refused(tmp_path):
    path = tmp_path / "C2_1.spice"
    path.write_bytes(b"\xff\xfe\x00garbage")
    r, _ = run(tmp_path, CORNER, path)
    refused(r, f"{path}: cannot read")


def test_continuation_lines_join_their_element(tmp_path):
    text = netlist_text().replace(" ad=0.27405p pd=1.67u", "\n+ ad=0.27405p pd=1.67u", 1)
    assert extracted.ports(garbled(tmp_path, text), CELLS["C2_1"]) == ["A", "B", "Y", "VDD", "VSS"]
    broken = netlist_text().replace(" ad=0.27405p pd=1.67u", "\n+ ad=0.27@405p pd=1.67u", 1)
    with pytest.raises(extracted.NetlistError, match=r"C2_1\.spice:3: X0 has the parameter 'ad=0\.27@405p'"):
        extracted.ports(garbled(tmp_path, broken), CELLS["C2_1"])


# Earlier records

def test_earlier_records_are_kept_after_each_refusal(tmp_path):
    folder = tmp_path / "records" / CORNER
    folder.mkdir(parents=True)
    good = folder / "C2_1.json"
    good.write_text('{"cell": "C2_1"}\n')
    before = sorted(p.name for p in folder.iterdir())
    cut = garbled(tmp_path, "".join(netlist_text().splitlines(True)[:20]))
    for netlist in (cut, tmp_path / "none.spice"):
        r, out = run(tmp_path, CORNER, netlist)
        assert r.returncode == 1 and out == good
        assert good.read_text() == '{"cell": "C2_1"}\n'
        assert sorted(p.name for p in folder.iterdir()) == before
