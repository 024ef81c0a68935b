"""The declared input edge and its scaling"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import edge  # noqa: E402

# 20% to 80% over 3 units, 10% to 90% over 4.5
POINTS = [(0.0, 0.0), (1.0, 0.2), (4.0, 0.8), (6.0, 1.0)]
SYMMETRIC = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
             "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0}
WIDE_FALL = dict(SYMMETRIC, slew_lower_threshold_pct_fall=10.0, slew_upper_threshold_pct_fall=90.0)


def near(value, rel=1e-9):
    """pytest.approx without its absolute floor of 1e-12, which would pass any two values in ps."""
    return pytest.approx(value, rel=rel, abs=0)


def config(tmp_path, text):
    path = tmp_path / "kocgen.toml"
    path.write_text(text)
    return path


# Reading the shape

def test_a_good_waveform_reads(tmp_path):
    path = config(tmp_path, "[models]\nwaveform = [[0, 0.0], [1.0, 0.2], [4.0, 0.8], [6.0, 1]]\n")
    assert edge.shape(path) == POINTS


def test_times_just_apart_read(tmp_path):
    path = config(tmp_path, "[models]\nwaveform = [[0.0, 0.0], [1.0, 0.5], [1.001, 1.0]]\n")
    assert edge.shape(path)[-1] == (1.001, 1.0)


def test_the_sign_off_waveform_reads():
    points = edge.shape()
    assert points[0] == (0.0, 0.0) and points[-1][1] == 1.0


@pytest.mark.parametrize("text", [
    "[library]\ncells = []\n",
    "[models]\nshape = [[0.0, 0.0], [1.0, 1.0]]\n",
    "[models]\nwaveform = [[0.0, 0.0], [1.0, 1.0]\n",
    "[models]\nwaveform = [[0.0, 0.0], [\"x\", 0.5], [2.0, 1.0]]\n",
    "[models]\nwaveform = [[0.0, 0.0], [1.0, 0.5, 0.7], [2.0, 1.0]]\n",
    "[models]\nwaveform = 1.0\n",
], ids=["no models table", "no waveform key", "cut short", "a word for a time", "three numbers", "no list"])
def test_a_missing_or_garbled_waveform_fails(tmp_path, text):
    with pytest.raises(edge.EdgeError, match=r"no \[models\] waveform"):
        edge.shape(config(tmp_path, text))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(edge.EdgeError, match=r"no \[models\] waveform"):
        edge.shape(tmp_path / "none.toml")


@pytest.mark.parametrize("points", [
    "[[0.0, 0.0], [1.0, nan], [2.0, 1.0]]",
    "[[0.0, 0.0], [nan, 0.5], [2.0, 1.0]]",
    "[[0.0, 0.0], [1.0, 0.5], [inf, 1.0]]",
])
def test_a_number_that_is_no_number_fails(tmp_path, points):
    with pytest.raises(edge.EdgeError, match="no number"):
        edge.shape(config(tmp_path, f"[models]\nwaveform = {points}\n"))


@pytest.mark.parametrize("points", [
    "[[0.0, 0.0], [2.0, 0.5], [1.0, 1.0]]",
    "[[0.0, 0.0], [1.0, 0.5], [1.0, 1.0]]",
    "[[0.0, 0.0], [1.0, 0.6], [2.0, 0.5], [3.0, 1.0]]",
    "[[0.0, 0.0], [1.0, 0.5], [2.0, 0.5], [3.0, 1.0]]",
], ids=["times fall", "times equal", "shares fall", "shares equal"])
def test_times_and_shares_must_rise(tmp_path, points):
    with pytest.raises(edge.EdgeError, match="must both rise"):
        edge.shape(config(tmp_path, f"[models]\nwaveform = {points}\n"))


@pytest.mark.parametrize("points", [
    "[[0.0, 0.001], [1.0, 1.0]]",
    "[[0.0, 0.0], [1.0, 0.999]]",
    "[[0.0, 0.0], [1.0, 1.001]]",
    "[[0.0, 0.0]]",
])
def test_shares_must_run_from_0_to_1(tmp_path, points):
    with pytest.raises(edge.EdgeError, match="from share 0 to share 1"):
        edge.shape(config(tmp_path, f"[models]\nwaveform = {points}\n"))


# Crossings and scaling

def test_crossing_between_points_and_at_a_point():
    assert edge.crossing(POINTS, 0.5) == near(2.5)
    assert edge.crossing(POINTS, 0.2) == 1.0
    assert edge.crossing(POINTS, 0.0) == 0.0
    assert edge.crossing(POINTS, 1.0) == 6.0


@pytest.mark.parametrize("share", [1.001, -0.001])
def test_a_share_never_reached_fails(share):
    with pytest.raises(edge.EdgeError, match="never reaches"):
        edge.crossing(POINTS, share)


@pytest.mark.parametrize("lower, upper, unit", [(0.2, 0.8, 30e-12), (0.1, 0.9, 20e-12)])
def test_the_scaled_span_is_the_slew(lower, upper, unit):
    scaled = edge.scaled(POINTS, 90e-12, lower, upper)
    assert scaled == [(near(t * unit), s) for t, s in POINTS]
    assert edge.crossing(scaled, upper) - edge.crossing(scaled, lower) == near(90e-12)


def test_the_sign_off_waveform_spans_the_slew():
    scaled = edge.scaled(edge.shape(), 640.8e-12, 0.2, 0.8)
    assert edge.crossing(scaled, 0.8) - edge.crossing(scaled, 0.2) == near(640.8e-12)


def test_a_fall_takes_its_thresholds_from_the_other_rail():
    table = dict(SYMMETRIC, slew_lower_threshold_pct_fall=30.0, slew_upper_threshold_pct_fall=80.0)
    assert edge.thresholds(table, "rise") == (0.2, 0.8)
    assert edge.thresholds(table, "fall") == (near(0.2), near(0.7))


# Edges in volts

def test_a_fall_mirrors_a_rise():
    rise = edge.volts(POINTS, 90e-12, 1e-9, "rise", SYMMETRIC, 1.2)
    fall = edge.volts(POINTS, 90e-12, 1e-9, "fall", SYMMETRIC, 1.2)
    assert rise == [(near(1e-9 + t * 30e-12), near(1.2 * s)) for t, s in POINTS]
    assert [t for t, _ in fall] == [t for t, _ in rise]
    assert [v for _, v in fall] == [near(1.2 - v) for _, v in rise]

    # Fall from 80% to 20% of 1.2 V, that is 0.96 V at 1.03 ns to 0.24 V at 1.12 ns
    assert fall[1] == (near(1.03e-9), near(0.96)) and fall[2] == (near(1.12e-9), near(0.24))


def test_the_length_is_the_whole_shape():
    assert edge.length(POINTS, 90e-12, "rise", SYMMETRIC) == near(180e-12)
    assert edge.length(POINTS, 90e-12, "fall", WIDE_FALL) == near(120e-12)


def test_middle_of_a_rise_and_of_a_fall():
    # Rise at 30 ps a unit; fall at 20 ps a unit with 10% and 90% thresholds
    assert edge.middle(POINTS, 90e-12, "rise", SYMMETRIC) == near(75e-12)
    assert edge.middle(POINTS, 90e-12, "fall", WIDE_FALL) == near(50e-12)

    # A fall passes 20% of the swing where the shape passes 0.8
    assert edge.middle(POINTS, 90e-12, "rise", SYMMETRIC, share=0.2) == near(30e-12)
    assert edge.middle(POINTS, 90e-12, "fall", SYMMETRIC, share=0.2) == near(120e-12)
