# The library's cells

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "kocgen.toml"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class LibraryError(Exception):
    pass


def cells(config=CONFIG):
    """[library] cells of the sign-off configuration, in its order."""
    try:
        names = tomllib.loads(Path(config).read_text())["library"]["cells"]
    except (OSError, UnicodeDecodeError) as e:
        raise LibraryError(f"{config}: cannot read ({getattr(e, 'strerror', None) or e})") from None
    except tomllib.TOMLDecodeError as e:
        raise LibraryError(f"{config}: {e}") from None
    except (KeyError, TypeError):
        raise LibraryError(f"{config}: no [library] cells") from None

    # Check the names
    if not isinstance(names, list) or not names:
        raise LibraryError(f"{config}: [library] cells is not a list of cell names")
    for name in names:
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise LibraryError(f"{config}: [library] cells holds {name!r}, which is not a cell name")
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise LibraryError(f"{config}: [library] cells lists {', '.join(twice)} twice")
    return names


# Print the list for make, which runs this file as a script
if __name__ == "__main__":
    import sys
    try:
        print(*cells(*sys.argv[1:2]))
    except LibraryError as e:
        sys.exit(f"library: {e}")
