#!/usr/bin/env python3
"""One-page datasheet of a kocgen cell."""
import argparse
import csv
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import lefread, library, libread  # noqa: E402
from char.arcs import KIT_INPUT  # noqa: E402

CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}
SLEW = 0.0966   # ns, a point of the kit's 7x7 delay grid
LOAD = 0.0234   # pF, likewise

# Keys of a cell's cells/NAME/datasheet.toml; kit is left out where the kit has no build of the
# same function
TEXTS = {"about": str, "power_up": str, "figures": list, "kit": list}

FIGURES = {
    "keeper_margin": "Keeper margin, the stall width of the keeper over its drawn width, on the smaller side",
    "mutex_grants": ("Both grants high (both_high_frac), the largest min(G1, G2) over skews down to zero and both "
                     "hand-overs, the old request released 2 ns after it rose"),
    "mutex_zero_skew": "Both grants high (both_high_frac) at zero skew, the worst of the mismatch samples",
}

# Rows whose limit is a least value; the worst sample of the others is their greatest
LEAST = {"keeper_margin"}

KIT_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef"
KIT_LEFS = ["sg13g2_tech.lef", "sg13g2_stdcell.lef"]

# The columns of char/kit_driver.csv, and those of them that hold numbers
KIT_DRIVER_COLUMNS = ["cell", "corner", "pin", "pin_edge", "output", "output_edge", "when", "slew_ns", "load_pf",
                      "table_ns", "driven_ns", "difference_pct", "driver"]
KIT_DRIVER_NUMBERS = ["slew_ns", "load_pf", "table_ns", "driven_ns", "difference_pct"]
KIT_DRIVER_LIMIT, KIT_DRIVER_FLOOR = 5.0, 0.002   # %, or ns where that is more: a pin past it is shown

NEGATIVE_ENERGY = ("An input pin's own energy can be negative: on a rising input edge the pin's gate-to-drain "
                   "coupling and the charge of inner nodes flow back into the supply, so the energy drawn from "
                   "VDD over that window is less than the leakage estimate that is subtracted from it. The "
                   "Liberty gives each figure as it was measured.")

LIB_RUN = "`make lib` (char/characterise.py, ngspice on the extracted netlist)"
FROM_LIB = f"From {LIB_RUN}."
FROM_SIGNOFF = "From `signoff run signoff/kocgen.toml` (spec/values.csv)."


class DatasheetError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def cell_text(text):
    return str(text).replace("|", "\\|")


def figure(value):
    return f"{value:.4g}"


def ns(value):
    return f"{value:.4f}"


def condition(when):
    """A when expression as a set of literals, so that "A & !B" and "!B*A" agree."""
    return frozenset(p for p in re.split(r"[&*\s]+", when or "") if p)


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell_text(c) for c in row) + " |" for row in rows]
    return lines


