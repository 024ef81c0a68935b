"""KLayout opens build/gds/C2_1.gds (written by `make library`) and finds the cell that
kocgen meant: one top cell C2_1, the kit's layers, the port and probe labels, and a
prBoundary of whole sites by one row."""
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds" / "C2_1.gds"

# Layer numbers as the kit's layer properties give them (template/sg13g2.tmpl).
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Metal1.pin": (8, 2), "pSD": (14, 0), "NWell": (31, 0), "prBoundary": (189, 4)}


def load(path):
    ly = db.Layout()
    ly.read(str(path))
    return ly


@pytest.fixture(scope="module")
def layout():
    assert GDS.is_file(), f"{GDS} is missing: run `make library` first"
    return load(GDS)


def test_one_top_cell(layout):
    tops = [c.name for c in layout.top_cells()]
    assert tops == ["C2_1"]


def test_kit_layers_present(layout):
    top = layout.top_cell()
    for name, (l, d) in LAYERS.items():
        li = layout.find_layer(l, d)
        assert li is not None, name
        assert not top.shapes(li).is_empty(), name


def test_labels(layout):
    top = layout.top_cell()
    texts = {s.text.string for s in top.shapes(layout.find_layer(8, 25)).each() if s.is_text()}
    assert texts == {"A", "B", "Y", "VDD", "VSS", "x"}


def test_boundary_is_whole_sites_by_one_row(layout):
    top = layout.top_cell()
    boxes = [s.bbox() for s in top.shapes(layout.find_layer(189, 4)).each()]
    assert len(boxes) == 1
    b = boxes[0]
    assert (b.left, b.bottom, b.height()) == (0, 0, 3780)
    assert b.width() % 480 == 0


def test_truncated_copy_fails_to_load(tmp_path):
    data = GDS.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(Exception):
        load(cut)
