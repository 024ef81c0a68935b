"""template/sg13g2.tmpl is generated: a fresh run of template/extract.py on the kit gives
the committed file byte for byte, and the extractor stops on a kit file that is missing."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def run_extract(tmp_path, **env_over):
    out = tmp_path / "sg13g2.tmpl"
    env = dict(os.environ, **env_over)
    return out, subprocess.run(
        [sys.executable, str(ROOT / "template" / "extract.py"),
         "--pdk-root", env.get("PDK_ROOT", "/opt/pdk"),
         "--flow-home", env.get("FLOW_HOME", "/opt/orfs/flow"), "-o", str(out)],
        capture_output=True, text=True, env=env)


def test_committed_template_equals_a_fresh_extraction(tmp_path):
    out, r = run_extract(tmp_path)
    assert r.returncode == 0, r.stderr
    assert out.read_text() == (ROOT / "template" / "sg13g2.tmpl").read_text()


def test_missing_kit_file_stops_the_extractor(tmp_path):
    out, r = run_extract(tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert r.returncode != 0
    assert "missing kit file" in r.stderr
    assert not out.exists()
