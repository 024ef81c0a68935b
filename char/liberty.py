#!/usr/bin/env python3
"""Liberty of one corner from the characterisation records of its cells."""
import argparse
import json
import sys
from collections import defaultdict
from pathlib import Path

from . import lefread
from .cells import CELLS

ROOT = Path(__file__).resolve().parents[1]
NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12
CAPACITANCE_SLEW = 1      # pin capacitance is taken at the second index slew, least load


class LibertyError(Exception):
    pass


def area(cell, lef_dir):
    path = Path(lef_dir) / f"{cell}.lef"
    try:
        return lefread.area(path, cell)
    except OSError as e:
        raise LibertyError(f"no LEF for {cell} ({e})") from None
    except lefread.LefError as e:
        raise LibertyError(str(e)) from None


def tables(data):
    """Per arc (pin, output, when): delay, slew and energy tables by output edge, the slowest
    record where one arc is measured in several side states; and the senses seen."""
    arcs = defaultdict(lambda: {"sense": set(), "delay": {}, "slew": {}, "energy": {}})
    n, m = len(data["slews"]), len(data["loads"])
    for pin, by_slew in data["records"].items():
        for i, records in enumerate(by_slew):
            for record in records:
                j = data["loads"].index(record["load"]) if record["arcs"] else None
                for arc in record["arcs"]:
                    entry = arcs[(pin, arc["output"], arc["when"])]
                    edge = arc["edge"]
                    entry["sense"].add("positive_unate" if record["edge"] == edge else "negative_unate")
                    # A step that moves two outputs (a mutex hand-over) books its energy on the
                    # first arc, the driven request's own grant; the other carries none
                    share = record["energy"] if arc is record["arcs"][0] else 0.0
                    for kind, value in (("delay", arc["delay"]), ("slew", arc["slew"]), ("energy", share)):
                        grid = entry[kind].setdefault(edge, [[None] * m for _ in range(n)])
                        grid[i][j] = value if grid[i][j] is None else max(grid[i][j], value)
    for key, entry in arcs.items():
        for kind in ("delay", "slew", "energy"):
            for edge, grid in entry[kind].items():
                if any(v is None for row in grid for v in row):
                    raise LibertyError(f"{data['cell']} {key} {edge}: the {kind} table has holes")
    return arcs


def hidden(data, pin):
    """The pin's own energy by edge and index slew: the mean over steps whose output holds."""
    out = {}
    for edge in ("rise", "fall"):
        row = []
        for records in data["records"][pin]:
            values = [r["energy"] for r in records if r["hidden"] and r["edge"] == edge]
            if not values:
                raise LibertyError(f"{data['cell']}: no {edge} of {pin} with the output held")
            row.append(sum(values) / len(values))
        out[edge] = row
    return out


def capacitance(data, pin):
    """Rise and fall capacitance (F) of a pin, charge over swing, mean and range over its steps."""
    records = data["records"][pin][CAPACITANCE_SLEW]
    least = min(data["loads"])
    out = {}
    for edge in ("rise", "fall"):
        values = [abs(r["pin_charge"]) / data["vdd"] for r in records if r["edge"] == edge and r["load"] == least]
        if not values:
            raise LibertyError(f"{data['cell']}: no {edge} of {pin} to take its capacitance from")
        out[edge] = (sum(values) / len(values), min(values), max(values))
    return out


def fmt(x):
    return f"{x:.6g}"


def values(grid, scale):
    rows = [", ".join(fmt(v / scale) for v in row) for row in grid]
    return "values ( \\\n" + ", \\\n".join(f'            "{r}"' for r in rows) + " \\\n          );"


def table(name, template, grid, scale):
    return [f"        {name} ({template}) {{", f"          {values(grid, scale)}", "        }"]


