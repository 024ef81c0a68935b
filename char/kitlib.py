# Thresholds and index grid of the kit's Liberty

import re

from . import spice

LIB = spice.KIT / "libs.ref" / "sg13g2_stdcell" / "lib"
TEMPLATE = "TIMING_DELAY_7x7ds1"
CONSTRAINT = "CONSTRAINT_4x4"
THRESHOLDS = ["input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library"]


class KitError(Exception):
    pass


def path(corner):
    return LIB / f"sg13g2_stdcell_{corner}.lib"


def numbers(text):
    return [float(x) for x in text.split(",")]


def read(corner):
    """Index values (ns, pF) of the delay and constraint templates, and the thresholds."""
    try:
        text = path(corner).read_text()
    except OSError as e:
        raise KitError(f"no kit Liberty for {corner} ({e})")
    out = {"thresholds": {}}
    for name in THRESHOLDS:
        m = re.search(rf"\b{name}\s*:\s*([0-9.]+)\s*;", text)
        if not m:
            raise KitError(f"{path(corner)}: no {name}")
        out["thresholds"][name] = float(m.group(1))
    for key, template in (("delay", TEMPLATE), ("constraint", CONSTRAINT)):
        m = re.search(rf"lu_table_template\s*\(\s*{template}\s*\)\s*\{{(.*?)\}}", text, re.S)
        if not m:
            raise KitError(f"{path(corner)}: no template {template}")
        body = m.group(1)
        indexes = re.findall(r'index_(\d)\s*\(\s*"([^"]*)"\s*\)', body)
        out[key] = {f"index_{n}": numbers(values) for n, values in indexes}
    if len(out["delay"].get("index_1", [])) != 7 or len(out["delay"].get("index_2", [])) != 7:
        raise KitError(f"{path(corner)}: {TEMPLATE} is not 7 x 7")
    return out
