"""Annotation ("Annotation"; "Design review table", O2).

1. Read-back: ngspice reports, for every device of the lecture gate and of C2_1, the AS,
   AD, PS and PD that kocgen annotated (the kit's model keeps them only when AS is not 0).
2. Junctions: per net, the annotated area and perimeter against signoff extract's netlist of
   C2_1 (a second measurement), at the stated 2%.
3. Delay: C2_1's delay from A on the annotated netlist against the extracted one, each input
   from a kit inverter, at the stated 20%.
2 and 3 run on A21OI of the routing set too, whose rows differ at a boundary ("Design review table", R1).
   2 runs on ACP2_1, whose B has an NMOS only, and on LONEBREAK of the routing set, whose PMOS
   break spans its lone NMOS's empty slot ("Design review table", K5).
4. The two comparisons fail a factor of 2 and a swapped source and drain, a value just past
   their tolerance, and a missing or garbled input.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools" / "compare"))
import delay  # noqa: E402
import junctions  # noqa: E402
from netlist import NetlistError, devices  # noqa: E402

KOCGEN = ROOT / "build" / "cmake" / "kocgen"
ANNOTATED = ROOT / "build" / "annotated" / "C2_1.cdl"
A21OI_ANNOTATED = ROOT / "build" / "routing" / "annotated" / "A21OI.cdl"
ACP2_1_ANNOTATED = ROOT / "build" / "annotated" / "ACP2_1.cdl"
LONEBREAK_ANNOTATED = ROOT / "build" / "routing" / "annotated" / "LONEBREAK.cdl"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def readback(netlist, cell, ports, run):
    """ngspice's own values of as, ad, ps, pd for every device of `cell`."""
    devs = devices(netlist, cell)
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    shutil.copy(netlist, run / "netlist.spice")
    lines = [f"{cell} read-back", ".lib cornerMOSlv.lib mos_tt", ".include netlist.spice", "vdd vdd 0 1.2"]
    lines += [f"v{p} {p} 0 0" for p in ports]
    lines += [f"xdut {' '.join(ports)} vdd 0 {cell}", ".control", "set num_threads=1", "op"]
    for d in devs:
        for k in ("as", "ad", "ps", "pd"):
            lines.append(f"echo \"{d['name'].lower()}_{k} = $&@n.xdut.{d['name'].lower()}.n{'sg13_lv_' + ('nmos' if d['type'] == 'n' else 'pmos')}[{k}]\"")
    lines += [".endc", ".end"]
    (run / "deck.sp").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    got = dict(re.findall(r"^(\S+) = ([-+0-9.eE]+)\s*$", r.stdout, re.M))
    for d in devs:
        for k in ("as", "ad", "ps", "pd"):
            key = f"{d['name'].lower()}_{k}"
            assert key in got, f"ngspice did not print {key}"
            assert float(got[key]) == pytest.approx(d[k], rel=1e-6), key
    return len(devs)


def test_readback_c2_1(tmp_path):
    assert ANNOTATED.is_file(), "run `make library` first"
    assert readback(ANNOTATED, "C2_1", ["a", "b", "y"], tmp_path) == 8


