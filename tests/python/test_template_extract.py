"""template/sg13g2.tmpl is generated: a fresh run of template/extract.py on the kit gives
the committed file byte for byte, and the extractor stops on a kit file that is missing."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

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


def test_device_range_read_from_the_pcell_parameters(tmp_path):
    sys.path.insert(0, str(ROOT / "template"))
    import extract

    good = {f"{kind}_{bound}{size}": "10u" if bound == "max" else "0.15u"
            for kind in ("nmos", "pmos") for size in ("W", "L") for bound in ("min", "max")}
    path = tmp_path / "tech.json"
    path.write_text(json.dumps({"techParams": good}))
    assert extract.read_devices(path)["pmos_l_max"] == 10.0

    # A missing value and one without its unit each stop the extractor
    for broken in ({k: v for k, v in good.items() if k != "nmos_maxW"}, dict(good, nmos_minL="0.13")):
        path.write_text(json.dumps({"techParams": broken}))
        with pytest.raises(SystemExit, match="no value in um"):
            extract.read_devices(path)
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        extract.read_devices(path)
