"""Bad inputs of the characterisation: a corner that is not locked, a missing, garbled or cut
netlist. Each is refused in one line that names the cause and the file, before any folder is
made, and earlier records stay as they were."""
import re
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


def first_line(text, pattern):
    """The number and text of the first line that matches pattern."""
    for number, line in enumerate(text.splitlines(), start=1):
        if re.match(pattern, line):
            return number, line
    raise AssertionError(f"no line of the netlist matches {pattern}")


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


@pytest.mark.parametrize("cut,message", [
    ("value", "cut short"),
    ("nets", "has 2 fields before its parameters, fewer than 3"),
])
def test_a_netlist_cut_inside_a_line_is_refused(tmp_path, cut, message):
    text = netlist_text()
    number, line = first_line(text, r"Cw\d+ ")
    name, first, second, value = line.split()
    kept = f"{name} {first} {second}" + (f" {value[:4]}" if cut == "value" else "")
    path = garbled(tmp_path, text[:text.index(line) + len(kept)])
    r, _ = run(tmp_path, CORNER, path)
    refused(r, f"{path}:{2 if cut == 'value' else number}: ", message if cut == "value" else f"{name} {message}")


def test_the_whole_netlist_with_its_ends_reads(tmp_path):
    path = garbled(tmp_path, netlist_text())
    assert extracted.ports(path, CELLS["C2_1"]) == ["A", "B", "Y", "VDD", "VSS"]


def keeper_size(text):
    return re.search(r"w=0\.15u l=[0-9.]+u", text).group(0)


def wire(text):
    return first_line(text, r"Cw\d+ ")[1]


def keeper_pmos(text):
    return re.search(r"X\d+ x Y VDD VDD sg13_lv_pmos", text).group(0)


@pytest.mark.parametrize("find,edit,message", [
    (keeper_size, lambda old: old.replace("w=0.15u", "w=0.1#5u"), "'w=0.1#5u', which is no name=number"),
    (keeper_size, lambda old: old.replace("w=0.15u", "w="), "'w=', which is no name=number"),
    (wire, lambda old: old[:-3] + "$" + old[-3:], "which is no number"),
    (wire, lambda old: old.rsplit(" ", 1)[0], "fewer than 3"),
    (wire, lambda old: old.rsplit(" ", 1)[0] + " C " + old.rsplit(" ", 1)[1], "which is no number"),
    (keeper_pmos, lambda old: old.replace("sg13_lv_pmos", "13_lv_pmos"), "'13_lv_pmos', which is no model"),
    (wire, lambda old: "Q0" + old[old.index(" "):], "Q0 is no element"),
    (wire, lambda old: ".param w=1", ".param is not read"),
], ids=["width", "empty width", "value", "no value", "three nets", "model", "element", "param"])
def test_a_garbled_line_is_refused_with_its_line(tmp_path, find, edit, message):
    text = netlist_text()
    old = find(text)
    line = text[:text.index(old)].count("\n") + 1
    path = garbled(tmp_path, text.replace(old, edit(old), 1))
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
    text = netlist_text()
    number, line = first_line(text, r"X\d+ .* ad=")
    drains = re.search(r" ad=\S+ pd=\S+", line).group(0)
    joined = text.replace(drains, "\n+" + drains, 1)
    assert extracted.ports(garbled(tmp_path, joined), CELLS["C2_1"]) == ["A", "B", "Y", "VDD", "VSS"]
    bad = drains.replace(" ad=", " ad=0@", 1)
    broken = text.replace(drains, "\n+" + bad, 1)
    name = line.split()[0]
    with pytest.raises(extracted.NetlistError, match=rf"C2_1\.spice:{number}: {name} has the parameter 'ad=0@"):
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
