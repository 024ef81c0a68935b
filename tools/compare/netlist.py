"""Reading SPICE device lines of the kit's MOS subcircuits, for kocgen's comparisons.

A device line is `NAME DRAIN GATE SOURCE BULK MODEL key=value ...` with MODEL sg13_lv_nmos
or sg13_lv_pmos (the annotated netlist and signoff's extraction both write X instances so).
Values take SPICE suffixes (f p n u m k meg). Anything else inside the subcircuit that is not
a comment, a capacitor (C...) or .ends is an error with its line: a comparison never runs on
a netlist it could not read in full.
"""
import re
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(Exception):
    pass


def number(text, where):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-zA-Z]*", text.strip().lower())
    if not m:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def devices(path, subckt):
    """The MOS devices of `subckt` in the file at `path`: dicts with name, d, g, s, b, type
    ('n' or 'p') and the numeric parameters (w, l, as, ad, ps, pd ...)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    out, inside, found = [], False, False
    for k, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        where = f"{path}:{k}"
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == subckt.lower()
            found |= inside
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if low[0] == "c":
            continue
        if low[0] not in "xm":
            raise NetlistError(f"{where}: an element kocgen does not compare: {line!r}")
        words = line.split()
        pos = [w for w in words if "=" not in w]
        if len(pos) != 6 or pos[5].lower() not in MODELS:
            raise NetlistError(f"{where}: not a device line of sg13_lv_nmos or sg13_lv_pmos: {line!r}")
        params = {}
        for w in words[6:]:
            if "=" not in w:
                raise NetlistError(f"{where}: {w!r} is not key=value")
            key, val = w.split("=", 1)
            params[key.lower()] = number(val, where)
        for key in ("w", "l", "as", "ad", "ps", "pd"):
            if key not in params:
                raise NetlistError(f"{where}: device {pos[0]} has no {key}")
        out.append({"name": pos[0], "d": pos[1], "g": pos[2], "s": pos[3], "b": pos[4],
                    "type": MODELS[pos[5].lower()], **params})
    if not found:
        raise NetlistError(f"{path}: no .subckt {subckt}")
    if not out:
        raise NetlistError(f"{path}: .subckt {subckt} holds no device")
    return out
