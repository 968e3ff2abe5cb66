# =============================================================================
#  crest/netlists/sources/__init__.py    cell sources, found by module scan
# =============================================================================
"""Each module here defines its cells as module-level Cell objects."""

import importlib
import importlib.util
import pkgutil
from pathlib import Path

from crest import library
from crest.netlists.devices import Cell

ROOT = Path(__file__).resolve().parents[3]


class SourceError(ValueError):
    pass


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def named(folder):
    """The sources folder as a message names it."""
    return shown(folder) if folder else "crest/netlists/sources"


def modules(folder):
    """(file, module) of every source module, this package's or those of another FOLDER."""
    if folder is None:
        for info in sorted(pkgutil.iter_modules(__path__), key=lambda info: info.name):
            module = importlib.import_module(f"{__name__}.{info.name}")
            yield Path(module.__file__), module
        return
    folder = Path(folder)
    if not folder.is_dir():
        raise SourceError(f"{folder}: no folder of cell sources")
    for path in sorted(folder.glob("*.py")):
        spec = importlib.util.spec_from_file_location(f"crest_sources_{folder.name}_{path.stem}", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        yield path, module


def defined(folder=None):
    """{cell name: (Cell, module name)} of every cell in the sources, by default this package's.

    A cell whose description is wrong is refused with its file, before any
    netlist is written or any run started."""
    found, files = {}, {}
    for path, module in modules(folder):
        for value in vars(module).values():
            if not isinstance(value, Cell):
                continue
            earlier = found.get(value.name)
            if earlier is not None and earlier[0] is not value:
                raise SourceError(f"cell {value.name} is defined in both {files[value.name]} and {shown(path)}")
            problems = value.problems()
            if problems:
                raise SourceError(f"{shown(path)}: {value.name}: " + "; ".join(problems))
            found.setdefault(value.name, (value, module.__name__))
            files.setdefault(value.name, shown(path))
    return found


def listed(config=library.CONFIG, folder=None):
    """(Cell, module name) of each library cell, in the order the library lists them."""
    names = library.cells(config)
    found = defined(folder)
    unknown = [name for name in names if name not in found]
    if unknown:
        raise library.LibraryError(f"{shown(config)}: {', '.join(unknown)} has no source in {named(folder)}")
    unlisted = sorted(set(found) - set(names))
    if unlisted:
        raise library.LibraryError(f"{shown(config)}: {', '.join(unlisted)} has a source but is not in [library] cells")
    return [found[name] for name in names]
