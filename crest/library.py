# =============================================================================
#  crest/library.py    the library's cell list, from signoff/crest.toml
# =============================================================================
"""python3 -m crest.library prints the cells of the library, one line."""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "crest.toml"
NAME = re.compile(r"crest_[a-z0-9]+(_[a-z0-9]+)*")


class LibraryError(ValueError):
    pass


def cells(path=CONFIG):
    """The [library] cells list: the one place a cell is named for the build."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LibraryError(f"{path}: {error}") from None
    names = config.get("library", {}).get("cells")
    if not isinstance(names, list) or not names:
        raise LibraryError(f"{path}: no [library] cells list")
    for name in names:
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise LibraryError(f"{path}: cell name {name!r} is not crest_NAME")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LibraryError(f"{path}: {', '.join(repeated)} listed twice")
    return names


def main():
    try:
        print(" ".join(cells()))
    except LibraryError as error:
        print(f"crest.library: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