def listed(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def kit_lef_dir():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LEF


# Cell texts and tables

def texts(name):
    """The cell's own texts, from cells/NAME/datasheet.toml."""
    path = ROOT / "cells" / name / "datasheet.toml"
    try:
        found = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as e:
        raise DatasheetError(f"{shown(path)}: cannot read ({getattr(e, 'strerror', None) or e})") from None
    except tomllib.TOMLDecodeError as e:
        raise DatasheetError(f"{shown(path)}: {e}") from None
    for key, value in found.items():
        if key not in TEXTS:
            raise DatasheetError(f"{shown(path)}: unknown key {key}")
        kind = "a text" if TEXTS[key] is str else "a list of names"
        if not isinstance(value, TEXTS[key]) or not value or (
                isinstance(value, list) and not all(isinstance(v, str) and v for v in value)):
            raise DatasheetError(f"{shown(path)}: {key} must be {kind}")
    missing = [key for key in TEXTS if key not in found and key != "kit"]
    if missing:
        raise DatasheetError(f"{shown(path)}: no {', '.join(missing)}")
    return {"kit": None} | found


def csv_rows(path, columns):
    """The rows of a CSV file with the given columns among its own, each with its line number. Blank
    lines and lines that begin with # are skipped, and every row must fill every column."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise DatasheetError(f"{path}: cannot read ({getattr(e, 'strerror', None) or e})") from e
    lines = [(n, line) for n, line in enumerate(text.splitlines(), 1) if line.strip() and not line.startswith("#")]
    if not lines:
        raise DatasheetError(f"{path}: no header")

    # Split each line alone, so that an open quote cannot swallow the lines after it
    split = []
    for n, line in lines:
        try:
            split.append((n, [f.strip() for f in next(csv.reader([line], strict=True))]))
        except csv.Error as e:
            cause = "a quoted field is never closed" if "end of data" in str(e) else str(e)
            raise DatasheetError(f"{path}:{n}: {cause}") from None
    (first, header), rows = split[0], []
    missing = [c for c in columns if c not in header]
    if missing:
        raise DatasheetError(f"{path}:{first}: no column {', '.join(missing)}")
    for n, fields in split[1:]:
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{n}: {len(fields)} fields for {len(header)} columns")
        rows.append(dict(zip(header, fields)) | {"line": n})
    return rows


# LEF

def read_lef(path, name):
    """Size, site and pins of a cell's MACRO in its LEF, with what the page needs."""
    macro = lefread.read_macro(path, name)

    # Check what the page needs
    for what in ("size", "site"):
        if macro[what] is None:
            raise DatasheetError(f"{path}: MACRO {name} has no {what.upper()}")
    for pin_name, pin in macro["pins"].items():
        if not pin["layers"]:
            raise DatasheetError(f"{path}:{pin['line']}: PIN {pin_name} has no PORT with a LAYER")
    for use in ("POWER", "GROUND"):
        if not [p for p in macro["pins"].values() if p["use"] == use]:
            raise DatasheetError(f"{path}: MACRO {name} has no pin of USE {use}")
    return macro


def kit_site(name, user):
    """Width and height of a site in the kit's LEF, for the cell LEF that names it. Where both of the
    kit's files define the site they must agree."""
    found, read = {}, []
    for file in KIT_LEFS:
        path = kit_lef_dir() / file
        if not path.exists():
            continue
        read.append(path)
        text = re.sub(r"#[^\n]*", "", path.read_text())
        m = re.search(rf"^\s*SITE\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\b", text, re.S | re.M)
        if not m:
            continue
        size = re.search(r"\bSIZE\s+(\S+)\s+BY\s+(\S+)\s*;", m.group(1))
        try:
            found[path] = (float(size.group(1)), float(size.group(2)))
        except (AttributeError, ValueError):
            raise DatasheetError(f"{path}: SITE {name} has no SIZE w BY h") from None
    if not read:
        raise DatasheetError(f"{kit_lef_dir()}: cannot read the kit's LEF ({' or '.join(KIT_LEFS)})")
    if not found:
        raise DatasheetError(f"{user}: SITE {name} is in neither of the kit's "
                             f"{' and '.join(str(p) for p in read)}")
    if len(set(found.values())) > 1:
        raise DatasheetError(f"{name}: the kit's LEF files give the site different sizes: {found}")
    return next(iter(found.values()))


def whole(length, unit, what, units):
    """A length as a whole number of units (sites, rows), or a failure."""
    count = round(length / unit)
    if count < 1 or abs(length - count * unit) > 1e-6:
        raise DatasheetError(f"{what} is {length:g} um, {length / unit:.4g} {units} of {unit:g} um, "
                             f"not a whole number")
    return count


# Liberty

def read_corner(path, name):
    library = libread.read(path)
    units = {"time_unit": "1ns", "leakage_power_unit": "1pW"}
    for attr, want in units.items():
        if library["attrs"].get(attr, "").replace(" ", "").lower() != want.lower():
            raise DatasheetError(f"{path}: {attr} is {library['attrs'].get(attr)!r}, not {want}")
    load_unit = [a.strip().lower() for a in library["complex"].get("capacitive_load_unit", [])]
    if load_unit not in (["1", "pf"], ["1.0", "pf"]):
        raise DatasheetError(f"{path}: capacitive_load_unit is {load_unit}, not (1, pf)")
    return libread.find(library, "cell", name)


def number(group, attr):
    try:
        return float(group["attrs"][attr])
    except ValueError:
        raise DatasheetError(f"{group['file']}:{group['line']}: {attr} is not a number") from None


def pins(cell, direction=None):
    found = libread.children(cell, "pin")
    return [p for p in found if direction is None or p["attrs"].get("direction") == direction]


def variables(group):
    template = group.get("template")
    if template is None:
        return "input_net_transition", "total_output_net_capacitance"
    return template["attrs"].get("variable_1", ""), template["attrs"].get("variable_2", "")


def position(axis, want, group):
    for n, x in enumerate(axis):
        if abs(x - want) <= 1e-6 * max(1.0, abs(want)):
            return n
    raise DatasheetError(f"{group['file']}:{group['line']}: {group['kind']} has no index point at {want}")


def at_point(group):
    """A table's value at the chosen input slew and output load, or at the slew alone for a
    table of one index. The point must be on the grid."""
    first, second, values = libread.table(group)
    names = variables(group)
    wants = []
    for name in names[:1 if second is None else 2]:
        if "capacitance" in name:
            wants.append(LOAD)
        elif "transition" in name:
            wants.append(SLEW)
        else:
            raise DatasheetError(f"{group['file']}:{group['line']}: {group['kind']} is indexed by "
                                 f"{name!r}, neither a slew nor a load")
    if second is None:
        return values[0][position(first, wants[0], group)]
    return values[position(first, wants[0], group)][position(second, wants[1], group)]


def edge_of_input(sense, edge):
    if sense == "positive_unate":
        return edge
    if sense == "negative_unate":
        return "fall" if edge == "rise" else "rise"
    return ""


def arcs(cell):
    """Delay arcs of every output: a key, the groups that give delay and slew, and the timing group."""
    found = {}
    for pin in pins(cell, "output"):
        for timing in libread.children(pin, "timing"):
            attrs = timing["attrs"]
            for edge in ("rise", "fall"):
                delay = [g for g in timing["groups"] if g["kind"] == f"cell_{edge}"]
                if not delay:
                    continue
                slew = [g for g in timing["groups"] if g["kind"] == f"{edge}_transition"]
                if not slew:
                    raise DatasheetError(f"{timing['file']}:{timing['line']}: cell_{edge} without "
                                         f"{edge}_transition")
                key = (pin["args"][0], attrs.get("related_pin", ""), condition(attrs.get("when")),
                       attrs.get("timing_type", "combinational"), edge)
                found[key] = {"delay": delay[0], "slew": slew[0], "timing": timing, "pin": pin}
    if not found:
        raise DatasheetError(f"{cell['file']}:{cell['line']}: cell {cell['args'][0]} has no delay arcs")
    return found


def arc_energy(arc, edge):
    """The output's internal power group of the arc, by related pin and condition."""
    pin, timing = arc["pin"], arc["timing"]
    related, when = timing["attrs"].get("related_pin"), condition(timing["attrs"].get("when"))
    groups = [g for g in libread.children(pin, "internal_power") if g["attrs"].get("related_pin") == related]
    matched = [g for g in groups if condition(g["attrs"].get("when")) == when]
    if not matched:
        matched = [g for g in groups if "when" not in g["attrs"]]
    where = f"{timing['file']}:{timing['line']}: {pin['args'][0]} {edge} from {related}"
    if len(matched) != 1:
        raise DatasheetError(f"{where}: {len(matched)} internal_power groups match the arc, not one")
    tables = [g for g in matched[0]["groups"] if g["kind"] == f"{edge}_power"]
    if not tables:
        raise DatasheetError(f"{where}: internal_power has no {edge}_power")
    return at_point(tables[0])


def same_keys(name, typ, slow, what):
    if set(typ) != set(slow):
        missing = sorted(str(k) for k in set(typ) ^ set(slow))
        raise DatasheetError(f"{name}: the corners differ in {what}: {', '.join(missing)}")


# Sections

def function_section(cells, name):
    """The statetable in the cell's pins: inputs, outputs before where they matter, outputs after."""
    # Check that both corners agree
    group, slow = (libread.find(cells[c], "statetable") for c in CORNERS)
    if group["args"] != slow["args"] or group["attrs"].get("table") != slow["attrs"].get("table"):
        raise DatasheetError(f"{name}: the corners' statetables differ")
    where = f"{group['file']}:{group['line']}"
    if len(group["args"]) != 2 or "table" not in group["attrs"]:
        raise DatasheetError(f"{where}: statetable needs inputs, nodes and a table")
    inputs, nodes = group["args"][0].split(), group["args"][1].split()
    # An output names its node in internal_node and state_function, or in function in older files
    outputs = {}
    for pin in pins(cells["typ"], "output"):
        for attr in ("internal_node", "state_function", "function"):
            if pin["attrs"].get(attr, "").strip():
                outputs.setdefault(pin["attrs"][attr].strip(), pin["args"][0])
    shown_nodes = [outputs.get(n, n) for n in nodes]

    # Split the rows into inputs, nodes before and nodes after
    rows = []
    for text in group["attrs"]["table"].split(","):
        parts = [part.split() for part in text.split(":")]
        if len(parts) != 3 or [len(p) for p in parts] != [len(inputs), len(nodes), len(nodes)]:
            raise DatasheetError(f"{where}: statetable row {text.strip()!r} does not match its pins")
        rows.append(parts)
    with_state = any(s != "-" for _, state, _ in rows for s in state)

    # Name the levels in the pins' terms
    levels = {"H": "1", "L": "0", "-": "any", "R": "rise", "F": "fall"}
    out = []
    for given, state, after in rows:
        row = []
        for symbol in given + (state if with_state else []):
            if symbol not in levels:
                raise DatasheetError(f"{where}: statetable symbol {symbol!r} is not read")
            row.append(levels[symbol])
        for symbol, node in zip(after, shown_nodes):
            held = {"H": "1", "L": "0", "N": f"{node} (held)", "X": "unknown"}
            if symbol not in held:
                raise DatasheetError(f"{where}: statetable symbol {symbol!r} is not read")
            row.append(held[symbol])
        out.append(row)

    header = inputs + [f"{n} before" for n in shown_nodes if with_state] + [f"{n} after" for n in shown_nodes]
    source = f"From the statetable of the Liberty, made by {LIB_RUN}."
    return ["## Function", ""] + markdown(header, out) + ["", source, ""]


def power_up_section(cells, power_up):
    outputs = [p["args"][0] for p in pins(cells["typ"], "output")]
    held = f"{listed(outputs)} {'is' if len(outputs) == 1 else 'are'}"
    return ["### Power-up", "",
            f"The Liberty's statetable takes the held state as 0 at power-up, while the Verilog model's UDP "
            f"starts at x, so {held} not known until the inputs set {'it' if len(outputs) == 1 else 'them'}. "
            f"{power_up}", ""]


def cell_section(macro, name):
    width, height = macro["size"]
    site_width, site_height = kit_site(macro["site"], macro["file"])
    where = f"{macro['file']}: MACRO {name}"
    sites = whole(width, site_width, f"{where}: the width", "sites")
    rows = whole(height, site_height, f"{where}: the height", "rows")
    table = [["width", f"{sites} sites, {width:g} um"],
             ["height", f"{height:g} um, {rows} row{'s' if rows > 1 else ''}"],
             ["site", f"{macro['site']}, {site_width:g} x {site_height:g} um"]]
    return (["## Cell", ""] + markdown(["size", "value"], table)
            + ["", f"From {shown(macro['file'])} and the site in the kit's LEF.", ""])


def views_section(name):
    committed = [("LEF abstract", ROOT / "views" / "lef" / f"{name}.lef")]
    committed += [(f"Liberty, {full}", ROOT / "views" / "lib" / f"kocgen_{full}.lib") for full in CORNERS.values()]
    committed += [("Verilog model", ROOT / "cells" / name / f"{name}.v"),
                  ("schematic (CDL), the LVS reference", ROOT / "cells" / name / f"{name}.cdl")]
    missing = [shown(path) for _, path in committed if not path.exists()]
    if missing:
        raise DatasheetError(f"{name}: the views {', '.join(missing)} are not in the tree")
    rows = [[view, shown(path)] for view, path in committed]
    rows.append(["GDS", f"build/gds/{name}.gds, from `make library`; never committed"])
    return (["## Views", ""] + markdown(["view", "file"], rows)
            + ["", "From the repository's tree; the GDS from `make library`.", ""])


def pin_section(cells, name, macro):
    typ, slow = ({p["args"][0]: p for p in pins(cells[c])} for c in CORNERS)
    same_keys(name, typ, slow, "pins")
    lef_pins = macro["pins"]
    supplies = {n: p for n, p in lef_pins.items() if p["use"] in ("POWER", "GROUND")}
    signals = sorted(set(lef_pins) - set(supplies))
    if signals != sorted(typ):
        raise DatasheetError(f"{macro['file']}: the LEF's signal pins {signals} are not the Liberty's {sorted(typ)}")

    def caps(pin):
        attrs = pin["attrs"]
        if "rise_capacitance" in attrs or "fall_capacitance" in attrs:
            if not ("rise_capacitance" in attrs and "fall_capacitance" in attrs):
                raise DatasheetError(f"{pin['file']}:{pin['line']}: pin {pin['args'][0]} gives one of "
                                     f"rise_capacitance and fall_capacitance")
            return [figure(number(pin, "rise_capacitance")), figure(number(pin, "fall_capacitance"))]
        if "capacitance" in attrs:
            return [figure(number(pin, "capacitance"))] * 2
        if attrs.get("direction") == "input":
            raise DatasheetError(f"{pin['file']}:{pin['line']}: input pin {pin['args'][0]} has no capacitance")
        return ["n/a", "n/a"]

    rows = []
    for pin_name, pin in typ.items():
        direction = pin["attrs"].get("direction", "")
        if direction != slow[pin_name]["attrs"].get("direction"):
            raise DatasheetError(f"{name}: pin {pin_name} has a different direction at each corner")
        lef_pin = lef_pins[pin_name]
        if (lef_pin["direction"] or "").lower() != direction.lower():
            raise DatasheetError(f"{macro['file']}:{lef_pin['line']}: PIN {pin_name} has DIRECTION "
                                 f"{lef_pin['direction']}, the Liberty {direction}")
        layers = ", ".join(dict.fromkeys(lef_pin["layers"]))
        rows.append([pin_name, direction, layers] + caps(pin) + caps(slow[pin_name]))
    for pin_name, pin in supplies.items():
        rows.append([pin_name, f"supply ({pin['use'].lower()})", ", ".join(dict.fromkeys(pin["layers"]))]
                    + ["n/a"] * 4)
    header = ["pin", "direction", "layer", "rise, typ (pF)", "fall, typ (pF)", "rise, slow (pF)",
              "fall, slow (pF)"]
    source = f"From {LIB_RUN}, and {shown(macro['file'])} for the layers and the supply pins."
    return ["## Pins", ""] + markdown(header, rows) + ["", source, ""]


def table_ends(found, corner):
    """The largest input slew and output load of a corner's delay and slew tables, which must agree."""
    ends = {}
    for arc in found.values():
        for group in (arc["delay"], arc["slew"]):
            first, second, _ = libread.table(group)
            names = variables(group)
            where = f"{group['file']}:{group['line']}: {group['kind']}"
            if second is None or "transition" not in names[0] or "capacitance" not in names[1]:
                raise DatasheetError(f"{where} is indexed by {names}, not an input slew and an output load")
            ends.setdefault((first[-1], second[-1]), where)
    if len(ends) > 1:
        points = "; ".join(f"{s:g} ns and {c:g} pF at {w}" for (s, c), w in ends.items())
        raise DatasheetError(f"the timing tables of {corner} end at different points: {points}")
    return next(iter(ends))


def range_line(typ, slow):
    ends = {corner: table_ends(found, CORNERS[corner]) for corner, found in (("typ", typ), ("slow", slow))}
    if ends["typ"] == ends["slow"]:
        slew, load = ends["typ"]
        return (f"The delay and slew tables end at an input slew of {slew:g} ns and an output load of {load:g} pF "
                f"at both corners; past them the cell is not characterised.")
    (ts, tl), (ss, sl) = ends["typ"], ends["slow"]
    return (f"The delay and slew tables end at an input slew of {ts:g} ns and an output load of {tl:g} pF at "
            f"{CORNERS['typ']}, and at {ss:g} ns and {sl:g} pF at {CORNERS['slow']}; past them the cell is "
            f"not characterised.")


def timing_section(cells, name):
    typ, slow = arcs(cells["typ"]), arcs(cells["slow"])
    same_keys(name, typ, slow, "delay arcs")
    delays, energies = [], []
    for key, arc in typ.items():
        output, related, _, kind, edge = key
        timing = arc["timing"]["attrs"]
        when = timing.get("when", "any")
        if kind != "combinational":
            when = f"{when} ({kind})"
        source = f"{related} {edge_of_input(timing.get('timing_sense'), edge)}".strip()
        target = f"{output} {edge}"
        other = slow[key]
        delays.append([source, target, when, ns(at_point(arc["delay"])), ns(at_point(arc["slew"])),
                       ns(at_point(other["delay"])), ns(at_point(other["slew"]))])
        energies.append([source, target, when, figure(arc_energy(arc, edge)), figure(arc_energy(other, edge))])

    lines = ["## Timing", "",
             f"Every figure of this section is taken at an input slew of {SLEW} ns and an output load of "
             f"{LOAD} pF, a point of the kit's 7x7 grid, without interpolation. The typical corner is "
             f"{CORNERS['typ']} and the slow corner {CORNERS['slow']}.", "", range_line(typ, slow), ""]
    header = ["input", "output", "when", "delay, typ (ns)", "slew, typ (ns)", "delay, slow (ns)",
              "slew, slow (ns)"]
    lines += markdown(header, delays) + ["", FROM_LIB, ""]
    lines += ["### Energy", "", "The internal energy of each arc, at the same point.", ""]
    lines += markdown(["input", "output", "when", "typ (pJ)", "slow (pJ)"], energies) + ["", FROM_LIB, ""]
    lines += input_energy(cells, name) + constraints(cells, name)
    return lines


def input_energy(cells, name):
    """Energy of an input edge alone, at the chosen input slew."""
    def energies(cell):
        found = {}
        for pin in pins(cell, "input"):
            for group in libread.children(pin, "internal_power"):
                key = (pin["args"][0], condition(group["attrs"].get("when")))
                tables = {t["kind"]: at_point(t) for t in group["groups"]
                          if t["kind"] in ("rise_power", "fall_power")}
                found[key] = (group["attrs"].get("when", "any"), tables)
        return found

    typ, slow = energies(cells["typ"]), energies(cells["slow"])
    same_keys(name, typ, slow, "input pin energies")
    if not typ:
        return ["The Liberty gives no internal energy of the input pins.", ""]
    rows = []
    for key, (when, tables) in typ.items():
        row = [key[0], when]
        for corner in (tables, slow[key][1]):
            row += [figure(corner[k]) if k in corner else "n/a" for k in ("rise_power", "fall_power")]
        rows.append(row)
    header = ["pin", "when", "rise, typ (pJ)", "fall, typ (pJ)", "rise, slow (pJ)", "fall, slow (pJ)"]
    return (["The energy of an input edge alone, at the same input slew:", ""] + markdown(header, rows)
            + ["", FROM_LIB, "", NEGATIVE_ENERGY, ""])


def constraints(cells, name):
    """Recovery, removal and other checks of input pins, at the smallest slew of both pins."""
    def found(cell):
        out = {}
        for pin in pins(cell, "input"):
            for timing in libread.children(pin, "timing"):
                for group in timing["groups"]:
                    if group["kind"] not in ("rise_constraint", "fall_constraint"):
                        continue
                    first, second, values = libread.table(group)
                    attrs = timing["attrs"]
                    key = (pin["args"][0], attrs.get("related_pin", ""), attrs.get("timing_type", ""),
                           group["kind"], condition(attrs.get("when")))
                    slews = [first[0] if first else None, second[0] if second else None]
                    out[key] = (attrs.get("when", "any"), values[0][0], slews)
        return out

    typ, slow = found(cells["typ"]), found(cells["slow"])
    same_keys(name, typ, slow, "constraints")
    if not typ:
        return []
    rows, points = [], set()
    for key, (when, value, slews) in typ.items():
        pin, related, kind, table, _ = key
        edge = table.split("_")[0]
        rows.append([f"{pin} {edge}", related, kind, when, ns(value), ns(slow[key][1])])
        points.add(tuple(slews))
        points.add(tuple(slow[key][2]))
    point = " and ".join(f"{s} ns" for s in sorted({s for p in points for s in p if s is not None}))
    return (["### Constraints", "", f"Each constraint is taken at the smallest slew of its table on both pins "
             f"({point}).", ""]
            + markdown(["pin", "related pin", "type", "when", "typ (ns)", "slow (ns)"], rows) + ["", FROM_LIB, ""])


def half_unit(text):
    """Half a unit of the last digit a number is written with."""
    mantissa, _, exponent = text.strip().lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 0.5 * 10.0 ** (int(exponent or 0) - decimals)


def signed(text):
    """A number as written, with its sign."""
    text = text.strip().lstrip("+")
    return text if text.startswith("-") or float(text) == 0 else "+" + text


def read_kit_driver(path):
    """The rows of the kit-driver study, with their numbers read and checked."""
    rows = []
    for row in csv_rows(path, KIT_DRIVER_COLUMNS):
        n = row["line"]
        for column in KIT_DRIVER_NUMBERS:
            try:
                value = float(row[column])
            except ValueError:
                value = float("nan")
            if value != value or value in (float("inf"), float("-inf")):
                raise DatasheetError(f"{path}:{n}: {column} {row[column]!r} is no number")
            row[column + "_value"] = value
        for column in KIT_DRIVER_NUMBERS[:4]:
            if row[column + "_value"] <= 0:
                raise DatasheetError(f"{path}:{n}: {column} {row[column]} is not positive")
        for column in ("pin_edge", "output_edge"):
            if row[column] not in ("rise", "fall"):
                raise DatasheetError(f"{path}:{n}: {column} {row[column]!r} is neither rise nor fall")
        for column in ("cell", "corner", "pin", "output", "driver"):
            if not row[column]:
                raise DatasheetError(f"{path}:{n}: {column} is empty")

        # The difference must be the one of the two delays, to their written digits
        table, driven, stated = (row[c + "_value"] for c in ("table_ns", "driven_ns", "difference_pct"))
        computed = 100 * (driven - table) / table
        slack = half_unit(row["difference_pct"]) + 100 * (half_unit(row["driven_ns"]) / table
                                                          + driven * half_unit(row["table_ns"]) / table ** 2)
        if abs(stated - computed) > slack * 1.01 + 1e-9:
            raise DatasheetError(f"{path}:{n}: difference_pct {row['difference_pct']} is not "
                                 f"100 * (driven_ns - table_ns) / table_ns = {computed:.3f}")
        rows.append(row)
    return rows


def kit_driver_section(cells, name, path):
    rows = [r for r in read_kit_driver(path) if r["cell"] == name]
    if not rows:
        raise DatasheetError(f"{path}: no row for {name}")
    inputs = [p["args"][0] for p in pins(cells["typ"], "input")]
    outputs = [p["args"][0] for p in pins(cells["typ"], "output")]
    for r in rows:
        where = f"{path}:{r['line']}"
        if r["corner"] not in CORNERS.values():
            raise DatasheetError(f"{where}: corner {r['corner']} is not one of {', '.join(CORNERS.values())}")
        if r["pin"] not in inputs:
            raise DatasheetError(f"{where}: {r['pin']} is not an input pin of {name}")
        if r["output"] not in outputs:
            raise DatasheetError(f"{where}: {r['output']} is not an output pin of {name}")
    unstudied = [p for p in inputs if not [r for r in rows if r["pin"] == p]]
    if unstudied:
        raise DatasheetError(f"{path}: no row for {name}'s input {', '.join(unstudied)}")

    # The worst row of each pin past the limit; the first of equals in the file's order. A point
    # exactly at the limit, to the written digits, is within it.
    def past(r):
        return abs(r["driven_ns_value"] - r["table_ns_value"]) > max(KIT_DRIVER_LIMIT / 100 * r["table_ns_value"],
                                                                       KIT_DRIVER_FLOOR) + 1e-9
    worst, within = [], []
    for pin in inputs:
        mine = [r for r in rows if r["pin"] == pin]
        outside = [r for r in mine if past(r)]
        if outside:
            worst.append((max(outside, key=lambda r: abs(r["difference_pct_value"])), len(outside), len(mine)))
        else:
            within.append(pin)

    def values(column, one, many, unit):
        found = sorted({r[column + "_value"] for r in rows})
        return f"{one if len(found) == 1 else many} {listed([figure(v) for v in found])} {unit}"

    drivers = sorted({r["driver"] for r in rows})
    corners = [c for c in CORNERS.values() if [r for r in rows if r["corner"] == c]]
    limit = f"{KIT_DRIVER_LIMIT:g}% or {KIT_DRIVER_FLOOR * 1000:g} ps"
    lines = ["## Driving from a kit inverter", "",
             "The Liberty's delay and slew tables are characterised with each input driven from a kit inverter "
             f"whose input is an ideal ramp of {KIT_INPUT * 1e12:g} ps from rail to rail. A capacitor on the net between "
             "the inverter and the pin makes the index slew, the pin's slew between 20% and 80%, as the load on "
             "a driver's net makes a slow edge in a block. The inverter is sg13g2_inv_1, or the next kit "
             "inverter where the bare edge of sg13g2_inv_1 is slower than the index slew.", "",
             f"A study drove each input of {name} again, in decks of its own that give each side state of an "
             f"arc its own capacitor, from {listed(drivers)} at "
             f"{values('slew_ns', 'an input slew of', 'input slews of', 'ns')} and "
             f"{values('load_pf', 'a load of', 'loads of', 'pF')}, at {listed(corners)}, and compared each delay "
             f"with the table's.", ""]
    if worst:
        header = ["input", "output", "when", "slew (ns)", "load (pF)", "corner", "table (ns)", "driven (ns)",
                  "difference", "points outside"] + (["driver"] if len(drivers) > 1 else [])
        table = [[f"{r['pin']} {r['pin_edge']}", f"{r['output']} {r['output_edge']}", r["when"] or "any",
                  figure(r["slew_ns_value"]), figure(r["load_pf_value"]), r["corner"], ns(r["table_ns_value"]),
                  ns(r["driven_ns_value"]), signed(r["difference_pct"]) + "%", f"{count} of {total}"]
                 + ([r["driver"]] if len(drivers) > 1 else []) for r, count, total in worst]
        pins_past = "The pin" if len(worst) == 1 else "Each pin"
        lines += [f"{pins_past} with a point outside {limit} of its table, at its largest difference:",
                  ""] + markdown(header, table) + [""]
    else:
        lines += [f"Every point of every input pin lies within {limit} of its table.", ""]
    lines += [f"From `python3 -m char.kit_driver` ({shown(path)}).", ""]
    if worst and within:
        lines += [f"The other pin{'s' if len(within) > 1 else ''}, {listed(within)}, "
                  f"stay{'s' if len(within) == 1 else ''} within {limit} at every point.", ""]
    return lines


def leakage_section(cells, name):
    def states(cell):
        out = {}
        for group in libread.children(cell, "leakage_power"):
            if "value" not in group["attrs"]:
                raise DatasheetError(f"{group['file']}:{group['line']}: leakage_power without a value")
            when = group["attrs"].get("when", "any")
            out[condition(when)] = (when, number(group, "value"))
        return out

    totals = []
    for cell in cells.values():
        if "cell_leakage_power" not in cell["attrs"]:
            raise DatasheetError(f"{cell['file']}:{cell['line']}: cell {name} has no cell_leakage_power")
        totals.append(number(cell, "cell_leakage_power"))
    typ, slow = states(cells["typ"]), states(cells["slow"])
    same_keys(name, typ, slow, "leakage states")
    rows = [["cell (cell_leakage_power)", figure(totals[0]), figure(totals[1])]]
    rows += [[when, figure(value), figure(slow[key][1])] for key, (when, value) in typ.items()]
    return ["## Leakage", ""] + markdown(["state", "typ (pW)", "slow (pW)"], rows) + ["", FROM_LIB, ""]


def signoff_section(path, name, figures):
    rows = csv_rows(path, ["row", "where", "value", "unit", "netlist"])
    out = []
    for row_name in figures:
        kind = row_name.removesuffix(f"_{name}")
        if kind not in FIGURES:
            raise DatasheetError(f"{name}: figure {row_name} is of no kind the page describes ({', '.join(FIGURES)})")
        about = FIGURES[kind]
        found = [r for r in rows if r["row"] == row_name]
        if not found:
            raise DatasheetError(f"{path}: no row {row_name}")

        # Gather mismatch samples into their corner's worst
        corners = {}
        for r in found:
            corner, _, sample = r["where"].partition(" sample ")
            try:
                value = float(r["value"])
            except ValueError as e:
                raise DatasheetError(f"{path}:{r['line']}: {row_name} at {r['where']}: {r['value']!r} is no "
                                     f"number") from e
            corners.setdefault(corner, []).append((value, r))
        for corner, entries in corners.items():
            value, r = (min if kind in LEAST else max)(entries, key=lambda e: e[0])
            where = corner if len(entries) == 1 else f"{corner}, worst of {len(entries)} samples"
            out.append([about, where, r["value"] + ("x" if r["unit"] == "x" else f" {r['unit']}"), r["netlist"]])
    title = "## Keeper margin" if figures[0].startswith("keeper") else "## Mutual exclusion"
    return [title, ""] + markdown(["figure", "corner", "value", "netlist"], out) + ["", FROM_SIGNOFF, ""]


def area_section(macro, name, build):
    width, height = macro["size"]
    ours = width * height
    rows = [[name, "", f"{ours:.4f}"]]
    kit_lef = kit_lef_dir() / "sg13g2_stdcell.lef"
    lines = ["## Area", ""]
    if build is None:
        lines += markdown(["layout", "kit cells", "area (um2)"], rows)
        lines += ["", f"The kit has no build of the same function as {name}, so no ratio is given.", ""]
    else:
        kit_area = sum(lefread.area(kit_lef, f"sg13g2_{c}") for c in build)
        rows.append(["kit build", " + ".join(build), f"{kit_area:.4f}"])
        lines += markdown(["layout", "kit cells", "area (um2)"], rows)
        lines += ["", f"{name} takes {ours / kit_area:.3f} of the area of the kit build.", ""]
    return lines + [f"From {shown(macro['file'])} and the kit's LEF.", ""]


def datasheet(name, lib_dir, values, lef, kit_driver):
    # Read both corners and the LEF
    cells, sources = {}, []
    for corner, full in CORNERS.items():
        path = Path(lib_dir) / f"kocgen_{full}.lib"
        print(f"datasheet: {name}: reading {shown(path)}", flush=True)
        cells[corner] = read_corner(path, name)
        sources.append(shown(path))
    sources += [shown(values), shown(lef), shown(kit_driver)]
    macro = read_lef(lef, name)
    own = texts(name)

    # Write the sections in page order
    lines = [f"Generated by tools/datasheet/datasheet.py from {', '.join(sources[:-1])} and {sources[-1]}; "
             f"do not edit.", "", f"# {name}", "", own["about"], ""]
    lines += function_section(cells, name)
    lines += power_up_section(cells, own["power_up"])
    lines += cell_section(macro, name)
    lines += views_section(name)
    lines += pin_section(cells, name, macro)
    lines += timing_section(cells, name)
    print(f"datasheet: {name}: reading {shown(kit_driver)}", flush=True)
    lines += kit_driver_section(cells, name, kit_driver)
    lines += leakage_section(cells, name)
    print(f"datasheet: {name}: reading {shown(values)}", flush=True)
    lines += signoff_section(values, name, own["figures"])
    print(f"datasheet: {name}: reading the kit's LEF", flush=True)
    lines += area_section(macro, name, own["kit"])
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    try:
        names = library.cells()
    except library.LibraryError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell", choices=names)
    ap.add_argument("--lib-dir", default=ROOT / "build" / "lib", help="default build/lib")
    ap.add_argument("--values", default=ROOT / "build" / "signoff" / "kocgen" / "spec" / "values.csv",
                    help="default build/signoff/kocgen/spec/values.csv")
    ap.add_argument("--lef", help="default views/lef/CELL.lef")
    ap.add_argument("--kit-driver", default=ROOT / "char" / "kit_driver.csv",
                    help="the kit-driver study, default char/kit_driver.csv")
    ap.add_argument("--out", help="default cells/CELL/CELL.md")
    a = ap.parse_args(argv)
    lef = Path(a.lef or ROOT / "views" / "lef" / f"{a.cell}.lef")
    out = Path(a.out or ROOT / "cells" / a.cell / f"{a.cell}.md")

    # Build the whole page before writing it, to avoid leaving half a page after a failure
    try:
        page = datasheet(a.cell, a.lib_dir, a.values, lef, Path(a.kit_driver))
    except (libread.LibertyError, lefread.LefError, DatasheetError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    except OSError as e:
        print(f"datasheet: {e.filename}: cannot read ({e.strerror})", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(page)
    print(f"datasheet: {a.cell}: wrote {shown(out)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
