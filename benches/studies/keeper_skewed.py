#!/usr/bin/env python3
"""Keeper stall margins at the skewed corners sf and fs, a study beside the keeper rows."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import keeper_stall  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def main():
    out = ROOT / "build" / "studies" / "keeper_skewed"
    for cell in ("C2_1", "C2R_1", "ACP2_1"):
        extracted = out / "extracted"
        r = subprocess.run(["signoff", "extract", "signoff/kocgen.toml", cell, "--to", str(extracted),
                            "--out", str(out / "extract")], cwd=ROOT, capture_output=True, text=True)
        if r.returncode != 0:
            sys.exit(f"keeper_skewed: signoff extract {cell} failed:\n{r.stdout}{r.stderr}")
        for corner in ("sf", "fs"):
            folder = out / cell / corner
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(f"* {corner}, 1.20 V, 25 C\n.lib {MODELS}/cornerMOSlv.lib mos_{corner}\n.temp 25\n"
                              ".param vdd=1.2\n")
            os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_VDD="1.2",
                              SIGNOFF_NETLIST=str(extracted / f"{cell}.spice"))
            print(f"== {cell} {corner}", flush=True)
            if keeper_stall.main([cell]) != 0:
                sys.exit(f"keeper_skewed: {cell} at {corner} failed")


if __name__ == "__main__":
    main()
