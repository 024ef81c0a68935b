"""The drive bench."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import drive  # noqa: E402

CORNER = "typ_1p20V_25C"
GOOD_STA = """design drive_C2_1_kit
disabled begin
disabled end
case C2_1_kit_0
slew u_both/A 0.0880 0.0774
slew u_both/Y 0.0393 0.0444
case C2_1_kit_1
slew u_both/A 0.0756 0.0902
drive: done
"""


@pytest.fixture(scope="module")
def library():
    return drive.Library([drive.kitlib.path(CORNER), drive.KOCGEN_LIB / f"kocgen_{CORNER}.lib"])


def arc(pin, y, delay, slew, vector):
    return {"pin": pin, "y": y, "delay": delay, "slew": slew, "state": (vector, 1 if y == "fall" else 0)}


# Liberty expressions

@pytest.mark.parametrize("text, values, want", [
    ("!((A1+A2)*B1)", {"A1": 1, "A2": 0, "B1": 1}, 0),
    ("!((A1+A2)*B1)", {"A1": 0, "A2": 0, "B1": 1}, 1),
    ("(!A1 * A2)", {"A1": 0, "A2": 1}, 1),
    ("A*!B", {"A": 1, "B": 1}, 0),
    ("!A&!B&Y", {"A": 0, "B": 0, "Y": 1}, 1),
    ("A B + C'", {"A": 1, "B": 0, "C": 1}, 0),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("B & !R", {"B": 1, "R": 0}, 1),
])
def test_expressions_read_as_liberty_means_them(text, values, want):
    assert drive.holds(drive.expression(text), values) == want


@pytest.mark.parametrize("text", ["", "A +", "(A * B", "A $ B", "A ) B", "!"])
def test_a_garbled_expression_is_refused(text):
    with pytest.raises(drive.BenchError):
        drive.expression(text)


def test_an_expression_naming_an_unknown_pin_is_refused():
    with pytest.raises(drive.BenchError, match="names C"):
        drive.holds(drive.expression("A & C"), {"A": 1, "B": 0})


# Tables and groups

def test_a_table_is_read_bilinearly_inside_its_grid(library):
    cell = library.cell("sg13g2_inv_1")
    group = drive.libread.children(drive.pins(cell)["Y"], "internal_power")[0]
    table = next(t for t in group["groups"] if t["kind"] == "rise_power")
    first, second, rows = drive.libread.table(table)
    assert drive.interpolate(table, first[1], second[2]) == pytest.approx(rows[1][2])
    middle = drive.interpolate(table, (first[0] + first[1]) / 2, (second[0] + second[1]) / 2)
    assert middle == pytest.approx(sum(rows[i][j] for i in (0, 1) for j in (0, 1)) / 4)
    with pytest.raises(drive.BenchError, match="outside"):
        drive.interpolate(table, first[-1] * 1.01, second[0])
    with pytest.raises(drive.BenchError, match="outside"):
        drive.interpolate(table, first[0], second[0] * 0.9)


def test_the_group_whose_when_holds_is_taken_before_the_default(library):
    cell = library.cell("sg13g2_o21ai_1")
    groups = [g for g in drive.libread.children(drive.pins(cell)["Y"], "internal_power")
              if g["attrs"].get("related_pin") == "B1"]
    assert drive.one_by_when(groups, {"A1": 0, "A2": 1}, "o21ai")["attrs"]["when"] == "(!A1 * A2)"
    assert "when" not in drive.one_by_when(groups, {"A1": 1, "A2": 1}, "o21ai")["attrs"]


def test_two_groups_that_hold_or_none_are_refused():
    groups = [{"attrs": {"when": "A"}}, {"attrs": {"when": "B"}}]
    with pytest.raises(drive.BenchError, match="2 groups hold"):
        drive.one_by_when(groups, {"A": 1, "B": 1}, "test")
    with pytest.raises(drive.BenchError, match="no group holds"):
        drive.one_by_when(groups, {"A": 0, "B": 0}, "test")


def test_leakage_takes_the_one_state_that_holds(library):
    nand = library.cell("sg13g2_nand2_1")
    assert drive.leakage(nand, {"A": 1, "B": 1, "Y": 0}) == pytest.approx(164.789e-12)
    c2 = library.cell("C2_1")
    assert drive.leakage(c2, {"A": 0, "B": 0, "Y": 0}) > 0


def test_a_missing_or_foreign_liberty_is_refused(tmp_path):
    with pytest.raises(drive.BenchError, match="no such file"):
        drive.Library([tmp_path / "nokit.lib"])
    text = drive.kitlib.path(CORNER).read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"', 1)
    (tmp_path / "nokit.lib").write_text(text)
    with pytest.raises(drive.BenchError, match="time_unit"):
        drive.Library([tmp_path / "nokit.lib"])


# Picks

def test_the_slowest_arc_is_picked_in_either_order():
    a = arc("R", "fall", 150e-12, 70e-12, {"A": 1, "B": 1, "R": 0})
    b = arc("R", "fall", 151e-12, 69e-12, {"A": 1, "B": 0, "R": 0})
    for order in ([a, b], [b, a]):
        got = drive.worst(order)
        assert got["delay"][("R", "fall")] == 151e-12
        assert got["worst"][("R", "fall")] == "A & !B & !R, Y 1"
        assert got["slew"]["fall"] == 70e-12


def test_each_edge_keeps_its_own_worst():
    got = drive.worst([arc("A", "rise", 100e-12, 80e-12, {"A": 0, "B": 1}),
                       arc("A", "fall", 90e-12, 75e-12, {"A": 1, "B": 0})])
    assert got["delay"] == {("A", "rise"): 100e-12, ("A", "fall"): 90e-12}
    assert got["slew"] == {"rise": 80e-12, "fall": 75e-12}


def row(kind, mine, sim, limited=True):
    return {("C2_1", "kit"): [("figure", mine, sim, kind, limited)]}


@pytest.mark.parametrize("kind", sorted(drive.AGREEMENT))
def test_a_figure_just_past_its_limit_misses_on_either_side(kind):
    limit = drive.AGREEMENT[kind]
    assert drive.misses(row(kind, 1 + limit * 0.99, 1.0)) == []
    assert drive.misses(row(kind, 1 - limit * 0.99, 1.0)) == []
    assert len(drive.misses(row(kind, 1 + limit * 1.01, 1.0))) == 1
    assert len(drive.misses(row(kind, 1 - limit * 1.01, 1.0))) == 1
    assert drive.misses(row(kind, 2.0, 1.0, limited=False)) == []


def test_every_limit_catches_a_factor_of_two():
    for kind in drive.AGREEMENT:
        assert drive.misses(row(kind, 2.0, 1.0)) and drive.misses(row(kind, 0.5, 1.0))


# OpenSTA's output

def test_a_whole_report_is_read():
    slews = drive.parse_sta(GOOD_STA)
    assert sorted(slews) == ["C2_1_kit_0", "C2_1_kit_1"]
    assert drive.slew_at(slews, "C2_1_kit_0", "u_both/Y", "fall") == pytest.approx(44.4e-12)


@pytest.mark.parametrize("change, says", [
    (("drive: done\n", ""), "stopped before the end"),
    (("slew u_both/Y 0.0393 0.0444\n", "slew u_both/Y 0.0393\n"), "line not read"),
    (("case C2_1_kit_1\n", "case C2_1_kit_1\nWarning 1140: nokit.lib line 1, library nokit already exists.\n"),
     "Warning"),
    (("disabled begin\n", "disabled begin\nu_out B Y loop\n"), "disabled an edge"),
    (("disabled end\n", ""), "disabled an edge"),
    (("case C2_1_kit_1\n", "case C2_1_kit_0\n"), "twice"),
    (("case C2_1_kit_1\n", "case C2_1_kit_1\nNo paths found.\n"), "No paths found"),
])
def test_a_garbled_report_fails(change, says):
    with pytest.raises(drive.BenchError, match=says):
        drive.parse_sta(GOOD_STA.replace(*change))


@pytest.mark.parametrize("pin, edge, says", [("u_out/Y", "rise", "no slew"), ("u_both/A", "up", "no slew")])
def test_a_slew_not_reported_fails(pin, edge, says):
    with pytest.raises(drive.BenchError, match=says):
        drive.slew_at(drive.parse_sta(GOOD_STA), "C2_1_kit_0", pin, edge)


@pytest.mark.parametrize("value", ["INF", "-0.01", "0", "nan"])
def test_a_slew_that_is_no_positive_time_fails(value):
    slews = drive.parse_sta(GOOD_STA.replace("0.0393 0.0444", f"0.0393 {value}"))
    with pytest.raises(drive.BenchError, match="slew at u_both/Y"):
        drive.slew_at(slews, "C2_1_kit_0", "u_both/Y", "fall")


def test_a_missing_path_report_fails(tmp_path):
    part = {"pin": "A", "port": "a_in"}
    with pytest.raises(drive.BenchError, match="no path report"):
        drive.path_figures(tmp_path, "C2_1_kit_0", part)


def test_a_path_that_misses_the_driver_fails(tmp_path):
    points = [("a_in", 0.0, 3.3e-10, 3e-15), ("u_drive_b/Y", 1e-10, 8e-11, 6e-15), ("y", 2e-10, 9e-11, None)]
    text = '{"checks": [{"source_path": [' + ", ".join(
        f'{{"pin": "{p}", "arrival": {t}, "slew": {s}' + (f', "capacitance": {c}}}' if c else "}")
        for p, t, s, c in points) + "]}]}"
    (tmp_path / "case.json").write_text(text)
    with pytest.raises(drive.BenchError, match="through u_drive_a/Y"):
        drive.path_figures(tmp_path, "case", {"pin": "A", "port": "a_in"})


# Netlists and logic

@pytest.mark.parametrize("cell", list(drive.CELLS))
def test_the_committed_open_netlist_is_current_and_opened_at_its_pin(cell):
    _, port, text = drive.open_copy(cell)
    assert drive.committed(cell).read_text() == text
    instance, pin = drive.CELLS[cell]["cut"]
    assert port == f"{instance}_{pin}" and f".{pin}({port})" in text


@pytest.mark.parametrize("cell", list(drive.CELLS))
def test_both_builds_follow_the_statetable_from_every_state(library, cell):
    vdd = drive.spice.corners()[CORNER]["vdd"]
    for build in drive.BUILDS:
        found = drive.arcs(drive.bench(cell, build, library, vdd), library)
        assert {(a["pin"], a["edge"], a["y"]) for a in found}


def wrong_build(monkeypatch, tmp_path):
    """C2_1 with a nor2_1 for its output gate, and its opened copy where the bench looks for it."""
    spec = dict(drive.CELLS["C2_1"])
    spec["kit"] = [g if g[1] != "u_out" else ("sg13g2_nor2_1", "u_out", {"A": "n1", "B": "n2", "Y": "y"})
                   for g in spec["kit"]]
    monkeypatch.setitem(drive.CELLS, "C2_1", spec)
    path = tmp_path / "C2_1_kit_open.v"
    monkeypatch.setattr(drive, "committed", lambda cell: path)
    return path


def test_a_kit_build_of_another_function_is_refused(library, monkeypatch, tmp_path):
    wrong_build(monkeypatch, tmp_path).write_text(drive.open_copy("C2_1")[2])
    b = drive.bench("C2_1", "kit", library, 1.2)
    with pytest.raises(drive.BenchError, match="statetable gives|does not hold"):
        drive.arcs(b, library)


def test_a_missing_or_stale_open_netlist_is_refused(library, monkeypatch, tmp_path):
    path = wrong_build(monkeypatch, tmp_path)
    with pytest.raises(drive.BenchError, match="no such file"):
        drive.bench("C2_1", "kit", library, 1.2)
    path.write_text((drive.NETLISTS / "C2_1_kit_open.v").read_text())
    with pytest.raises(drive.BenchError, match="differs"):
        drive.bench("C2_1", "kit", library, 1.2)


def test_a_missing_extracted_netlist_fails(library, monkeypatch, tmp_path):
    monkeypatch.setattr(drive, "EXTRACTED", tmp_path)
    b = drive.bench("C2_1", "kit", library, 1.2)
    with pytest.raises(drive.BenchError, match="sg13g2_nand2_1.spice: no such file"):
        drive.spice_bench(b, tmp_path / "run")
    with pytest.raises(drive.BenchError, match="C2_1.spice: no such file"):
        drive.spice_bench(drive.bench("C2_1", "kocgen", library, 1.2), tmp_path / "run")


def test_a_missing_kocgen_liberty_fails(tmp_path):
    with pytest.raises(drive.BenchError, match="no such file"):
        drive.run(tmp_path / "out", tmp_path)


# OpenSTA on the benches

def sta_report(tmp_path, script):
    (tmp_path / "t.tcl").write_text(script)
    r = subprocess.run(["sta", "-no_splash", "-exit", str(tmp_path / "t.tcl")], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return r.stdout


@pytest.mark.parametrize("cell", list(drive.CELLS))
def test_the_opened_pin_s_load_is_back_on_y(library, tmp_path, cell):
    b = drive.bench(cell, "kit", library, 1.2)
    closed = tmp_path / "closed.v"
    closed.write_text(drive.open_loops.write(b["closed"]))
    libs = f"read_liberty {drive.kitlib.path(CORNER)}\n"
    text = sta_report(tmp_path, libs + f"""
