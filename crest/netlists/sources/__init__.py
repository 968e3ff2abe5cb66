# =============================================================================
#  crest/netlists/sources/__init__.py    cell sources, found by module scan
# =============================================================================
"""Each module here defines its cells as module-level Cell objects."""

import importlib
import pkgutil

from crest.netlists.devices import Cell


def defined(package=__name__, path=None):
    """{cell name: (Cell, module name)} of every cell in a package of sources, by default this one."""
    found = {}
    for info in sorted(pkgutil.iter_modules(path or __path__), key=lambda info: info.name):
        module = importlib.import_module(f"{package}.{info.name}")
        for value in vars(module).values():
            if not isinstance(value, Cell):
                continue
            earlier = found.get(value.name)
            if earlier is not None and earlier[0] is not value:
                raise ValueError(f"cell {value.name} is defined in both {earlier[1]} and {module.__name__}")
            found.setdefault(value.name, (value, module.__name__))
    return found
