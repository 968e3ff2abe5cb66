# =============================================================================
#  crest/char/corners.py    specification corners and the kit they run on
# =============================================================================

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from crest import ngspice
from crest.char import CharError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "crest.limits.toml"
KIT = ngspice.KIT


class CornerError(CharError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """Every [[corner]] of the specification, in its order."""
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from None
    if limits.get("kit") != KIT:
        raise CornerError(f"{path}: kit {limits.get('kit')!r} is not {KIT}")

    found = []
    for entry in limits.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise CornerError(f"{path}: garbled corner {entry!r}") from None
        if corner.process not in ("tt", "ss", "ff", "sf", "fs") or corner.vdd <= 0:
            raise CornerError(f"{path}: garbled corner {entry!r}")
        found.append(corner)
    if not found:
        raise CornerError(f"{path}: no corners")
    return found


def corner(name, path=LIMITS):
    known = {corner.name: corner for corner in corners(path)}
    if name not in known:
        raise CornerError(f"corner {name!r} is not in the specification ({', '.join(known)})")
    return known[name]


def kit_stdcell():
    """The kit's standard-cell views, whose Liberty and LEF the crest views are held against."""
    return Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.ref" / "sg13g2_stdcell"


def kit_models():
    """The kit's ngspice folder, refused unless its MOS corner library is there."""
    try:
        return ngspice.kit_folder()
    except ngspice.NgspiceError as error:
        raise CornerError(str(error)) from None