read_verilog {closed}
link_design {b['closed']['name']}
report_net -digits 6 y
read_verilog {b['netlist']}
link_design {b['timed']['name']}
set_load -pin_load -rise -min {b['cut_load'][0]} [get_ports y]
set_load -pin_load -rise -max {b['cut_load'][1]} [get_ports y]
set_load -pin_load -fall -min {b['cut_load'][2]} [get_ports y]
set_load -pin_load -fall -max {b['cut_load'][3]} [get_ports y]
report_net -digits 6 y
""")
    totals = [line.split(":")[1].strip() for line in text.splitlines() if line.strip().startswith("Pin capacitance")]
    assert len(totals) == 2 and totals[0] == totals[1], text


def test_held_inputs_do_not_reach_the_path_through_their_slews(library, tmp_path):
    # ACP2_1's build with A falling and B low: the held B and opened pin feed the same o21ai_1
    b = drive.bench("ACP2_1", "kit", library, 1.2)
    found = [a for a in drive.arcs(b, library) if a["pin"] == "A" and a["y"] == "fall" and not a["state"][0]["B"]]
    cases = {"case": (b, found[0]["part"])}
    text = drive.plan([b], cases, 0.3294e-9, False, tmp_path)
    assert f"{b['timed']['name']} 0.3294 " in text and "{u_keep A1 Y u_keep A2 Y}" in text
    delays = {}
    for held in ("0.3294", "2"):
        for disabled in (True, False):
            plan = text.replace(f"{b['timed']['name']} 0.3294 ", f"{b['timed']['name']} {held} ")
            if not disabled:
                plan = plan.replace("{u_keep A1 Y u_keep A2 Y}", "{}")
            folder = tmp_path / f"{held}_{disabled}"
            drive.run_sta(CORNER, plan, folder, [drive.kitlib.path(CORNER)], cases)
            delays[(held, disabled)] = drive.path_figures(folder, "case", found[0]["part"])["delay"]
    print(f"A fall -> Y fall: {', '.join(f'{k}: {v * 1e12:.2f} ps' for k, v in delays.items())}")
    assert delays[("0.3294", True)] == pytest.approx(delays[("2", True)], abs=1e-15)
    assert delays[("2", False)] > delays[("0.3294", True)] * 1.2


# Doc section

DOC = "# The cells\n\n## Area against the kit\n\ntext\n\n## Rules from the second review\n\nM1.\n"


def fake_checks():
    rows = [("B rise -> Y rise, delay", 1.1, 1.0, "delay", True), ("B rise -> Y rise, Y slew", 0.8, 1.0, "slew", True),
            ("B rise -> Y rise, Y slew with 11.47 fF for the loads", 1.05, 1.0, "slew", False),
            ("A capacitance, on a rise that holds Y", 1.3, 1.0, "capacitance", False),
            ("energy per cycle", 0.9, 1.0, "energy", True)]
    return {("C2_1", "kocgen"): rows, ("C2_1", "kit"): rows}


def test_the_section_names_its_run_and_the_middle_slew():
    text = drive.section("| t |\n", "2026-12-21", fake_checks(), 329.4e-12, 12.3)
    assert text.startswith(drive.HEADING + "\n") and "| t |" in text
    words = " ".join(text.split())
    assert "take 329.4 ps" in words and "C2_1 A capacitance differs by +30.0%" in words
    assert "by +10.0% to +10.0% for kocgen's cells" in words
    assert text.rstrip().endswith("Run: `python3 benches/drive.py --doc`, 2026-12-21, 12 s of CPU.")


def test_the_compact_check_gives_each_column_its_own_rows():
    text = drive.compact(fake_checks())
    lines = text.splitlines()
    assert lines[2] == "| limit | 15% | 15% | 30% | 30% | none | 20% | none | 20% | 25% |"
    assert lines[3] == "| C2_1 kocgen | +10.0% | - | -20.0% | - | +5.0% | - | +30.0% | -10.0% | - |"


def test_a_section_without_a_kind_of_check_fails():
    checks = {key: [r for r in rows if r[3] != "delay"] for key, rows in fake_checks().items()}
    with pytest.raises(drive.BenchError, match="no delay figure"):
        drive.section("| t |\n", "2026-12-21", checks, 329.4e-12, 12.3)


def test_the_section_goes_just_before_the_second_review_and_replaces_itself(tmp_path):
    doc = tmp_path / "cells.md"
    doc.write_text(DOC)
    drive.write_doc(f"{drive.HEADING}\n\n| a |\n", doc)
    first = doc.read_text()
    assert first.index(drive.HEADING) < first.index(drive.NEXT_HEADING)
    assert first.index("## Area against the kit") < first.index(drive.HEADING)
    drive.write_doc(f"{drive.HEADING}\n\n| b |\n", doc)
    second = doc.read_text()
    assert second.count(drive.HEADING) == 1 and "| b |" in second and "| a |" not in second
    assert second.replace("| b |", "| a |") == first


@pytest.mark.parametrize("text", [DOC.replace("## Rules from the second review", "## Rules"),
                                  DOC + "\n## Rules from the second review\n"])
def test_a_doc_without_one_place_for_the_section_is_refused(tmp_path, text):
    doc = tmp_path / "cells.md"
    doc.write_text(text)
    with pytest.raises(drive.BenchError, match="not once"):
        drive.write_doc(f"{drive.HEADING}\n\n| a |\n", doc)
    assert doc.read_text() == text


def test_a_missing_doc_fails(tmp_path):
    with pytest.raises(OSError):
        drive.write_doc("x", tmp_path / "cells.md")


# The whole bench

def test_a_whole_run_passes_and_its_checks_catch_a_factor_of_two(tmp_path):
    for corner in drive.CORNERS:
        if not (drive.KOCGEN_LIB / f"kocgen_{corner}.lib").is_file():
            pytest.fail(f"{drive.KOCGEN_LIB}/kocgen_{corner}.lib is missing: run `make lib` first")
    figures, checks = drive.run(tmp_path, drive.KOCGEN_LIB)
    assert drive.misses(checks) == []
    assert len(figures) == len(drive.CELLS) * len(drive.BUILDS) * len(drive.CORNERS)
    for (cell, build, corner), f in figures.items():
        assert f["energy"] > 0 and f["leakage"] > 0
        assert all(d > 0 for d in f["delay"].values())
    for key, rows in checks.items():
        for name, mine, sim, kind, limited in rows:
            if limited:
                for factor in (2.0, 0.5):
                    assert drive.misses({key: [(name, mine * factor, sim, kind, True)]}), (key, name, factor)
    text = drive.table(figures, checks)
    assert text.count("\n| C2R_1 | R |") == len(drive.CORNERS)
    short = drive.table(figures, checks, full=False)
    assert short.count("\n| C2_1 kocgen |") == 1 and "| bench | figure |" not in short
