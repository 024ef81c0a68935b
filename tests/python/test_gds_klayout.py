"""KLayout read-back of the GDS that kocgen writes.

Runs build/cmake/gds_sample (tests/unit/gds_sample.cpp) into a temporary
folder, reads the file with KLayout's Python module and compares cells,
boxes, labels and bounding box with EXPECTED below. Two negative tests
make sure that check_gds fails on a truncated file and on a file with one
shape moved by 5 nm.

Run with /opt/eda/bin/python3 -m pytest tests/python/test_gds_klayout.py
"""

import shutil
import struct
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
GDS_SAMPLE = ROOT / "build" / "cmake" / "gds_sample"

# The layout that gds_sample.cpp draws; keep the two in step.
# Boxes are (x0, y0, x1, y1) in dbu (1 nm); labels are (layer, datatype, text, x, y).
EXPECTED = {
    "top": "SAMPLE",
    "dbu": 0.001,
    "boxes": {
        (1, 0): [(240, 300, 1200, 1000), (240, 2200, 1200, 3400)],  # Activ
        (5, 0): [(640, 150, 800, 3630)],  # GatPoly
        (8, 0): [  # Metal1
            (0, -240, 1440, 240),
            (0, 3540, 1440, 4020),
            (960, 1000, 1120, 2600),
        ],
        (8, 2): [(960, 1600, 1120, 1900)],  # Metal1.pin
    },
    "labels": [(8, 25, "A", 720, 1890), (8, 25, "VDD", 720, 3780)],  # Metal1.text
    "bbox": (0, -240, 1440, 4020),
}


def check_gds(path, expected):
    """Read path with KLayout and compare it with expected.

    Raises AssertionError on any difference, or when KLayout cannot read
    the file.
    """
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise AssertionError(f"KLayout cannot read {path}: {err}") from err

    if abs(layout.dbu - expected["dbu"]) > 1e-12:
        raise AssertionError(f"dbu {layout.dbu}, expected {expected['dbu']}")

    tops = [c.name for c in layout.top_cells()]
    if tops != [expected["top"]]:
        raise AssertionError(f"top cells {tops}, expected [{expected['top']!r}]")
    if layout.cells() != 1:
        raise AssertionError(f"{layout.cells()} cells, expected 1")
    top = layout.top_cells()[0]

    boxes = {}
    labels = []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        key = (info.layer, info.datatype)
        for shape in top.shapes(li).each():
            if shape.is_box():
                b = shape.box
            elif shape.is_polygon() and shape.polygon.is_box():
                b = shape.polygon.bbox()
            elif shape.is_text():
                t = shape.text
                tr = t.trans
                if tr.rot != 0 or tr.is_mirror():
                    raise AssertionError(f"label {t.string!r} on {key} is rotated or mirrored")
                labels.append((info.layer, info.datatype, t.string, tr.disp.x, tr.disp.y))
                continue
            else:
                raise AssertionError(f"unexpected shape on {key}: {shape}")
            boxes.setdefault(key, []).append((b.left, b.bottom, b.right, b.top))

    want_boxes = {k: sorted(v) for k, v in expected["boxes"].items()}
    got_boxes = {k: sorted(v) for k, v in boxes.items()}
    for key in sorted(set(want_boxes) | set(got_boxes)):
        got = got_boxes.get(key, [])
        want = want_boxes.get(key, [])
        if got != want:
            raise AssertionError(f"boxes on layer {key[0]}/{key[1]}: got {got}, expected {want}")

    if sorted(labels) != sorted(expected["labels"]):
        raise AssertionError(f"labels: got {sorted(labels)}, expected {sorted(expected['labels'])}")

    bb = top.bbox()
    got_bbox = (bb.left, bb.bottom, bb.right, bb.top)
    if got_bbox != tuple(expected["bbox"]):
        raise AssertionError(f"bbox: got {got_bbox}, expected {expected['bbox']}")


def run_sample(out):
    """Run gds_sample into out; it must exit 0 and print nothing."""
    if not GDS_SAMPLE.is_file():
        pytest.fail(f"{GDS_SAMPLE} is missing: build it first (target gds_sample)")
    proc = subprocess.run(
        [str(GDS_SAMPLE), str(out)], capture_output=True, text=True, timeout=60
    )
    assert proc.returncode == 0, f"gds_sample exit {proc.returncode}: {proc.stderr}"
    assert proc.stdout == "" and proc.stderr == "", (proc.stdout, proc.stderr)
    assert not Path(str(out) + ".tmp").exists()


def gds_records(data):
    """Yield (offset, length, record type and data type) for each record."""
    pos = 0
    while pos + 4 <= len(data):
        length, rtype = struct.unpack(">HH", data[pos : pos + 4])
        if length < 4:
            raise ValueError(f"record length {length} at {pos}")
        yield pos, length, rtype
        pos += length


def test_sample_reads_back(tmp_path):
    out = tmp_path / "sample.gds"
    run_sample(out)
    check_gds(out, EXPECTED)
    # A second run gives the same bytes.
    again = tmp_path / "again.gds"
    run_sample(again)
    assert out.read_bytes() == again.read_bytes()


def test_truncated_file_fails(tmp_path):
    out = tmp_path / "sample.gds"
    run_sample(out)
    cut = tmp_path / "cut.gds"
    shutil.copyfile(out, cut)
    data = cut.read_bytes()
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(AssertionError, match="cannot read"):
        check_gds(cut, EXPECTED)


def test_moved_shape_fails(tmp_path):
    out = tmp_path / "sample.gds"
    run_sample(out)
    data = bytearray(out.read_bytes())
    # Move the first BOUNDARY (Activ 240,300;1200,1000) right by 5 nm:
    # add 5 to each x of its XY record.
    in_boundary = False
    for pos, length, rtype in gds_records(data):
        if rtype == 0x0800:  # BOUNDARY
            in_boundary = True
        elif rtype == 0x1003 and in_boundary:  # XY
            n = (length - 4) // 4
            xy = list(struct.unpack(f">{n}i", data[pos + 4 : pos + length]))
            xy[0::2] = [x + 5 for x in xy[0::2]]
            data[pos + 4 : pos + length] = struct.pack(f">{n}i", *xy)
            break
    else:
        pytest.fail("no BOUNDARY XY record in the sample")
    moved = tmp_path / "moved.gds"
    moved.write_bytes(bytes(data))
    with pytest.raises(AssertionError, match="boxes on layer 1/0"):
        check_gds(moved, EXPECTED)
