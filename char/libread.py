# Liberty reader

import re
from pathlib import Path

# A string continues on the next line only after a backslash. A word ends at white space,
# punctuation, a quote, a backslash or the start of a comment.
TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\.)*")
  | (?P<punct>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"\\/]|/(?!\*))+)
""", re.S | re.X)

POWER_TABLES = ("rise_power", "fall_power", "power")


class LibertyError(Exception):
    pass


def tokenize(text, path):
    """(kind, text, line) of every token, strings unquoted, ending in an eof token."""
    tokens, line, pos = [], 1, 0
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            if text.startswith("/*", pos):
                raise LibertyError(f"{path}:{line}: comment is never closed")
            if text[pos] == '"':
                raise LibertyError(f"{path}:{line}: string is never closed")
            raise LibertyError(f"{path}:{line}: stray {text[pos]!r}")
        kind, value = m.lastgroup, m.group()
        if kind == "string":
            body = re.sub(r"\\[ \t\r]*\n", "", value[1:-1])
            tokens.append(("string", body.replace('\\"', '"'), line))
        elif kind == "punct":
            tokens.append((value, value, line))
        elif kind == "word":
            tokens.append(("word", value, line))
        line += value.count("\n")
        pos = m.end()
    tokens.append(("eof", "end of file", line))
    return tokens


def new_group(kind, args, path, line):
    return {"kind": kind, "args": args, "attrs": {}, "complex": {}, "groups": [], "file": path, "line": line}


def arguments(tokens, i, path):
    """Arguments between parentheses, from the token after '('; returns them and the index past ')'."""
    args = []
    while True:
        kind, text, line = tokens[i]
        if kind == ")" and not args:
            return args, i + 1
        if kind not in ("word", "string"):
            raise LibertyError(f"{path}:{line}: expected an argument, found {text!r}")
        args.append(text)
        kind, text, line = tokens[i + 1]
        if kind == ")":
            return args, i + 2
        if kind != ",":
            raise LibertyError(f"{path}:{line}: expected ',' or ')' in an argument list, found {text!r}")
        i += 2


def statement(tokens, i, path, parent):
    """One attribute or group into parent; returns the index past it."""
    kind, name, line = tokens[i]
    if kind != "word":
        raise LibertyError(f"{path}:{line}: expected an attribute or a group, found {name!r}")
    after, text, _ = tokens[i + 1]

    # Read a simple attribute
    if after == ":":
        parts, j = [], i + 2
        while tokens[j][0] in ("word", "string"):
            parts.append(tokens[j][1])
            j += 1
        if not parts or tokens[j][0] != ";":
            raise LibertyError(f"{path}:{line}: attribute {name} does not end in ';'")
        parent["attrs"][name] = " ".join(parts)
        return j + 1

    # Read a complex attribute or a group
    if after == "(":
        args, j = arguments(tokens, i + 2, path)
        if tokens[j][0] == ";":
            parent["complex"][name] = args
            return j + 1
        if tokens[j][0] == "{":
            group = new_group(name, args, path, line)
            parent["groups"].append(group)
            return body(tokens, j + 1, path, group)
        raise LibertyError(f"{path}:{tokens[j][2]}: expected '{{' or ';' after {name} (...)")

    raise LibertyError(f"{path}:{line}: '{name} {text}' is neither an attribute nor a group")


def body(tokens, i, path, group):
    """Statements up to the group's closing brace; returns the index past it."""
    while True:
        kind = tokens[i][0]
        if kind == "}":
            return i + 1
        if kind == "eof":
            raise LibertyError(f"{path}:{group['line']}: {group['kind']} ({', '.join(group['args'])}) "
                               f"is never closed")
        i = statement(tokens, i, path, group)


def walk(group):
    yield group
    for child in group["groups"]:
        yield from walk(child)


def read(path):
    """The library group of a Liberty file. Every table is checked against its index, so a file
    that reads is whole."""
    path = str(path)
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise LibertyError(f"{path}: cannot read ({getattr(e, 'strerror', None) or e})") from e
    tokens = tokenize(text, path)

    # Expect one library group, then the end of the file
    top = new_group("file", [], path, 1)
    if tokens[0][0] != "word":
        raise LibertyError(f"{path}:{tokens[0][2]}: expected a library group, found {tokens[0][1]!r}")
    i = statement(tokens, 0, path, top)
    kind, text, line = tokens[i]
    if kind == "}":
        raise LibertyError(f"{path}:{line}: '}}' closes no group")
    if kind != "eof" or not top["groups"]:
        raise LibertyError(f"{path}:{line}: expected the end of the file after the library group, "
                           f"found {text!r}")
    library = top["groups"][0]

    # Attach each table to its template, then check every table
    templates = {}
    for group in library["groups"]:
        if group["kind"].endswith("_template") and group["args"]:
            templates.setdefault(group["args"][0], {})[group["kind"]] = group
    for group in walk(library):
        if "values" not in group["complex"] or group["kind"].endswith("_template"):
            continue
        name = group["args"][0] if group["args"] else "scalar"
        if name != "scalar":
            found = templates.get(name)
            if not found:
                raise LibertyError(f"{path}:{group['line']}: {group['kind']} names template {name}, "
                                   f"which the library does not define")
            wanted = "power_lut_template" if group["kind"] in POWER_TABLES else "lu_table_template"
            group["template"] = found.get(wanted) or next(iter(found.values()))
        table(group)
    return library


def numbers(text):
    """Floats of a list such as "0.1, 0.2"; commas or white space separate them."""
    parts = [p for p in re.split(r"[,\s]+", text.strip()) if p]
    return [float(p) for p in parts]


def index(group, n):
    args = group["complex"].get(f"index_{n}")
    if args is None and group.get("template"):
        args = group["template"]["complex"].get(f"index_{n}")
    if args is None:
        return None
    return numbers(", ".join(args))


def table(group):
    """(index_1, index_2 or None, values as rows) of a table group. An index the group does not
    give comes from its template. A table of one index has one row, a scalar table no index."""
    where = f"{group['file']}:{group['line']}: {group['kind']} ({', '.join(group['args'])})"
    rows = group["complex"].get("values")
    if rows is None:
        raise LibertyError(f"{where}: no values")
    try:
        first, second, third = index(group, 1), index(group, 2), index(group, 3)
        values = [numbers(row) for row in rows]
    except ValueError as e:
        raise LibertyError(f"{where}: {e}") from e
    if third is not None:
        raise LibertyError(f"{where}: tables of three indexes are not read")
    if first is None and second is not None:
        raise LibertyError(f"{where}: index_2 without index_1")

    # Scalar
    if first is None:
        flat = [v for row in values for v in row]
        if len(flat) != 1:
            raise LibertyError(f"{where}: a scalar table holds {len(flat)} values")
        return [], None, [flat]

    # One index
    if second is None:
        flat = [v for row in values for v in row]
        if len(flat) != len(first):
            raise LibertyError(f"{where}: {len(flat)} values for an index of {len(first)}")
        return first, None, [flat]

    # Two indexes
    if len(values) != len(first):
        raise LibertyError(f"{where}: {len(values)} rows for an index_1 of {len(first)}")
    for n, row in enumerate(values):
        if len(row) != len(second):
            raise LibertyError(f"{where}: row {n + 1} holds {len(row)} values for an index_2 of {len(second)}")
    return first, second, values


def children(group, kind):
    return [g for g in group["groups"] if g["kind"] == kind]


def find(group, kind, name=None):
    """The first child group of a kind, and of a name if one is given."""
    for child in children(group, kind):
        if name is None or (child["args"] and child["args"][0] == name):
            return child
    wanted = f"{kind} ({name})" if name is not None else kind
    raise LibertyError(f"{group['file']}:{group['line']}: no {wanted} in {group['kind']} "
                       f"({', '.join(group['args'])})")