def test_readback_lecture_gate(tmp_path):
    r = subprocess.run([str(KOCGEN), "--template", str(ROOT / "template/sg13g2.tmpl"), "--out", str(tmp_path),
                        "--place-only", str(ROOT / "tests/cases/routing/lecture_gate.cell")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    netlist = tmp_path / "annotated" / "LECTURE.cdl"
    assert readback(netlist, "LECTURE", ["a", "b", "c", "d", "y"], tmp_path / "run") == 8


def extract(config, cell, folder):
    # Extract into a folder of the test's own: signoff empties its --to folder, and
    # build/extracted holds the netlists that characterisation ran on
    r = subprocess.run(["signoff", "extract", config, cell, "--to", str(folder), "--out", str(folder / "logs")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    netlist = folder / f"{cell}.spice"
    assert netlist.is_file()
    return netlist


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return extract("signoff/kocgen.toml", "C2_1", tmp_path_factory.mktemp("extracted"))


def test_junctions_against_the_extraction(extracted):
    assert junctions.main([str(ANNOTATED), str(extracted), "C2_1"]) == 0


@pytest.fixture(scope="module")
def a21oi_extracted(tmp_path_factory):
    assert A21OI_ANNOTATED.is_file(), "run `make routing` first"
    return extract("signoff/routing.toml", "A21OI", tmp_path_factory.mktemp("extracted"))


def test_a21oi_junctions_against_the_extraction(a21oi_extracted):
    assert junctions.main([str(A21OI_ANNOTATED), str(a21oi_extracted), "A21OI"]) == 0


def test_acp2_1_junctions_against_the_extraction(tmp_path):
    assert ACP2_1_ANNOTATED.is_file(), "run `make library` first"
    netlist = extract("signoff/kocgen.toml", "ACP2_1", tmp_path)
    assert junctions.main([str(ACP2_1_ANNOTATED), str(netlist), "ACP2_1"]) == 0


def test_lone_break_junctions_against_the_extraction(tmp_path):
    assert LONEBREAK_ANNOTATED.is_file(), "run `make routing` first"
    netlist = extract("signoff/routing.toml", "LONEBREAK", tmp_path)
    assert junctions.main([str(LONEBREAK_ANNOTATED), str(netlist), "LONEBREAK"]) == 0


def test_a21oi_delay_against_the_extraction(a21oi_extracted, tmp_path):
    deck = ROOT / "benches" / "a21oi_delay.sp"
    assert delay.main([str(A21OI_ANNOTATED), str(a21oi_extracted), "--deck", str(deck), "--run", str(tmp_path)]) == 0


def edited(src, dst, device, change):
    """Copy a netlist, applying change(params dict) to one device's line."""
    out = []
    for line in Path(src).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == device.lower():
            params = dict(w.split("=", 1) for w in words[6:])
            change(params)
            line = " ".join(words[:6] + [f"{k}={v}" for k, v in params.items()])
        out.append(line)
    Path(dst).write_text("\n".join(out) + "\n")
    return dst


def test_junctions_fail_a_swapped_source_and_drain(extracted, tmp_path):
    def swap(p):
        p["as"], p["ad"] = p["ad"], p["as"]
        p["ps"], p["pd"] = p["pd"], p["ps"]
    bad = edited(ANNOTATED, tmp_path / "swapped.cdl", "XMN_x_A", swap)
    assert junctions.main([str(bad), str(extracted), "C2_1"]) == 1


def test_junctions_fail_a_factor_of_two(extracted, tmp_path):
    def double(p):
        p["ad"] = str(2 * float(p["ad"]))
    bad = edited(ANNOTATED, tmp_path / "double.cdl", "XMN_Y_x", double)
    assert junctions.main([str(bad), str(extracted), "C2_1"]) == 1


def test_junction_worst_just_past_the_tolerance():
    ex = {("n", "a"): [1.0, 1.0]}
    assert junctions.worst({("n", "a"): [1.02, 1.0]}, ex)[0] == pytest.approx(0.02)
    assert junctions.worst({("n", "a"): [1.021, 1.0]}, ex)[0] > 0.02


def test_junction_worst_picks_the_largest_in_both_orders():
    ex = {("n", "a"): [1.0, 1.0], ("p", "b"): [1.0, 1.0]}
    one = junctions.worst({("n", "a"): [1.10, 1.0], ("p", "b"): [1.0, 1.30]}, ex)
    two = junctions.worst({("n", "a"): [1.30, 1.0], ("p", "b"): [1.0, 1.10]}, ex)
    assert one == (pytest.approx(0.30), "p:b:perimeter")
    assert two == (pytest.approx(0.30), "n:a:area")


def test_junctions_refuse_missing_and_garbled(tmp_path):
    assert junctions.main([str(tmp_path / "none.cdl"), str(ANNOTATED), "C2_1"]) == 2
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(ANNOTATED.read_text().replace("sg13_lv_nmos w=0.74u", "sg13_lv_nmos w=0.74q7", 1))
    with pytest.raises(NetlistError):
        devices(garbled, "C2_1")
    assert junctions.main([str(garbled), str(ANNOTATED), "C2_1"]) == 2
    cut = tmp_path / "cut.cdl"
    cut.write_text("\n".join(l for l in ANNOTATED.read_text().splitlines() if "XMP_keeper" not in l) + "\n")
    assert junctions.main([str(cut), str(ANNOTATED), "C2_1"]) == 1  # a device short: its nets fall short
    nets = tmp_path / "nets.cdl"
    nets.write_text(ANNOTATED.read_text().replace(" n1 ", " n7 "))
    assert junctions.main([str(nets), str(ANNOTATED), "C2_1"]) == 2


def test_delay_against_the_extraction(extracted, tmp_path):
    assert delay.main([str(ANNOTATED), str(extracted), "--run", str(tmp_path)]) == 0


def test_delay_worst_fails_a_factor_of_two_and_picks_the_largest():
    ex = {"td_rise": 80e-12, "td_fall": 100e-12}
    assert delay.worst({"td_rise": 160e-12, "td_fall": 100e-12}, ex)[0] == pytest.approx(1.0)
    assert delay.worst({"td_rise": 80e-12, "td_fall": 50e-12}, ex)[0] == pytest.approx(0.5)
    a = delay.worst({"td_rise": 88e-12, "td_fall": 130e-12}, ex)
    b = delay.worst({"td_rise": 104e-12, "td_fall": 110e-12}, ex)
    assert a == (pytest.approx(0.30), "td_fall")
    assert b == (pytest.approx(0.30), "td_rise")
    assert delay.worst({"td_rise": 96e-12, "td_fall": 100e-12}, ex)[0] == pytest.approx(0.20)
    assert delay.worst({"td_rise": 96.1e-12, "td_fall": 100e-12}, ex)[0] > 0.20


def test_delay_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(delay.BenchError):
        delay.parse("td_rise = 8.1e-11\n", "case")  # td_fall missing
    with pytest.raises(delay.BenchError):
        delay.parse("td_rise = -1e-11\ntd_fall = 1e-10\n", "case")
    assert delay.main([str(tmp_path / "none.spice"), str(ANNOTATED), "--run", str(tmp_path / "r")]) == 2
    assert delay.main([str(ANNOTATED), str(ANNOTATED), "--deck", str(tmp_path / "none.sp"), "--run", str(tmp_path / "d")]) == 2
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt C2_1 A B Y VDD VSS\n.ends C2_1\n")  # Y never switches
    assert delay.main([str(broken), str(ANNOTATED), "--run", str(tmp_path / "r2")]) == 2
