"""The library's cells, from [library] cells of signoff's configuration: python3 -m errorguard.library [CONFIG]."""

import re
import sys
import tomllib
from pathlib import Path

from errorguard.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "hvrows.toml"
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class LibraryError(InputError):
    pass


def cells(config=None):
    """The cell names in the order listed. Signoff reads the same list, so it is the only one."""
    config = Path(config or CONFIG)
    try:
        text = config.read_bytes().decode("utf-8")
    except OSError as error:
        raise LibraryError(config, f"cannot read the cell list ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise LibraryError(config, f"not UTF-8 (byte {error.start})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(config, f"not TOML ({error})") from None
    library = data.get("library")
    if not isinstance(library, dict) or "cells" not in library:
        raise LibraryError(config, "no cell list", entry="library.cells")
    names = library["cells"]
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise LibraryError(config, "must be a non-empty list of cell names", entry="library.cells")
    seen = set()
    for name in names:
        if not NAME.fullmatch(name):
            raise LibraryError(config, f"{name!r} is no cell name (letters, digits and underscores)",
                               entry="library.cells")
        if name in seen:
            raise LibraryError(config, f"{name} is listed twice", entry="library.cells")
        seen.add(name)
    return tuple(names)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m errorguard.library [CONFIG]", file=sys.stderr)
        return 2
    try:
        names = cells(argv[0] if argv else None)
    except LibraryError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(" ".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
