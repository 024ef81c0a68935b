#!/usr/bin/env python3
"""Open a gate-level netlist's handshake loops at named pins."""
import argparse
import re
import sys
from pathlib import Path

IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
MODULE = re.compile(rf"^module\s+({IDENT})\s*\((.*)\)$", re.S)
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+(\[[^\]]+\]\s*)?({IDENT}(?:\s*,\s*{IDENT})*)$", re.S)
ASSIGN = re.compile(rf"^assign\s+({IDENT})\s*=\s*({IDENT}|1'b[01])$")
INSTANCE = re.compile(rf"^({IDENT})\s+({IDENT})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\.({IDENT})\s*\(\s*({IDENT})?\s*\)")


class NetlistError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def read_cuts(path):
    """The (instance, pin) pairs of a cut file: one `instance/pin` a line, # comments."""
    cuts = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if not re.fullmatch(rf"{IDENT}/{IDENT}", line):
            raise NetlistError(f"{path}:{number}: expected instance/pin, got {line!r}")
        instance, pin = line.rsplit("/", 1)
        if (instance, pin) in cuts:
            raise NetlistError(f"{path}:{number}: {line} is cut twice")
        cuts.append((instance, pin))
    if not cuts:
        raise NetlistError(f"{path}: no cut")
    return cuts


def parse(text, name="netlist"):
    """The one module of a flat structural netlist: name, port order, declarations, assigns and
    instances, in order."""
    body = strip_comments(text).strip()
    if not body.endswith("endmodule"):
        raise NetlistError(f"{name}: no endmodule at the end")
    body = body[: -len("endmodule")]
    if "endmodule" in body:
        raise NetlistError(f"{name}: more than one module")
    statements = [s.strip() for s in body.split(";")]
    if statements[-1]:
        raise NetlistError(f"{name}: statement without ';' before endmodule: {statements[-1][:60]!r}")
    statements.pop()

    module = {"name": None, "ports": [], "declarations": [], "assigns": [], "instances": []}
    for statement in statements:
        if not statement:
            continue
        m = MODULE.match(statement)
        if m:
            if module["name"]:
                raise NetlistError(f"{name}: a second module header")
            module["name"] = m.group(1)
            module["ports"] = [p.strip() for p in m.group(2).split(",") if p.strip()]
            continue
        if module["name"] is None:
            raise NetlistError(f"{name}: {statement[:60]!r} before the module header")
        m = DECLARATION.match(statement)
        if m:
            if m.group(2):
                raise NetlistError(f"{name}: bus {statement[:60]!r} is not read")
            names = [n.strip() for n in m.group(3).split(",")]
            module["declarations"].append([m.group(1), names])
            continue
        m = ASSIGN.match(statement)
        if m:
            module["assigns"].append((m.group(1), m.group(2)))
            continue
        m = INSTANCE.match(statement)
        if m:
            pins = CONNECTION.findall(m.group(3))
            leftover = CONNECTION.sub("", m.group(3)).replace(",", "").strip()
            if leftover:
                raise NetlistError(f"{name}: instance {m.group(2)} has a connection that is not "
                                   f"by name: {leftover[:60]!r}")
            module["instances"].append({"cell": m.group(1), "name": m.group(2),
                                        "pins": [list(p) for p in pins]})
            continue
        raise NetlistError(f"{name}: statement not read: {statement[:80]!r}")
    if module["name"] is None:
        raise NetlistError(f"{name}: no module")
    return module


def open_loops(module, cuts):
    """Each cut pin on an input port of its own (INSTANCE_PIN); the net it left becomes an output
    port unless it is a port already. Returns (input port, net) for each cut, in order."""
    instances = {i["name"]: i for i in module["instances"]}
    directions = {}
    for kind, names in module["declarations"]:
        for n in names:
            directions[n] = kind
    loops = []
    for instance, pin in cuts:
        if instance not in instances:
            raise NetlistError(f"cut {instance}/{pin}: no such instance")
        connections = [c for c in instances[instance]["pins"] if c[0] == pin]
        if not connections:
            raise NetlistError(f"cut {instance}/{pin}: no such pin on {instances[instance]['cell']}")
        net = connections[0][1]
        if not net:
            raise NetlistError(f"cut {instance}/{pin}: the pin is not connected")
        if net not in directions:
            raise NetlistError(f"cut {instance}/{pin}: net {net} is not declared")
        if directions[net] == "input":
            raise NetlistError(f"cut {instance}/{pin}: net {net} is an input port, so no loop passes it")
        port = f"{instance}_{pin}".lstrip("\\")
        if port in directions:
            raise NetlistError(f"cut {instance}/{pin}: the name {port} is taken")
        connections[0][1] = port
        directions[port] = "input"
        module["declarations"].append(["input", [port]])
        module["ports"].append(port)
        if directions[net] == "wire":
            directions[net] = "output"
            for declaration in module["declarations"]:
                if declaration[0] == "wire" and net in declaration[1]:
                    declaration[1].remove(net)
            module["declarations"].append(["output", [net]])
            module["ports"].append(net)
        loops.append((port, net))
    return loops


def write(module):
    lines = [f"module {module['name']} ({', '.join(module['ports'])});"]
    for kind, names in module["declarations"]:
        lines += [f"  {kind} {n};" for n in names]
    lines += [f"  assign {a} = {b};" for a, b in module["assigns"]]
    for i in module["instances"]:
        pins = ", ".join(f".{p}({n})" for p, n in i["pins"])
        lines.append(f"  {i['cell']} {i['name']} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("netlist")
    ap.add_argument("--cuts", required=True, help="file of instance/pin lines")
    ap.add_argument("-o", "--out", required=True)
    ap.add_argument("--loops", help="write each cut's input port and the output port of the net it left")
    a = ap.parse_args(argv)
    try:
        source = Path(a.netlist)
        if not source.is_file():
            raise NetlistError(f"{source}: no such file")
        module = parse(source.read_text(), str(source))
        loops = open_loops(module, read_cuts(a.cuts))
    except (NetlistError, OSError, UnicodeDecodeError) as e:
        print(f"open_loops: {e}", file=sys.stderr)
        return 1
    Path(a.out).write_text(f"// {module['name']} with its loops opened by block/open_loops.py from "
                           f"{source.name}. Generated.\n" + write(module))
    if a.loops:
        Path(a.loops).write_text("".join(f"{port} {net}\n" for port, net in loops))
    for port, net in loops:
        print(f"open_loops: loop from input {port} to output {net}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
