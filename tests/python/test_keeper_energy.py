"""The keeper energy study."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "studies"))
import keeper_energy as study  # noqa: E402

NETLIST = """* C2_1, extracted by Magic
.subckt C2_1 A B Y VDD VSS
X0 x Y VDD VDD sg13_lv_pmos ad=0.27405p pd=1.67u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X1 x Y VSS VSS sg13_lv_nmos ad=0.18285p pd=1.29u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X2 VSS B n1 VSS sg13_lv_nmos ad=0.2035p pd=1.29u as=0.1295p ps=1.09u w=0.74u l=0.13u pre_layout=0
X3 Y x VSS VSS sg13_lv_nmos ad=0.3182p pd=2.34u as=0.2035p ps=1.29u w=0.74u l=0.13u pre_layout=0
X4 n1 A x VSS sg13_lv_nmos ad=0.1295p pd=1.09u as=0.18285p ps=1.29u w=0.74u l=0.13u pre_layout=0
X5 p1 A x VDD sg13_lv_pmos ad=0.196p pd=1.47u as=0.27405p ps=1.67u w=1.12u l=0.13u pre_layout=0
X6 VDD B p1 VDD sg13_lv_pmos ad=0.308p pd=1.67u as=0.196p ps=1.47u w=1.12u l=0.13u pre_layout=0
X7 Y x VDD VDD sg13_lv_pmos ad=0.4816p pd=3.1u as=0.308p ps=1.67u w=1.12u l=0.13u pre_layout=0
Cw10 VDD VSS 1.613e-16
Cw18 Y x 6.6553e-16
.ends C2_1
"""


def words(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def params(text, name):
    return dict(w.split("=") for w in words(text, name)[6:])


# Netlist edits

def test_numbers_with_scale_and_a_garbled_one():
    assert study.number("0.27405p") == pytest.approx(0.27405e-12, rel=1e-12)
    assert study.number("77.7f") == pytest.approx(77.7e-15, rel=1e-12)
    assert study.number("1.5meg") == pytest.approx(1.5e6, rel=1e-12)
    with pytest.raises(study.StudyError, match="no number"):
        study.number("0.5x5u")


def test_resize_touches_only_the_keeper():
    text = study.resize(NETLIST, "C2_1", 0.30, 0.22, 1.2)
    n, p = params(text, "X1"), params(text, "X0")
    assert (n["w"], n["l"], p["w"], p["l"]) == ("0.3u", "1.2u", "0.22u", "1.2u")

    # Areas scale with the width, perimeters grow by twice its change
    assert study.number(n["ad"]) == pytest.approx(0.18285e-12 * 2, rel=1e-6)
    assert study.number(p["as"]) == pytest.approx(0.1005e-12 * 0.22 / 0.15, rel=1e-6)
    assert study.number(n["pd"]) == pytest.approx(1.29e-6 + 0.30e-6, rel=1e-6)
    assert study.number(p["ps"]) == pytest.approx(1.34e-6 + 0.14e-6, rel=1e-6)
    for name in ("X2", "X3", "X4", "X5", "X6", "X7", "Cw18"):
        assert words(text, name) == words(NETLIST, name)
    assert study.keeper_length(text, "C2_1") == pytest.approx(1.2)


def test_resize_finds_a_keeper_with_x_as_its_source():
    # C2R_1's extraction names the keeper NMOS VSS Y x VSS
    text = NETLIST.replace("X1 x Y VSS VSS", "X1 VSS Y x VSS")
    assert params(study.resize(text, "C2_1", 0.22, 0.15, 0.7), "X1")["w"] == "0.22u"


def test_resize_refuses_a_missing_or_doubled_keeper():
    with pytest.raises(study.StudyError, match="not one NMOS and one PMOS"):
        study.resize(NETLIST.replace("X0 x Y VDD", "X0 x A VDD"), "C2_1", 0.15, 0.15, 0.5)
    with pytest.raises(study.StudyError, match="second nmos"):
        study.resize(NETLIST.replace("X0 x Y VDD VDD sg13_lv_pmos", "X0 x Y VSS VSS sg13_lv_nmos"), "C2_1",
                     0.15, 0.15, 0.5)
    with pytest.raises(study.StudyError, match="no .subckt C2_1"):
        study.resize(NETLIST.replace("C2_1", "C2_2"), "C2_1", 0.15, 0.15, 0.5)
    with pytest.raises(study.StudyError, match="never ends"):
        study.resize(NETLIST.replace(".ends C2_1", ""), "C2_1", 0.15, 0.15, 0.5)
    with pytest.raises(study.StudyError, match="has no value"):
        study.resize(NETLIST.replace("pre_layout=0\nX1", "pre_layout\nX1"), "C2_1", 0.15, 0.15, 0.5)


def test_probes_cover_every_rail_connection():
    text, probes = study.probed(NETLIST, "C2_1")
    groups = {(rail, group) for _, rail, group in probes}
    assert groups == {("VDD", "keeper:X0"), ("VSS", "keeper:X1"), ("VSS", "stage:X2"), ("VSS", "inverter:X3"),
                      ("VDD", "stage:X6"), ("VDD", "inverter:X7"), ("VDD", "bulk"), ("VSS", "bulk"),
                      ("VDD", "wire"), ("VSS", "wire")}

    # Current flows from VDD into a device and from a device into VSS
    assert "vp_vdd_x0 VDD vdd_x0 0" in text
    assert "vp_vss_x1 vss_x1 VSS 0" in text
    assert words(text, "X3") == ["X3", "Y", "x", "vss_x3", "vss_bulk"] + words(NETLIST, "X3")[5:]
    assert words(text, "Cw10") == ["Cw10", "vdd_wire", "vss_wire", "1.613e-16"]
    rails = [w for line in text.splitlines()[2:] if not line.startswith("vp_") for w in line.split()[1:5]]
    assert "VDD" not in rails and "VSS" not in rails


def test_probes_refuse_an_unknown_element():
    with pytest.raises(study.StudyError, match="R1 is no element"):
        study.probed(NETLIST.replace("Cw18 Y x", "R1 Y x"), "C2_1")


ACP2_1_CDL = """.SUBCKT ACP2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 x A n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 n1 B n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 n2 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 x A p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN4 Y x VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP4 Y x VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN5 x Y VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.50u ng=1
MP5 x Y VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.50u ng=1
.ENDS ACP2_1
"""


def test_the_redrawn_acp2_1_from_its_cdl():
    # The earlier stage is dropped whole; the output inverter and keeper are kept
    cdl = ACP2_1_CDL
    text = study.acp2_1_schematic(cdl)
    assert "MN3" not in text and "XN3" not in text
    assert [line.split()[0] for line in text.splitlines()[2:9]] == ["XMN1", "XMN2", "XMP1", "XN4", "XP4", "XN5", "XP5"]
    assert "XMP1 x A VDD VDD sg13_lv_pmos w=1.12u" in text
    assert study.keeper_length(text, "ACP2_1") == pytest.approx(0.5)
    cut = "\n".join(line for line in cdl.splitlines() if not line.startswith("MP4"))
    with pytest.raises(study.StudyError, match="3 output inverter and keeper devices"):
        study.acp2_1_schematic(cut)


# Energy parts

def charges():
    """Unequal charges (C) for every group and rail, so that a swapped group or rail shows."""
    values = {}
    for n, key in enumerate([("keeper", "VDD"), ("keeper", "VSS"), ("inverter", "VDD"), ("inverter", "VSS"),
                             ("stage", "VDD"), ("stage", "VSS"), ("bulk", "VDD"), ("wire", "VDD"),
                             ("bulk", "VSS"), ("wire", "VSS")]):
        values[key] = (n + 1) * 1e-15
    return values


def test_falling_output_parts():
    q = charges()
    split = study.parts(False, q, 1.2, 0.01e-15, 0.02e-15)
    assert split["keeper"] == pytest.approx(1.2 * 2e-15)
    assert split["inverter"] == pytest.approx(1.2 * 3e-15)
    assert split["stage"] == pytest.approx(1.2 * (5e-15 + 1e-15) - 1.2 * 2e-15)
    supply = 1.2 * (1 + 3 + 5 + 7 + 8) * 1e-15
    assert sum(split.values()) == pytest.approx(supply - 0.01e-15 - 0.02e-15, rel=1e-12)


def test_rising_output_parts():
    q = charges()
    split = study.parts(True, q, 1.2, 0.01e-15, 0.5e-15)
    assert split["keeper"] == pytest.approx(1.2 * 1e-15)
    assert split["inverter"] == pytest.approx(1.2 * 4e-15)
    assert split["output node"] == pytest.approx(1.2 * 3e-15 - 1.2 * 4e-15 - 0.5e-15)
    supply = 1.2 * (1 + 3 + 5 + 7 + 8) * 1e-15
    assert sum(split.values()) == pytest.approx(supply - 0.01e-15 - 0.5e-15, rel=1e-12)


def test_parts_must_balance_within_three_percent():
    split = {"keeper": 10e-15, "stage": 10e-15}
    assert study.balanced(split, 20.5e-15, "run") == pytest.approx(20e-15)
    with pytest.raises(study.StudyError, match="sum to"):
        study.balanced(split, 20.7e-15, "run")
    with pytest.raises(study.StudyError, match="sum to"):
        study.balanced(split, 19.3e-15, "run")
    with pytest.raises(study.StudyError, match="sum to"):
        study.balanced({"keeper": math.nan}, 20e-15, "run")


def test_cycle_is_the_mean_over_pins_of_rise_and_fall():
    records = [{"pin": "A", "edge": "rise", "energy": 1.0}, {"pin": "A", "edge": "fall", "energy": 3.0},
               {"pin": "B", "edge": "rise", "energy": 2.0}, {"pin": "B", "edge": "fall", "energy": 6.0}]
    assert study.cycle(records) == pytest.approx(6.0)
    with pytest.raises(study.StudyError, match="miss an edge"):
        study.cycle(records[:3])
    with pytest.raises(study.StudyError, match="miss an edge"):
        study.cycle([])


# Margin and pick

def test_margin_takes_the_weaker_side_in_both_orders():
    assert study.margin({"nmos": 0.60, "pmos": 3.0}, 0.15, 0.15) == pytest.approx(4.0)
    assert study.margin({"nmos": 3.0, "pmos": 0.60}, 0.15, 0.15) == pytest.approx(4.0)
    assert study.margin({"nmos": 0.60, "pmos": 3.0}, 0.30, 0.15) == pytest.approx(2.0)
    assert study.margin({"nmos": None, "pmos": 3.0}, 0.15, 0.15) == 0.0
    with pytest.raises(study.StudyError, match="no pmos"):
        study.margin({"nmos": 0.6}, 0.15, 0.15)


def row(energy, l, margin=4.0, crosstalk=True, hold=True, w=0.15):
    return {"wn": w, "wp": w, "l": l, "energy": energy, "margins": {"C2_1/tt": 5.0, "C2_1/fs": margin},
            "crosstalk": crosstalk, "hold": hold}


def test_pick_takes_the_least_energy_in_both_orders():
    a, b = row(28e-15, 1.0), row(27e-15, 1.4)
    assert study.pick([a, b])[0] is b
    assert study.pick([b, a])[0] is b


def test_pick_holds_the_margin_limit():
    under, at = row(27e-15, 1.4, margin=1.99), row(28e-15, 1.0, margin=2.0)
    assert study.pick([under, at])[0] is at
    assert study.pick([under])[0] is None


def test_pick_skips_failed_checks_and_stalled_keepers():
    assert study.pick([row(27e-15, 1.4, crosstalk=False), row(28e-15, 1.0)])[0]["l"] == 1.0
    assert study.pick([row(27e-15, 1.4, hold=False), row(28e-15, 1.0)])[0]["l"] == 1.0
    assert study.pick([row(None, 0.13), row(28e-15, 1.0)])[0]["l"] == 1.0


def test_pick_asks_for_unrun_checks_before_it_passes():
    first = row(27e-15, 1.4, crosstalk=None)
    chosen, pending = study.pick([first, row(28e-15, 1.0)])
    assert chosen is None and pending is first
    with pytest.raises(study.StudyError, match="no margins"):
        study.pick([dict(first, margins={})])


# Held states

def case(y, target="y"):
    return {"tag": "t", "cell": "C2_1", "state": "s", "target": target, "aggressor": "fall", "y": y}


def test_crosstalk_judges_the_state_node_and_both_ends():
    vdd = 1.2
    ok = {"t_xpeak": 0.59, "t_xend": 0.0, "t_yend": 1.2, "t_ypeak": 0.55}
    assert study.judge_crosstalk([case(1)], ok, vdd)[0]["ok"]
    assert not study.judge_crosstalk([case(1)], dict(ok, t_xpeak=0.61), vdd)[0]["ok"]
    assert not study.judge_crosstalk([case(1)], dict(ok, t_yend=1.07), vdd)[0]["ok"]
    assert study.judge_crosstalk([case(1)], dict(ok, t_yend=1.09), vdd)[0]["ok"]
    high = {"t_xpeak": 0.61, "t_xend": 1.2, "t_yend": 0.0, "t_ypeak": 0.6}
    assert study.judge_crosstalk([case(0)], high, vdd)[0]["ok"]
    assert not study.judge_crosstalk([case(0)], dict(high, t_xpeak=0.59), vdd)[0]["ok"]
    with pytest.raises(KeyError):
        study.judge_crosstalk([case(0)], {"t_xpeak": 0.61}, vdd)


def test_hold_ends_within_ten_percent_of_the_rail():
    vdd = 1.08
    assert study.judge_hold([case(0)], {"t_xend": 0.973, "t_yend": 0.0}, vdd)[0]["ok"]
    assert not study.judge_hold([case(0)], {"t_xend": 0.971, "t_yend": 0.0}, vdd)[0]["ok"]
    assert study.judge_hold([case(1)], {"t_xend": 0.107, "t_yend": vdd}, vdd)[0]["ok"]
    assert not study.judge_hold([case(1)], {"t_xend": 0.109, "t_yend": vdd}, vdd)[0]["ok"]


def test_decks_name_every_measurement():
    paths = {"C2_1": Path("C2_1_x.spice"), "ACP2_1": Path("ACP2_1_x.spice")}
    text, cases, names = study.crosstalk_deck("tt", 1.2, 25, paths)
    # Each cell: two held states, two nodes under attack, two aggressor edges
    assert len(cases) == 2 * (2 * 2 * 2)
    assert len(names) == 5 * len(cases)
    assert all(f".meas tran {n} " in text for n in names)
    assert "cc0a y0 g0a 3e-14" in text and "xc0 p0a p0b y0 vdd 0 x0 C2_1_x" in text
    text, cases, names = study.hold_deck("ss", 1.08, 125, paths)
    assert [c["state"] for c in cases] == ["y1_ab10", "y1_ab01", "y0_ab10", "y0_ab01", "y1_ab10", "y0_ab10"]
    assert all(f".meas tran {n} " in text for n in names)
    assert study.exposed(NETLIST, "C2_1").splitlines()[1] == ".subckt C2_1_x A B Y VDD VSS x"


def test_stall_starts_again_from_a_wider_keeper(monkeypatch, tmp_path):
    widths = []

    def stall(folder, cell, netlist, corner, side, drawn):
        widths.append(drawn)
        if drawn < 1.0:
            raise study.PastGrowth("Y still switches against a keeper side of 9.6 um")
        return 11.0
    monkeypatch.setattr(study, "stall", stall)
    assert study.stall_job("C2_1", 1.7, "tt", "pmos", NETLIST, tmp_path) == 11.0
    assert widths == [0.15, pytest.approx(1.2)]

    def never(*args):
        raise study.PastGrowth("Y still switches")
    monkeypatch.setattr(study, "stall", never)
    with pytest.raises(study.PastGrowth):
        study.stall_job("C2_1", 3.0, "tt", "pmos", NETLIST, tmp_path)


def test_a_failed_energy_run_must_match_a_stall():
    results = {"keepers": {"0.45/0.45/0.13": {"wn": 0.45, "wp": 0.45, "l": 0.13, "tt": {"error": "out of interval"},
                                              "ss": {"cycle": 1e-14}}},
               "stall": {f"C2_1/0.13/{c}": {"nmos": 0.20, "pmos": 0.85} for c in study.CORNERS}}
    rows = study.candidate_rows(results)
    assert rows[0]["energy"] is None and rows[0]["margins"]["C2_1/tt"] == pytest.approx(0.20 / 0.45)
    results["stall"]["C2_1/0.13/tt"]["nmos"] = 0.46
    with pytest.raises(study.StudyError, match="energy run failed"):
        study.candidate_rows(results)


def test_the_kit_build_needs_the_kit_cells_extracted(monkeypatch, tmp_path):
    assert "xo n2 A B Y VDD VSS sg13g2_o21ai_1\n" in study.kit_netlist("schematic")
    monkeypatch.setattr(study, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError):
        study.kit_netlist("extracted")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "sg13g2_nand2_1.spice").write_text(
        ".subckt sg13g2_nand2_1 Y A B VDD VSS\n.ends sg13g2_nand2_1\n")
    (tmp_path / "build" / "extracted" / "sg13g2_o21ai_1.spice").write_text(".subckt other Y A1 A2 B1 VDD VSS\n.ends\n")
    with pytest.raises(study.StudyError, match="no subcircuit sg13g2_o21ai_1"):
        study.kit_netlist("extracted")
    (tmp_path / "build" / "extracted" / "sg13g2_o21ai_1.spice").write_text(
        ".subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS\n.ends sg13g2_o21ai_1\n")
    text = study.kit_netlist("extracted")
    assert ".subckt sg13g2_nand2_1_extracted Y A B VDD VSS" in text
    assert "xn2 Y n1 n2 VDD VSS sg13g2_nand2_1_extracted" in text