def cell_text(data, lef_dir):
    cell = CELLS[data["cell"]]
    lines = [f"  cell ({cell.name}) {{", f"    area : {area(cell.name, lef_dir):.4f};"]
    leaks = data["leakage"]
    lines.append(f"    cell_leakage_power : {fmt(sum(x['power'] for x in leaks) / len(leaks) / PW)};")
    for leak in leaks:
        lines += ["    leakage_power () {", f'      when : "{leak["when"]}";',
                  f"      value : {fmt(leak['power'] / PW)};", "    }"]

    # Inputs
    for pin in cell.inputs:
        cap = capacitance(data, pin)
        mean = (cap["rise"][0] + cap["fall"][0]) / 2
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {fmt(mean / PF)};",
                  f"      rise_capacitance : {fmt(cap['rise'][0] / PF)};",
                  f"      rise_capacitance_range ({fmt(cap['rise'][1] / PF)}, {fmt(cap['rise'][2] / PF)});",
                  f"      fall_capacitance : {fmt(cap['fall'][0] / PF)};",
                  f"      fall_capacitance_range ({fmt(cap['fall'][1] / PF)}, {fmt(cap['fall'][2] / PF)});",
                  f"      max_transition : {fmt(max(data['slews']) / NS)};"]
        for check in data.get("constraints", []):
            if check["pin"] != pin:
                continue
            for kind in ("recovery", "removal"):
                lines += ["      timing () {", f'        related_pin : "{check["related"]}";',
                          f"        timing_type : {kind}_falling;", f'        when : "{check["when"]}";',
                          f'        sdf_cond : "{sdf(check["when"])}";']
                lines += table("fall_constraint", "constraint_4x4", check[kind], NS)
                lines.append("      }")
        own = hidden(data, pin)
        lines += ["      internal_power () {"]
        for edge in ("rise", "fall"):
            lines += [f"        {edge}_power (passive_power_7) {{",
                      f"          {values([own[edge]], PJ)}", "        }"]
        lines += ["      }", "    }"]

    # State
    names, nodes, rows = cell.statetable
    body = ", \\\n               ".join(rows)
    lines += [f'    statetable ("{names}", "{nodes}") {{', f'      table : "{body}";', "    }"]

    # Outputs
    arcs = tables(data)
    for output in cell.outputs:
        node = cell.functions[output]
        # Name the node in state_function rather than function, because Yosys stops on an
        # internal node in a function
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      state_function : "{node}";',
                  f'      internal_node : "{node}";', f"      max_capacitance : {fmt(max(data['loads']) / PF)};"]
        for (pin, out, when), entry in sorted(arcs.items()):
            if out != output:
                continue
            sense = entry["sense"].pop() if len(entry["sense"]) == 1 else "non_unate"
            lines += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {sense};",
                      "        timing_type : combinational;"]
            if when:
                lines += [f'        when : "{when}";', f'        sdf_cond : "{sdf(when)}";']
            for edge in ("rise", "fall"):
                if edge in entry["delay"]:
                    lines += table(f"cell_{edge}", "delay_7x7", entry["delay"][edge], NS)
                    lines += table(f"{edge}_transition", "delay_7x7", entry["slew"][edge], NS)
            lines.append("      }")
        for (pin, out, when), entry in sorted(arcs.items()):
            if out != output:
                continue
            lines += ["      internal_power () {", f'        related_pin : "{pin}";']
            if when:
                lines.append(f'        when : "{when}";')
            for edge in ("rise", "fall"):
                if edge in entry["energy"]:
                    lines += table(f"{edge}_power", "power_7x7", entry["energy"][edge], PJ)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def sdf(when):
    return when.replace("!", "~").replace("&", "&&").replace("|", "||")


def header(name, first):
    t = first["thresholds"]
    slews = ", ".join(fmt(s / NS) for s in first["slews"])
    loads = ", ".join(fmt(c / PF) for c in first["loads"])
    constraint = ", ".join(fmt(s / NS) for s in first["constraint_slews"])
    lines = [f"/* {name}: kocgen's asynchronous cells at {first['corner']}. Generated by char/liberty.py from",
             "   ngspice runs of char/characterise.py on the extracted netlists; do not edit. */",
             f"library ({name}) {{", "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";', '  leakage_power_unit : "1pW";', '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";', '  voltage_unit : "1V";']
    lines += [f"  {k} : {fmt(v)};" for k, v in t.items()]
    lines += ["  nom_process : 1;", f"  nom_temperature : {fmt(first['temp'])};", f"  nom_voltage : {fmt(first['vdd'])};",
              f"  operating_conditions ({first['corner']}) {{", "    process : 1;",
              f"    temperature : {fmt(first['temp'])};", f"    voltage : {fmt(first['vdd'])};", "  }",
              f"  default_operating_conditions : {first['corner']};",
              f"  default_max_transition : {fmt(max(first['slews']) / NS)};",
              "  lu_table_template (delay_7x7) {", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slews}");',
              f'    index_2 ("{loads}");', "  }",
              "  power_lut_template (power_7x7) {", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slews}");',
              f'    index_2 ("{loads}");', "  }",
              "  power_lut_template (passive_power_7) {", "    variable_1 : input_transition_time;",
              f'    index_1 ("{slews}");', "  }",
              "  lu_table_template (constraint_4x4) {", "    variable_1 : constrained_pin_transition;",
              "    variable_2 : related_pin_transition;", f'    index_1 ("{constraint}");',
              f'    index_2 ("{constraint}");', "  }"]
    return lines


def write(corner, cells, records_dir, lef_dir, out):
    data = []
    for cell in cells:
        path = Path(records_dir) / corner / f"{cell}.json"
        try:
            data.append(json.loads(path.read_text()))
        except (OSError, json.JSONDecodeError) as e:
            raise LibertyError(f"no records of {cell} at {corner} ({e})")
    if not data:
        raise LibertyError("no cells")
    for d in data[1:]:
        for key in ("slews", "loads", "constraint_slews", "vdd", "temp", "thresholds", "corner"):
            if d[key] != data[0][key]:
                raise LibertyError(f"{d['cell']}: {key} differs from {data[0]['cell']}'s")
    name = f"kocgen_{corner}"
    lines = header(name, data[0])
    for d in data:
        lines += cell_text(d, lef_dir)
    lines.append("}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("corner")
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--records", default=str(ROOT / "build" / "char"))
    ap.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    out = a.out or ROOT / "build" / "lib" / f"kocgen_{a.corner}.lib"
    try:
        write(a.corner, a.cells, a.records, a.lef, out)
    except (LibertyError, KeyError, ValueError) as e:
        print(f"liberty: {e}", file=sys.stderr)
        return 1
    print(f"liberty: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
