# Extracted netlists

import re
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpfa])?[a-z]*", re.I)
MODEL = re.compile(r"[A-Za-z_][\w.]*")

# Words of each element kind before its parameters, the name included: the least, and whether
# the last of them names a model (or else gives a value)
ELEMENTS = {"x": (3, True), "m": (6, True), "d": (4, True), "c": (4, False), "r": (4, False),
            "l": (4, False)}


class NetlistError(Exception):
    pass


def statements(path, text):
    """(line, words) of every statement, continuation lines joined to their first line."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not out:
                raise NetlistError(f"{path}:{n}: a continuation line with no statement before it")
            out[-1][1].extend(([words[0][1:]] if words[0] != "+" else []) + words[1:])
            continue
        out.append((n, words))
    return out


def element(path, line, words):
    """Check one element: its kind, its nodes, its model or value, and its parameters."""
    name = words[0]
    kind = ELEMENTS.get(name[0].lower())
    if kind is None:
        raise NetlistError(f"{path}:{line}: {name} is no element that an extracted netlist holds")
    least, model = kind
    first = next((n for n, w in enumerate(words) if "=" in w), len(words))
    if first < least:
        raise NetlistError(f"{path}:{line}: {name} has {first - 1} fields before its parameters, "
                           f"fewer than {least - 1}")
    last = words[first - 1]
    if model and not MODEL.fullmatch(last):
        raise NetlistError(f"{path}:{line}: {name} names {last!r}, which is no model")
    if not model and (first != least or not NUMBER.fullmatch(last)):
        raise NetlistError(f"{path}:{line}: {name} has the value {' '.join(words[3:first])!r}, "
                           f"which is no number")
    for word in words[first:]:
        key, _, value = word.partition("=")
        if not MODEL.fullmatch(key) or not NUMBER.fullmatch(value):
            raise NetlistError(f"{path}:{line}: {name} has the parameter {word!r}, which is no "
                               f"name=number")


def ports(path, cell):
    """The ports of a cell's subcircuit, in their order, once the whole file reads and the ports
    are exactly the cell's pins and the rails."""
    path, name, pins = Path(path), cell.name, cell.inputs + cell.outputs + ["VDD", "VSS"]
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise NetlistError(f"{path}: cannot read ({getattr(e, 'strerror', None) or e})") from None

    # Read every statement, each element inside a subcircuit
    found, inside = None, None
    for line, words in statements(path, text):
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise NetlistError(f"{path}:{line}: .subckt inside the .subckt {inside[1]} of line {inside[0]}")
            if len(words) < 2:
                raise NetlistError(f"{path}:{line}: .subckt without a name")
            inside = (line, words[1])
            if words[1] == name:
                if found:
                    raise NetlistError(f"{path}:{line}: a second .subckt {name}, after line {found[0]}")
                found = (line, words[2:])
        elif head == ".ends":
            if not inside:
                raise NetlistError(f"{path}:{line}: .ends outside any .subckt")
            inside = None
        elif head.startswith("."):
            raise NetlistError(f"{path}:{line}: {words[0]} is not read in an extracted netlist")
        elif not inside:
            raise NetlistError(f"{path}:{line}: {words[0]} stands outside any .subckt")
        else:
            element(path, line, words)
    if inside:
        raise NetlistError(f"{path}:{inside[0]}: .subckt {inside[1]} never ends in .ends, so the file "
                           f"is cut short")
    if not found:
        raise NetlistError(f"{path}: no .subckt {name}")

    # Hold the ports to the pins
    line, names = found
    missing = [p for p in pins if p not in names]
    if missing:
        raise NetlistError(f"{path}:{line}: .subckt {name} has no port {', '.join(missing)}")
    others = [p for p in names if p not in pins or names.count(p) > 1]
    if others:
        raise NetlistError(f"{path}:{line}: .subckt {name} has the port {', '.join(others)}, which is not "
                           f"one of the pins {' '.join(pins)} once")
    return names
