#!/usr/bin/env python3
"""Write template/sg13g2.tmpl from the IHP SG13G2 kit. Run with $PYTHON_EXE (it has klayout).

    $PYTHON_EXE template/extract.py [--pdk-root DIR] [--flow-home DIR] [-o template/sg13g2.tmpl]

Every value is read from a kit or platform file; nothing is typed here:
  1. layer names and numbers: the kit's KLayout layer properties (sg13g2.lyp);
  2. row, site, rails, tap strips, pSD and NWell: the kit's stdcell GDS (sg13g2_inv_1) and LEF;
  3. rule values: the KLayout DRC deck's default rule file (sg13g2_tech_default.json);
  4. Metal1 and Metal2 pitch: the technology LEF;
  5. the router's track grid: the ORFS ihp-sg13g2 platform's make_tracks.tcl;
  6. the device range of sg13_lv_nmos and sg13_lv_pmos: the kit's PCell parameters (sg13g2_tech.json).
Any value that cannot be found stops the script with the file and the item.
"""
import argparse
import json
import os
import re
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

KIT = "ihp-sg13g2"
REF_CELL = "sg13g2_inv_1"

# template layer key -> the kit's layer name in the layer properties file
LAYERS = {
    "activ": "Activ.drawing",
    "gatpoly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "prboundary": "prBoundary.boundary",
}

# template rule key -> the DRC deck's rule value name. Each is a length in um, except the
# two areas (um2), which the template names *_area.
RULES = {
    "grid": "grid",
    "act_a": "Act_a", "act_b": "Act_b", "act_c": "Act_c",
    "gat_a": "Gat_a", "gat_b": "Gat_b", "gat_c": "Gat_c", "gat_d": "Gat_d",
    "gat_e_area": "Gat_e",
    "cnt_a": "Cnt_a", "cnt_b": "Cnt_b", "cnt_c": "Cnt_c", "cnt_d": "Cnt_d",
    "cnt_e": "Cnt_e", "cnt_f": "Cnt_f", "cnt_g1": "Cnt_g1", "cnt_g2": "Cnt_g2",
    "m1_a": "M1_a", "m1_b": "M1_b", "m1_c1": "M1_c1", "m1_d_area": "M1_d", "m1_e": "M1_e",
    "v1_a": "V1_a", "v1_b": "V1_b", "v1_c": "V1_c", "v1_c1": "V1_c1",
    "psd_c": "pSD_c", "psd_d": "pSD_d", "psd_i": "pSD_i", "psd_j": "pSD_j",
    "nw_c": "NW_c", "nw_d": "NW_d",
}


# template device key -> the PCell parameter of the kit's nmos and pmos
DEVICES = {
    f"{kind}_{size}_{bound}": f"{kind}_{bound}{size.upper()}"
    for kind in ("nmos", "pmos") for size in ("w", "l") for bound in ("min", "max")
}


def fail(msg):
    sys.exit(f"extract.py: {msg}")


def um(v):
    """A value in um, printed on the 0.001 grid without float noise."""
    return float(f"{v:.3f}")


def read_layers(lyp):
    tree = ET.parse(lyp)
    found = {}
    for props in tree.getroot().iter("properties"):
        name, src = props.findtext("name"), props.findtext("source")
        if name and src:
            found[name] = src
    out = {}
    for key, name in LAYERS.items():
        src = found.get(name)
        if src is None:
            fail(f"{lyp}: no layer named {name}")
        m = re.match(r"\s*(\d+)/(\d+)", src)
        if not m:
            fail(f"{lyp}: layer {name} has source {src!r}, not L/D")
        out[key] = [int(m.group(1)), int(m.group(2))]
    return out


def read_rules(path):
    with open(path) as f:
        data = json.load(f)
    rules = data.get("drc_rules")
    if not isinstance(rules, dict):
        fail(f"{path}: no drc_rules table")
    out = {}
    for key, name in RULES.items():
        if name not in rules:
            fail(f"{path}: no rule value {name}")
        out[key] = um(rules[name])
    return out


def lef_block(text, kind, name, path):
    m = re.search(rf"^\s*{kind}\s+{re.escape(name)}\b(.*?)^\s*END\s+{re.escape(name)}\b", text, re.S | re.M)
    if not m:
        fail(f"{path}: no {kind} {name}")
    return m.group(1)


