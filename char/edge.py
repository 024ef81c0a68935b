# The declared input edge

import math
import tomllib
from pathlib import Path

from . import spice

CONFIG = spice.ROOT / "signoff" / "kocgen.toml"


class EdgeError(Exception):
    pass


def shape(config=CONFIG):
    """[models] waveform of the sign-off configuration: (time, share of swing) pairs."""
    try:
        points = tomllib.loads(Path(config).read_text())["models"]["waveform"]
        points = [(float(t), float(s)) for t, s in points]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as e:
        raise EdgeError(f"{config}: no [models] waveform ({e})") from None
    if len(points) < 2 or points[0][1] != 0.0 or points[-1][1] != 1.0:
        raise EdgeError(f"{config}: the waveform must run from share 0 to share 1")
    if not all(math.isfinite(t) and math.isfinite(s) for t, s in points):
        raise EdgeError(f"{config}: the waveform holds a time or share that is no number")
    if any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(points, points[1:])):
        raise EdgeError(f"{config}: the waveform's times and shares must both rise at every point")
    return points


def crossing(points, share):
    """Time at which the shape passes a share, by straight lines between its points."""
    for (t0, s0), (t1, s1) in zip(points, points[1:]):
        if s0 <= share <= s1:
            return t0 + (t1 - t0) * (share - s0) / (s1 - s0)
    raise EdgeError(f"the waveform never reaches a share of {share}")


def scaled(points, slew, lower, upper):
    """The shape in seconds from its start, stretched so that its span between the lower and upper
    slew thresholds (shares) is the slew."""
    span = crossing(points, upper) - crossing(points, lower)
    return [(t * slew / span, s) for t, s in points]


def thresholds(table, edge):
    """Lower and upper slew thresholds as shares of the rising shape. A falling edge mirrors the
    shape, so its thresholds are taken from the other rail."""
    lower = table[f"slew_lower_threshold_pct_{edge}"] / 100
    upper = table[f"slew_upper_threshold_pct_{edge}"] / 100
    return (lower, upper) if edge == "rise" else (1 - upper, 1 - lower)


def volts(waveform, slew, start, edge, table, vdd):
    """(time, volts) of one edge from start, rising from 0 or falling from vdd."""
    lower, upper = thresholds(table, edge)
    return [(start + t, vdd * (s if edge == "rise" else 1 - s)) for t, s in scaled(waveform, slew, lower, upper)]


def length(waveform, slew, edge, table):
    lower, upper = thresholds(table, edge)
    return scaled(waveform, slew, lower, upper)[-1][0]


def middle(waveform, slew, edge, table, share=0.5):
    """Time from the edge's start to its crossing of a share of the swing."""
    lower, upper = thresholds(table, edge)
    return crossing(scaled(waveform, slew, lower, upper), share if edge == "rise" else 1 - share)
