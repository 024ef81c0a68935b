# Leakage of each state

from . import cells as cellmodel
from . import spice
from .spice import instance, level


class LeakageError(Exception):
    pass


def deck(cell, netlist_path, ports, corner):
    """An operating point with a copy of the cell for every path: its last input vector held, its
    outputs and state nodes set near the levels that the path leaves, since a floating stack node
    takes microseconds of transient to settle. Prints l<k>, the supply current of copy k."""
    lines = [f"{cell.name} leakage (kocgen char)", spice.header(corner), f".include {netlist_path}"]
    names, prints = [], []
    k = 0
    for when, paths in cell.leakage:
        for path in paths:
            vectors = [cellmodel.vector(cell, bits) for bits in path]
            outs, _ = cellmodel.outputs_after(cell, vectors)
            if None in outs.values():
                raise LeakageError(f"{cell.name}: path {path} of {when} leaves an output unknown")
            nets = {p: f"l{k}_{p.lower()}" for p in cell.inputs + cell.outputs}
            nets.update({"VDD": f"vc{k}", "VSS": "0"})
            lines += [f"vc{k} vc{k} 0 {{vdd}}", instance(f"c{k}", cell.name, ports, nets)]
            lines += [f"v{k}_{p.lower()} {nets[p]} 0 {level(vectors[-1][p])}" for p in cell.inputs]
            lines += [f".nodeset v({nets[o]})={level(outs[o])}" for o in cell.outputs]
            lines += [f".nodeset v(xc{k}.{node})={level(1 - outs[o])}" for node, o in cell.inner.items()]
            prints.append(f"let l{k} = i(vc{k})")
            names.append(f"l{k}")
            for o in cell.outputs:
                prints.append(f"let o{k}_{o.lower()} = v({nets[o]})")
                names.append(f"o{k}_{o.lower()}")
            k += 1
    lines += [".control", "op"] + prints + ["print " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def run(folder, cell, netlist_path, ports, corner, vdd):
    """Leakage power (W) of each condition, the mean over the paths that reach it."""
    text, names = deck(cell, netlist_path, ports, corner)
    v = spice.run(folder, text, names)
    out, k = [], 0
    for when, paths in cell.leakage:
        values = []
        for path in paths:
            outs, _ = cellmodel.outputs_after(cell, [cellmodel.vector(cell, bits) for bits in path])
            for o, want in outs.items():
                got = v[f"o{k}_{o.lower()}"]
                if abs(got - want * vdd) > 0.1 * vdd:
                    raise LeakageError(f"{folder}: {when}, path {path}: {o} settles at {got:.3f} V, "
                                       f"not {want * vdd:.2f} V")
            values.append(-vdd * v[f"l{k}"])
            k += 1
        out.append({"when": when, "power": sum(values) / len(values), "paths": values})
    return out


def holds(when, vector):
    """Whether an input vector meets a condition of literals joined by &."""
    for literal in when.split("&"):
        name = literal.strip()
        negated = name.startswith("!")
        name = name.lstrip("!").strip()
        if name not in vector:
            raise LeakageError(f"the condition {when!r} names {name!r}, which is no input of {vector}")
        if bool(vector[name]) == negated:
            return False
    return True


def quiet(results):
    """Leakage power (W) of the state that an input vector holds, from run()'s results."""
    def power(vector):
        found = [r["power"] for r in results if holds(r["when"], vector)]
        if len(found) != 1:
            raise LeakageError(f"{len(found)} leakage states meet the inputs {vector}, not one")
        return found[0]
    return power
