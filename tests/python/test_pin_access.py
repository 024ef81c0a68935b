"""Pins take a Via1 on a Metal2 track wherever the cell is placed ("Design review table", R3).

Checked apart from kocgen's own count, with KLayout's Region on the LEF's pin shapes: for every
offset of the platform's Metal2 tracks on the 5 nm grid, with the cell as placed and mirrored,
some Via1 with its Metal1 enclosures (endcaps along x or along y) lies inside the port's Metal1.
Covers C2_1 and every case of the routing set that was drawn."""
import re
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
LEFS = sorted((ROOT / "build" / "lef").glob("*.lef")) + sorted((ROOT / "build" / "routing" / "lef").glob("*.lef"))
NM = 1000
VIA, SIDE, END, PITCH, GRID = 190, 10, 50, 420, 5   # template: v1_a, v1_c, v1_c1, metal2_x_pitch, grid


def pins(lef):
    text = lef.read_text()
    size = re.search(r"SIZE ([0-9.]+) BY", text)
    width = round(float(size.group(1)) * NM)
    out = {}
    for name, body in re.findall(r"PIN (\S+)\n(.*?)END \1", text, re.S):
        if name in ("VDD", "VSS"):
            continue
        rects = [[round(float(v) * NM) for v in r] for r in re.findall(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)", body)]
        out[name] = rects
    return width, out


def missing(rects, width):
    lost = 0
    for mirrored in (False, True):
        metal = db.Region()
        for x0, y0, x1, y1 in rects:
            metal.insert(db.Box(width - x1, y0, width - x0, y1) if mirrored else db.Box(x0, y0, x1, y1))
        metal.merge()
        bottoms = sorted({y0 for _, y0, _, _ in rects})
        for offset in range(0, PITCH, GRID):
            found = False
            for x in range(offset, width + 1, PITCH):
                for ex, ey in ((VIA // 2 + END, VIA // 2 + SIDE), (VIA // 2 + SIDE, VIA // 2 + END)):
                    # A via that fits anywhere up the Metal1 fits with its foot on some shape's foot
                    for foot in bottoms:
                        box = db.Region(db.Box(x - ex, foot, x + ex, foot + 2 * ey))
                        if (box - metal).is_empty():
                            found = True
                            break
                    if found:
                        break
                if found:
                    break
            lost += not found
    return lost


def test_every_drawn_cell_is_checked():
    names = {p.stem for p in LEFS}
    assert "C2_1" in names, "run `make library` first"
    assert len(names) >= 12, "run `make routing` first"


@pytest.mark.parametrize("lef", LEFS, ids=[p.stem for p in LEFS])
def test_every_pin_takes_a_via_at_every_offset(lef):
    width, ports = pins(lef)
    assert ports, f"{lef.name} has no signal pin"
    for name, rects in ports.items():
        print(f"{lef.stem} {name}: {len(rects)} shapes")
        assert missing(rects, width) == 0, f"{lef.stem} pin {name}"


def test_a_pin_one_step_short_misses_an_offset():
    half = VIA // 2 + SIDE
    run = [1000, 1440 - half, 1000 + VIA + 2 * END + PITCH - GRID, 1440 + half]
    assert missing([run], 4800) == 0
    short = list(run)
    short[2] -= GRID
    assert missing([short], 4800) == 2
    thin = list(run)
    thin[3] -= GRID
    assert missing([thin], 4800) == 2 * PITCH // GRID
