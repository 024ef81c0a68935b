"""ngspice runs and their printed values"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import spice  # noqa: E402


def near(value, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any two values in ps, fF or fJ."""
    return pytest.approx(value, rel=rel, abs=0)


def ngspice(monkeypatch, stdout, stderr="", returncode=0):
    """Replace the ngspice process with one that prints `stdout`; returns the commands run."""
    commands = []

    def run(command, cwd, capture_output, text, env):
        commands.append((command, Path(cwd), env["OMP_NUM_THREADS"]))
        return subprocess.CompletedProcess(command, returncode, stdout, stderr)
    monkeypatch.setattr(spice.subprocess, "run", run)
    return commands


# Values as printed

def test_values_with_exponents_are_read():
    text = ("r0                  =  2.345000e-11 targ=  3.1e-10 trig=  2.9e-10\n"
            "F0=1E+02\n"
            "l3 = -3.25e-03\n"
            "q0_1 = .5\n")
    assert spice.parse(text, ["r0", "f0", "l3", "q0_1"], "run") == {
        "r0": near(2.345e-11), "f0": near(100.0), "l3": near(-3.25e-3),
        "q0_1": near(0.5)}


def test_a_missing_name_fails():
    with pytest.raises(spice.SpiceError, match="printed no f0"):
        spice.parse("r0 = 1.0e-10\n", ["r0", "f0"], "run")


def test_a_name_inside_another_line_is_not_read():
    with pytest.raises(spice.SpiceError, match="printed no r0"):
        spice.parse("measure r0 = 1.0e-10\n", ["r0"], "run")


@pytest.mark.parametrize("line", ["r0 = failed", "r0 = nan", "r0 = -", "r0 = 1e", "r0 = 0x10", "r0 ="])
def test_a_value_that_is_no_number_is_not_read(line):
    with pytest.raises(spice.SpiceError, match="printed no r0"):
        spice.parse(line + "\n", ["r0"], "run")


@pytest.mark.parametrize("line", ["r0 = 1.5e-10s", "r0 = 1.5x"])
def test_a_value_with_trailing_letters_is_not_read(line):
    with pytest.raises(spice.SpiceError):
        spice.parse(line + "\n", ["r0"], "run")


def test_a_value_with_two_points_fails_as_a_spice_error():
    with pytest.raises(spice.SpiceError):
        spice.parse("r0 = 1.2.3\n", ["r0"], "run")


# ngspice runs

def test_a_clean_run_gives_its_values(tmp_path, monkeypatch):
    commands = ngspice(monkeypatch, "Circuit: test\nr0 = 1.5e-10\nf0 = 2.5e-10\n")
    assert spice.run(tmp_path / "run", "* deck\n.end\n", ["r0", "f0"]) == {"r0": 1.5e-10, "f0": 2.5e-10}
    assert commands == [(["ngspice", "-b", "deck.sp"], tmp_path / "run", "1")]
    assert (tmp_path / "run" / "deck.sp").read_text() == "* deck\n.end\n"
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()
    assert "r0 = 1.5e-10" in (tmp_path / "run" / "run.log").read_text()


@pytest.mark.parametrize("stdout, stderr", [
    ("Error: measure  r0  :  (targ)  out of interval\nr0 = 1.5e-10\n", ""),
    ("r0 = 1.5e-10\n", "  ERROR on line 4 : unknown model\n"),
    ("r0 = 1.5e-10\nmeasurement f0 failed\n", ""),
])
def test_an_error_line_fails_the_run(tmp_path, monkeypatch, stdout, stderr):
    ngspice(monkeypatch, stdout, stderr)
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path, "* deck\n.end\n", ["r0"])


def test_a_nonzero_exit_fails_the_run(tmp_path, monkeypatch):
    ngspice(monkeypatch, "r0 = 1.5e-10\n", returncode=1)
    with pytest.raises(spice.SpiceError, match="exit 1"):
        spice.run(tmp_path, "* deck\n.end\n", ["r0"])


def test_a_run_that_prints_nothing_fails(tmp_path, monkeypatch):
    ngspice(monkeypatch, "")
    with pytest.raises(spice.SpiceError, match="printed no r0"):
        spice.run(tmp_path, "* deck\n.end\n", ["r0"])


def fails_then_runs(monkeypatch, failures):
    """ngspice that stops on a breakpoint `failures` times, then runs; returns each run's deck."""
    decks = []

    def run(command, cwd, capture_output, text, env):
        decks.append((Path(cwd) / "deck.sp").read_text())
        if len(decks) <= failures:
            out = "doAnalyses: TRAN:  Timestep too small; time = 7.0668e-08, timestep = 1.25e-23\n"
            return subprocess.CompletedProcess(command, 1, out, "")
        return subprocess.CompletedProcess(command, 0, "r0 = 1.5e-10\n", "")

    monkeypatch.setattr(spice.subprocess, "run", run)
    return decks


def test_a_run_stopped_on_a_breakpoint_runs_again_with_a_finer_step(tmp_path, monkeypatch):
    decks = fails_then_runs(monkeypatch, spice.RETRIES)
    deck = "* deck\n.tran 1p 9.52e-08 0 1e-11\n.end\n"
    assert spice.run(tmp_path, deck, ["r0"]) == {"r0": 1.5e-10}
    steps = [float(d.splitlines()[1].split()[-1]) for d in decks]
    assert steps == [1e-11, 9.9e-12, 9.801e-12][:spice.RETRIES + 1]
    assert all(d.splitlines()[1].split()[2] == "9.52e-08" for d in decks)


def test_a_run_that_stops_past_its_retries_fails(tmp_path, monkeypatch):
    decks = fails_then_runs(monkeypatch, spice.RETRIES + 1)
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path, "* deck\n.tran 1p 9.52e-08 0 1e-11\n.end\n", ["r0"])
    assert len(decks) == spice.RETRIES + 1


# Corners and steps

def test_the_locked_corners_give_a_header():
    text = spice.header("typ_1p20V_25C")
    assert ".param vdd=1.2" in text and ".temp 25" in text and "mos_tt" in text


def test_an_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="no corner nokit"):
        spice.header("nokit")


def test_garbled_limits_fail(tmp_path, monkeypatch):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typ_1p20V_25C"\nprocess = "tt"\nvdd = 1.2\n')
    monkeypatch.setattr(spice, "LIMITS", limits)
    with pytest.raises(spice.SpiceError, match="no corners"):
        spice.corners()
    limits.write_text("[[corner]\n")
    with pytest.raises(spice.SpiceError, match="no corners"):
        spice.corners()
    monkeypatch.setattr(spice, "LIMITS", tmp_path / "missing.toml")
    with pytest.raises(spice.SpiceError, match="no corners"):
        spice.corners()


def test_step_bound_of_an_edge():
    assert spice.max_step(1e-9) == spice.MAX_STEP
    assert spice.max_step(16e-12) == near(2e-12)
    assert spice.max_step(1e-12) == 1e-12
