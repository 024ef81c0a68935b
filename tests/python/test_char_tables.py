# Liberty tables against fresh runs

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from char import arcs, driver, kitlib, leakage, libread, spice  # noqa: E402
from char.cells import CELLS  # noqa: E402

CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
SETTLED = 0.001         # the long window's output ends within 0.1% of its rail
STRETCH = 3             # settling three times as long as characterisation's
WORKERS = os.cpu_count() or 1
ARC_LIMIT, ARC_FLOOR = 0.05, 2e-12      # the specification's 5%, or 2 ps where that is more

# One arc of each cell for the points between the grid's
BETWEEN = {"C2_1": ("A", "Y", "rise", "B"), "C2R_1": ("A", "Y", "rise", "B & !R"),
           "ACP2_1": ("A", "Y", "rise", "B"), "MUTEX2_1": ("R1", "G1", "rise", "!R2")}


def built_lib(corner):
    path = ROOT / "build" / "lib" / f"kocgen_{corner}.lib"
    if not path.exists():
        pytest.fail(f"{path} is missing: run `make lib` first")
    return libread.read(path)


def setting(cell_name, corner):
    """What a fresh run of a cell needs: its netlist, ports, supply, quiet leakage and grid."""
    cell = CELLS[cell_name]
    records = json.loads((ROOT / "build" / "char" / corner / f"{cell_name}.json").read_text())
    netlist = ROOT / "build" / "extracted" / f"{cell_name}.spice"
    return {"cell": cell, "netlist": netlist.resolve(), "ports": spice.subckt_ports(netlist.read_text(), cell_name),
            "vdd": records["vdd"], "quiet": leakage.quiet(records["leakage"]), "kit": kitlib.read(corner),
            "corner": corner, "drives": records["drives"]}


def fresh(folder, run, pin, sequence, drive, loads, stretch=1.0):
    """A run of one sequence with the pin driven as characterisation drives it."""
    return arcs.run(folder, run["cell"], pin, sequence, run["netlist"], run["ports"], run["corner"], drive, loads,
                    run["vdd"], run["quiet"], stretch)


def liberty_table(lib, cell, output, related, when, group, kind):
    """A table of an output's timing or internal_power group for one arc, as (slews, loads, grid)."""
    pin = libread.find(libread.find(lib, "cell", cell), "pin", output)
    for found in libread.children(pin, group):
        attrs = found["attrs"]
        if attrs.get("related_pin") == related and attrs.get("when", "") == when:
            tables = libread.children(found, kind)
            if tables:
                return libread.table(tables[0])
    pytest.fail(f"{cell}: no {group} {kind} of {related} -> {output} when {when!r}")


def slowest(records, key):
    """The largest value of each arc over the side states that reach it, as the tables hold it."""
    out = {}
    for r in records:
        for a in r["arcs"]:
            arc = (a["output"], a["edge"], a["when"], r["load"])
            value = r["energy"] if key == "energy" else a[key]
            if key == "energy" and a is not r["arcs"][0]:
                continue
            out[arc] = max(out.get(arc, value), value)
    return out


# Negative output-arc energy

def negative_energies(path):
    """Every negative value in an output pin's internal_power tables: (cell, pin, related, when, value)."""
    found = []
    for cell in libread.children(libread.read(path), "cell"):
        for pin in libread.children(cell, "pin"):
            if pin["attrs"].get("direction") != "output":
                continue
            for power in libread.children(pin, "internal_power"):
                for table in power["groups"]:
                    for row in libread.table(table)[2]:
                        found += [(cell["args"][0], pin["args"][0], power["attrs"].get("related_pin"),
                                   power["attrs"].get("when", ""), v) for v in row if v < 0]
    return found


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("where", ["views", "build"])
def test_no_output_arc_energy_is_negative(corner, where):
    path = ROOT / where / "lib" / f"kocgen_{corner}.lib"
    found = negative_energies(path)
    print(f"{path.relative_to(ROOT)}: {len(found)} negative output-arc energies")
    assert found == []


def test_one_negative_energy_fails(tmp_path):
    text = (ROOT / "views" / "lib" / "kocgen_slow_1p08V_125C.lib").read_text()
    start = text.index("rise_power (power_7x7)")
    value = text.index('"', start) + 1
    garbled = text[:value] + "-" + text[value:]
    path = tmp_path / "negative.lib"
    path.write_text(garbled)
    found = negative_energies(path)
    print(f"one value negated: {found}")
    assert len(found) == 1 and found[0][4] < 0


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(libread.LibertyError):
        negative_energies(tmp_path / "none.lib")


# Energy at 300 fF, slow corner, against runs whose outputs settle within 0.1% of their rails

def energy_runs(tmp_path, corner):
    jobs = []
    for name, cell in CELLS.items():
        run = setting(name, corner)
        largest = run["kit"]["delay"]["index_2"][-1] * 1e-12
        for pin in cell.inputs:
            for n, sequence in enumerate(cell.experiments[pin]):
                if any(step.arcs for step in sequence[1]):
                    jobs += [(name, pin, i, run, tmp_path / f"{name}_{pin}_{n}_{i}", sequence, drive, largest)
                             for i, drive in enumerate(run["drives"][pin])]

    def one(job):
        name, pin, i, run, folder, sequence, drive, load = job
        return name, pin, i, fresh(folder, run, pin, sequence, drive, [load], STRETCH)
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, jobs))