def lef_number(block, key, path, what):
    m = re.search(rf"^\s*{key}\s+([-0-9.]+)", block, re.M)
    if not m:
        fail(f"{path}: no {key} in {what}")
    return um(float(m.group(1)))


def read_row(gds, cell_lef, layers):
    text = open(cell_lef).read()
    site = lef_block(text, "SITE", "CoreSite", cell_lef)
    m = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", site)
    if not m:
        fail(f"{cell_lef}: no SIZE in SITE CoreSite")
    site_w, site_h = um(float(m.group(1))), um(float(m.group(2)))
    macro = lef_block(text, "MACRO", REF_CELL, cell_lef)
    vss = lef_block(macro, "PIN", "VSS", cell_lef)
    rails = [tuple(map(float, r)) for r in re.findall(r"RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)", vss)]
    rail = [r for r in rails if abs(r[1] + r[3]) < 1e-6]  # the rectangle centred on y = 0
    if not rail:
        fail(f"{cell_lef}: no VSS rail centred on y = 0 in {REF_CELL}")
    rail_width = um(rail[0][3] - rail[0][1])

    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(REF_CELL)
    if cell is None:
        fail(f"{gds}: no cell {REF_CELL}")
    dbu = ly.dbu

    def boxes(key):
        li = ly.find_layer(*layers[key])
        if li is None:
            fail(f"{gds}: {REF_CELL} has no layer {layers[key]}")
        return [s.bbox() for s in cell.shapes(li).each() if not s.is_text()]

    bnd = boxes("prboundary")
    if len(bnd) != 1:
        fail(f"{gds}: {REF_CELL} has {len(bnd)} prBoundary shapes, not 1")
    width, height = bnd[0].width() * dbu, bnd[0].height() * dbu
    if abs(height - site_h) > 1e-6:
        fail(f"{gds}: {REF_CELL} height {height} differs from CoreSite {site_h}")

    # Activ strips under the rails: the Activ boxes that span the whole cell width.
    taps = [b for b in boxes("activ") if b.left <= 0 and b.right >= bnd[0].right]
    low = [b for b in taps if b.bottom < 0 < b.top]
    if len(low) != 1:
        fail(f"{gds}: {REF_CELL}: no single Activ strip across y = 0")
    tap_w = um(low[0].height() * dbu)

    # Contacts on the VSS rail: pitch and the first one's left edge.
    conts = sorted({(b.left, b.right) for b in boxes("cont") if b.bottom < 0 < b.top})
    if len(conts) < 2:
        fail(f"{gds}: {REF_CELL}: fewer than two contacts on the VSS rail")
    pitch = um((conts[1][0] - conts[0][0]) * dbu)
    x0 = um(conts[0][0] * dbu)

    psd = boxes("psd")
    psd_tap = [b for b in psd if b.bottom < 0 < b.top]
    psd_pmos = [b for b in psd if b.bottom > 0]
    if len(psd_tap) != 1 or len(psd_pmos) != 1:
        fail(f"{gds}: {REF_CELL}: expected one pSD over the VSS tap and one over the PMOS")
    nw = boxes("nwell")
    if len(nw) != 1:
        fail(f"{gds}: {REF_CELL}: expected one NWell")
    return {
        "height": um(height),
        "site": site_w,
        "ref_width": um(width),
        "rail_width": rail_width,
        "tap_activ_width": tap_w,
        "tap_cont_pitch": pitch,
        "tap_cont_x0": x0,
        "psd_tap_half": um(psd_tap[0].top * dbu),
        "psd_overhang": um(-psd_tap[0].left * dbu),
        "psd_pmos_y0": um(psd_pmos[0].bottom * dbu),
        "psd_pmos_y1": um(psd_pmos[0].top * dbu),
        "nwell_y0": um(nw[0].bottom * dbu),
        "nwell_y1": um(nw[0].top * dbu),
        "nwell_overhang": um(-nw[0].left * dbu),
    }


