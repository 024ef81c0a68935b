"""The mutex bench's own figures (benches/mutex_grants.py): the lower grant just above and just
under mid-rail, each grant the lower in turn, runs that end with no grant or both, and missing or
garbled waveforms; then, on MUTEX2_1's extracted netlist, the post script's peak for hand-over a
against the same peak read by ngspice's own .meas in that run."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import mutex_grants as bench  # noqa: E402

VDD = 1.2


def waves(tmp_path, rows, names=("v(a_g1)", "v(a_g2)")):
    path = tmp_path / "grants.txt"
    lines = [" ".join(("time",) + tuple(names))]
    lines += [" ".join(f"{v:g}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    return bench.figures(*bench.read(path), VDD)


def test_lower_grant_just_above_and_under_mid_rail(tmp_path):
    above = waves(tmp_path, [(0, 0, 0), (1e-9, 1.2, 0.601), (2e-9, 1.2, 0)])
    assert run(above)["both_high_frac"] == pytest.approx(0.601 / 1.2)
    assert run(above)["both_high_frac"] > 0.5
    under = waves(tmp_path, [(0, 0, 0), (1e-9, 1.2, 0.599), (2e-9, 1.2, 0)])
    assert run(under)["both_high_frac"] < 0.5


def test_either_grant_may_be_the_lower(tmp_path):
    one = run(waves(tmp_path, [(0, 0, 0), (1e-9, 0.3, 1.2), (2e-9, 1.2, 0)]))
    two = run(waves(tmp_path, [(0, 0, 0), (1e-9, 1.2, 0.3), (2e-9, 1.2, 0)]))
    assert one["both_high_frac"] == pytest.approx(0.25) == two["both_high_frac"]


def test_largest_over_cases_in_both_orders(tmp_path):
    names = ("v(p1_g1)", "v(p1_g2)", "v(m1_g1)", "v(m1_g2)")
    first = run(waves(tmp_path, [(0, 0, 0, 0, 0), (1e-9, 0.2, 1.2, 0.4, 1.2), (2e-9, 1.2, 0, 0, 1.2)], names))
    second = run(waves(tmp_path, [(0, 0, 0, 0, 0), (1e-9, 0.4, 1.2, 0.2, 1.2), (2e-9, 1.2, 0, 0, 1.2)], names))
    assert first["both_high_frac"] == pytest.approx(0.4 / 1.2) == second["both_high_frac"]
    assert first["peak_m1"] == pytest.approx(0.4 / 1.2) and second["peak_p1"] == pytest.approx(0.4 / 1.2)


def test_a_run_must_end_with_exactly_one_grant(tmp_path):
    with pytest.raises(bench.BenchError, match="ends with 0 grants"):
        run(waves(tmp_path, [(0, 0, 0), (2e-9, 0.5, 0.5)]))
    with pytest.raises(bench.BenchError, match="ends with 2 grants"):
        run(waves(tmp_path, [(0, 0, 0), (2e-9, 1.2, 1.2)]))


def test_missing_and_garbled_waveforms_fail(tmp_path, monkeypatch):
    with pytest.raises(bench.BenchError, match="no waveforms"):
        bench.read(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a_g1) v(a_g2)\n0 0 0\n1e-9 1.2 nan?\n")
    with pytest.raises(bench.BenchError, match="not a row of numbers"):
        bench.read(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text("0 0 0\n1e-9 1.2 0\n")
    with pytest.raises(bench.BenchError, match="no header"):
        bench.read(headless)
    lone = waves(tmp_path, [(0, 0), (1e-9, 1.2)], names=("v(a_g1)",))
    with pytest.raises(bench.BenchError):
        run(lone)
    # As a post script: a run with no waveforms fails
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "empty"))
    assert bench.main([]) == 1


def test_post_script_peak_matches_ngspice_meas():
    r = subprocess.run(["signoff", "sim", "signoff/kocgen.toml", "mutex_MUTEX2_1", "--corner", "typ_1p20V_25C"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    figures = dict(re.findall(r"(\w+)=([-0-9.eE+]+)", r.stdout))
    print("peak_a =", figures["peak_a"], "meas_peak_a =", figures["meas_peak_a"])
    assert float(figures["peak_a"]) == pytest.approx(float(figures["meas_peak_a"]) / VDD, abs=0.002)
    assert float(figures["both_high_frac"]) < 0.5