def test_largest_load_energies_against_settled_runs(tmp_path):
    corner = "slow_1p08V_125C"
    lib = built_lib(corner)
    results = energy_runs(tmp_path, corner)
    worst = (0.0, None)
    grouped = {}
    for name, pin, i, records in results:
        vdd = setting(name, corner)["vdd"]
        for r in records:
            for output, (_, end, _) in r["outputs"].items():
                rail = vdd if end > vdd / 2 else 0.0
                assert abs(end - rail) <= SETTLED * vdd, \
                    f"{name} {pin} slew {i}: {output} ends at {end:.4f} V, not within 0.1% of {rail} V"
        grouped.setdefault((name, pin, i), []).extend(records)

    checked = 0
    for (name, pin, i), records in sorted(grouped.items()):
        for (output, out_edge, when, load), energy in slowest(records, "energy").items():
            _, _, grid = liberty_table(lib, name, output, pin, when, "internal_power", f"{out_edge}_power")
            table = grid[i][-1] * 1e-12
            error = abs(table - energy)
            print(f"{name} {pin} -> {output} {out_edge} when {when or 'any'}, slew {i}, 300 fF: table "
                  f"{table * 1e15:.2f} fJ, settled run {energy * 1e15:.2f} fJ")
            if error / energy > worst[0]:
                worst = (error / energy, (name, pin, output, out_edge, when, i))
            assert energy > 0
            assert table == pytest.approx(energy, rel=0.05, abs=0.2e-15)
            checked += 1
    print(f"{checked} table points checked; largest difference {worst[0]:.2%} at {worst[1]}")
    assert checked == 7 * energy_tables(lib)


def energy_tables(lib):
    """Output-arc energy tables that hold energy; a hand-over's second arc carries none."""
    count = 0
    for cell in libread.children(lib, "cell"):
        for pin in libread.children(cell, "pin"):
            if pin["attrs"].get("direction") == "output":
                for power in libread.children(pin, "internal_power"):
                    count += sum(1 for table in power["groups"] if any(v for row in libread.table(table)[2] for v in row))
    return count


# Delays and slews between grid points

def bilinear(slews, loads, grid, slew, load):
    """The table at (slew, load) by straight lines between the grid points around it."""
    i = max(n for n in range(len(slews) - 1) if slews[n] <= slew)
    j = max(n for n in range(len(loads) - 1) if loads[n] <= load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * grid[i][j] + u * (1 - v) * grid[i + 1][j] + (1 - u) * v * grid[i][j + 1]
            + u * v * grid[i + 1][j + 1])


def test_bilinear_between_and_at_points():
    slews, loads, grid = [0.0, 2.0], [0.0, 10.0], [[1.0, 3.0], [5.0, 11.0]]
    assert bilinear(slews, loads, grid, 0.0, 0.0) == 1.0
    assert bilinear(slews, loads, grid, 2.0, 10.0) == 11.0
    assert bilinear(slews, loads, grid, 1.0, 5.0) == pytest.approx(5.0)
    assert bilinear(slews, loads, grid, 1.0, 0.0) == pytest.approx(3.0)
    assert bilinear(slews, loads, grid, 0.0, 5.0) == pytest.approx(2.0)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell_name", sorted(BETWEEN))
def test_delays_between_grid_points(tmp_path, cell_name, corner):
    pin, output, out_edge, when = BETWEEN[cell_name]
    lib = built_lib(corner)
    run = setting(cell_name, corner)
    cell = run["cell"]
    sequence = next(s for s in cell.experiments[pin]
                    if any(a.output == output and a.edge == out_edge and a.when == when
                           for step in s[1] for a in step.arcs))
    tables = {key: liberty_table(lib, cell_name, output, pin, when, "timing", kind)
              for key, kind in (("delay", f"cell_{out_edge}"), ("slew", f"{out_edge}_transition"))}
    slews = [s * 1e-9 for s in tables["delay"][0]]
    loads = [c * 1e-12 for c in tables["delay"][1]]
    middle_slews = [(a + b) / 2 for a, b in zip(slews, slews[1:])]
    middle_loads = [(a + b) / 2 for a, b in zip(loads, loads[1:])]
    drives = driver.search(tmp_path / "nets", cell, pin, run["netlist"], run["ports"], corner, run["vdd"], loads[0],
                           middle_slews)

    def one(item):
        n, drive = item
        return drive["slew"], fresh(tmp_path / f"slew{n}", run, pin, sequence, drive, middle_loads)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(one, enumerate(drives)))

    misses, worst = [], (0.0, "")
    for slew, records in results:
        for key in ("delay", "slew"):
            for (o, e, w, load), got in slowest(records, key).items():
                if (o, e, w) != (output, out_edge, when):
                    continue
                first, second, grid = tables[key]
                table = bilinear(first, second, grid, slew * 1e9, load * 1e12) * 1e-9
                error = abs(table - got)
                where = f"{key} at {slew * 1e12:.1f} ps, {load * 1e15:.1f} fF: table {table * 1e12:.1f} ps, run {got * 1e12:.1f} ps"
                if error / got > worst[0]:
                    worst = (error / got, where)
                if error > max(ARC_LIMIT * got, ARC_FLOOR):
                    misses.append(where)
    print(f"{cell_name} {pin} -> {output} {out_edge} when {when}, {corner}: {len(results) * len(middle_loads)} "
          f"midpoints; largest difference {worst[0]:.2%} ({worst[1]})")
    for miss in misses:
        print(f"  miss: {miss}")
    assert not misses