def read_tech(tech_lef):
    text = open(tech_lef).read()
    m1 = lef_block(text, "LAYER", "Metal1", tech_lef)
    m2 = lef_block(text, "LAYER", "Metal2", tech_lef)
    return {
        "metal1_pitch": lef_number(m1, "PITCH", tech_lef, "LAYER Metal1"),
        "metal1_width": lef_number(m1, "WIDTH", tech_lef, "LAYER Metal1"),
        "metal2_pitch": lef_number(m2, "PITCH", tech_lef, "LAYER Metal2"),
        "manufacturing_grid": um(float(re.search(r"MANUFACTURINGGRID\s+([0-9.]+)", text).group(1))),
    }


def read_tracks(tcl):
    out = {}
    text = open(tcl).read()
    for layer in ("Metal1", "Metal2"):
        m = re.search(rf"make_tracks\s+{layer}\s+(.*)", text)
        if not m:
            fail(f"{tcl}: no make_tracks {layer}")
        args = dict(re.findall(r"-(\w+)\s+([-0-9.]+)", m.group(1)))
        for k in ("x_offset", "x_pitch", "y_offset", "y_pitch"):
            if k not in args:
                fail(f"{tcl}: make_tracks {layer} has no -{k}")
            out[f"{layer.lower()}_{k}"] = um(float(args[k]))
    return out


def read_devices(path):
    with open(path) as f:
        params = json.load(f).get("techParams")
    if not isinstance(params, dict):
        fail(f"{path}: no techParams table")
    out = {}
    for key, name in DEVICES.items():
        m = re.fullmatch(r"([0-9.]+)u", str(params.get(name, "")))
        if not m:
            fail(f"{path}: no value in um for {name}")
        out[key] = um(float(m.group(1)))
    return out


def toml_table(name, values, comment):
    lines = [f"# {comment}", f"[{name}]"]
    for k, v in values.items():
        lines.append(f"{k} = {json.dumps(v) if isinstance(v, (list, str)) else repr(v)}")
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    ap.add_argument("--flow-home", default=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    ap.add_argument("-o", "--output", default="template/sg13g2.tmpl")
    a = ap.parse_args()
    kit = os.path.join(a.pdk_root, KIT)
    tech = os.path.join(kit, "libs.tech/klayout/tech")
    ref = os.path.join(kit, "libs.ref/sg13g2_stdcell")
    files = {
        "lyp": os.path.join(tech, "sg13g2.lyp"),
        "rules": os.path.join(tech, "drc/rule_decks/sg13g2_tech_default.json"),
        "gds": os.path.join(ref, "gds/sg13g2_stdcell.gds"),
        "cell_lef": os.path.join(ref, "lef/sg13g2_stdcell.lef"),
        "tech_lef": os.path.join(ref, "lef/sg13g2_tech.lef"),
        "tracks": os.path.join(a.flow_home, "platforms", KIT, "make_tracks.tcl"),
        "pcells": os.path.join(kit, "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"),
    }
    for k, p in files.items():
        if not os.path.isfile(p):
            fail(f"missing kit file {p}")
    layers = read_layers(files["lyp"])
    out = [
        "# GENERATED by template/extract.py from the IHP SG13G2 kit and the ORFS ihp-sg13g2 platform.",
        "# Do not edit: run `make template` to write it again. Lengths in um, areas in um2.",
        "",
        toml_table("source", {"kit": KIT, "ref_cell": REF_CELL},
                   "where the row values were read"),
        toml_table("layers", layers, "layer and datatype, from the kit's KLayout layer properties"),
        toml_table("row", read_row(files["gds"], files["cell_lef"], layers),
                   f"row, site, rails, taps, pSD and NWell, from {REF_CELL} (GDS) and CoreSite (LEF)"),
        toml_table("rules", read_rules(files["rules"]),
                   "rule values, from the KLayout DRC deck's default rule file"),
        toml_table("tech", read_tech(files["tech_lef"]), "from the technology LEF"),
        toml_table("tracks", read_tracks(files["tracks"]),
                   "the router's track grid, from the platform's make_tracks.tcl"),
        toml_table("devices", read_devices(files["pcells"]),
                   "sg13_lv_nmos and sg13_lv_pmos range, from the kit's PCell parameters"),
    ]
    text = "\n".join(out)
    tmp = a.output + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, a.output)


if __name__ == "__main__":
    main()
