# LEF reader

import re
from pathlib import Path


class LefError(Exception):
    pass


def tokenize(text):
    """(word, line) of every word and ';' of a LEF text, comments dropped."""
    tokens = []
    for n, line in enumerate(text.splitlines(), 1):
        tokens += [(word, n) for word in re.findall(r";|[^\s;]+", line.split("#", 1)[0])]
    return tokens


def statement(tokens, i, path):
    """The words of one statement up to its ';', and the index past it."""
    words = []
    while i < len(tokens):
        word, line = tokens[i]
        if word == ";":
            return words, i + 1
        if word == "END" and not words:
            raise LefError(f"{path}:{line}: END where a statement was expected")
        words.append(word)
        i += 1
    raise LefError(f"{path}:{tokens[-1][1]}: statement {' '.join(words[:3])} never ends in ';'")


def read_port(tokens, i, path, layers):
    """The layers of a PORT, from the word after PORT; returns the index past its END."""
    while i < len(tokens):
        if tokens[i][0] == "END":
            return i + 1
        words, i = statement(tokens, i, path)
        if words[0] == "LAYER":
            if len(words) < 2:
                raise LefError(f"{path}:{tokens[i - 1][1]}: LAYER without a name")
            layers.append(words[1])
    raise LefError(f"{path}: a PORT is never closed")


def read_pin(tokens, i, path, name):
    """A PIN block from the word after its name; returns the pin and the index past END name."""
    pin = {"direction": None, "use": "SIGNAL", "layers": [], "line": tokens[i - 1][1]}
    while i < len(tokens):
        word, line = tokens[i]
        if word == "END":
            if i + 1 < len(tokens) and tokens[i + 1][0] == name:
                return pin, i + 2
            raise LefError(f"{path}:{line}: PIN {name} ends in END "
                           f"{tokens[i + 1][0] if i + 1 < len(tokens) else ''}")
        if word == "PORT":
            i = read_port(tokens, i + 1, path, pin["layers"])
            continue
        words, i = statement(tokens, i, path)
        if words[0] in ("DIRECTION", "USE") and len(words) >= 2:
            pin[words[0].lower()] = words[1].upper()
    raise LefError(f"{path}: PIN {name} is never closed")


def read_macro(path, name):
    """Size, site and pins of a cell's MACRO in its LEF."""
    tokens = tokenize(Path(path).read_text())
    starts = [n for n in range(len(tokens) - 1) if tokens[n][0] == "MACRO" and tokens[n + 1][0] == name]
    if not starts:
        raise LefError(f"{path}: no MACRO {name}")
    macro = {"size": None, "site": None, "pins": {}, "file": str(path)}
    i = starts[0] + 2
    while i < len(tokens):
        word, line = tokens[i]
        if word == "END":
            if i + 1 < len(tokens) and tokens[i + 1][0] == name:
                break
            raise LefError(f"{path}:{line}: MACRO {name} ends in END "
                           f"{tokens[i + 1][0] if i + 1 < len(tokens) else ''}")
        if word == "PIN" and i + 1 < len(tokens):
            pin_name = tokens[i + 1][0]
            macro["pins"][pin_name], i = read_pin(tokens, i + 2, path, pin_name)
            continue
        if word == "OBS":
            i += 1
            while i < len(tokens) and tokens[i][0] != "END":
                _, i = statement(tokens, i, path)
            i += 1
            continue
        words, i = statement(tokens, i, path)
        if words[0] == "SIZE":
            try:
                if len(words) != 4 or words[2] != "BY":
                    raise ValueError
                macro["size"] = (float(words[1]), float(words[3]))
            except ValueError:
                raise LefError(f"{path}:{line}: SIZE is {' '.join(words[1:])!r}, not 'w BY h'") from None
        elif words[0] == "SITE" and len(words) >= 2:
            macro["site"] = words[1]
    else:
        raise LefError(f"{path}: MACRO {name} is never closed")
    return macro


def area(path, name):
    """Width times height (um2) of a MACRO's SIZE."""
    macro = read_macro(path, name)
    if macro["size"] is None:
        raise LefError(f"{path}: MACRO {name} has no SIZE")
    width, height = macro["size"]
    return width * height
