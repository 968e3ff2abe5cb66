# =============================================================================
#  crest/netlists/read.py    Reads one cell's subcircuit from SPICE
# =============================================================================
#
# Plain Python, because the layout generator imports it outside the hdl21
# venv. Sizes are returned in um.

import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")

LARGEST_SIZE_UM = Decimal(100)

SCALES = {
    "": Decimal(1),
    "f": Decimal("1e-15"),
    "p": Decimal("1e-12"),
    "n": Decimal("1e-9"),
    "u": Decimal("1e-6"),
    "m": Decimal("1e-3"),
    "k": Decimal("1e3"),
    "meg": Decimal("1e6"),
}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?", re.IGNORECASE)
TOKEN = re.compile(r"""[^\s=]+\s*=\s*(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{=]+)|[^\s=]+""")


@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    ng: int
    m: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list


# -----------------------------------------------------------------------------
#  Lines
# -----------------------------------------------------------------------------


def logical_lines(path, text):
    """(line number, text) of each statement, with comments removed and continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if raw.lstrip().startswith("*"):
            continue
        line = re.split(r";|(?:^|(?<=\s))\$", raw, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}:{number}: continuation line with nothing to continue")
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return lines


def tokens(path, number, line):
    found = TOKEN.findall(line)
    if re.sub(r"\s+", "", "".join(found)) != re.sub(r"\s+", "", line):
        raise ValueError(f"{path}:{number}: cannot split into words: {line}")
    return found


# -----------------------------------------------------------------------------
#  Values
# -----------------------------------------------------------------------------


def number_of(path, number, key, text):
    plain = text.strip()
    if plain[:1] + plain[-1:] in ("''", '""', "{}"):
        plain = plain[1:-1].strip()

    match = NUMBER.fullmatch(plain)
    if not match:
        raise ValueError(f"{path}:{number}: cannot read {key}={text} as a number")
    try:
        return Decimal(match[1]) * SCALES[(match[2] or "").lower()]
    except InvalidOperation:
        raise ValueError(f"{path}:{number}: cannot read {key}={text} as a number") from None


def size_um(path, number, key, text):
    """A length or width given in metres, with or without an SI suffix."""
    value = number_of(path, number, key, text) * Decimal("1e6")
    if not 0 < value <= LARGEST_SIZE_UM:
        raise ValueError(f"{path}:{number}: {key}={text} is {float(value):g} um, outside 0 to {LARGEST_SIZE_UM} um "
                         "(a plain number is read in metres)")
    return float(value)


def count(path, number, key, text):
    value = number_of(path, number, key, text)
    if value != value.to_integral_value() or value < 1:
        raise ValueError(f"{path}:{number}: {key}={text} is not a positive whole number")
    return int(value)


# -----------------------------------------------------------------------------
#  Statements
# -----------------------------------------------------------------------------


def subcircuit_header(path, number, words):
    if len(words) < 2 or "=" in words[1]:
        raise ValueError(f"{path}:{number}: .subckt without a name")
    ports = []
    for word in words[2:]:
        if "=" in word or word.lower() == "params:":
            break
        if word in ports:
            raise ValueError(f"{path}:{number}: port {word} is listed twice")
        ports.append(word)
    return words[1], ports


def device(path, number, words):
    if words[0][0] not in "xX" or len(words[0]) < 2:
        raise ValueError(f"{path}:{number}: not a subcircuit call of a kit device: {' '.join(words)}")

    positional = [word for word in words if "=" not in word]
    if words[: len(positional)] != positional:
        raise ValueError(f"{path}:{number}: a net or model follows the parameters: {' '.join(words)}")

    name, *nets, model = positional
    model = model.lower()
    if model not in MODELS:
        raise ValueError(f"{path}:{number}: unknown device model {model} (known: {', '.join(MODELS)})")
    if len(nets) != len(TERMINALS):
        raise ValueError(f"{path}:{number}: {name} has {len(nets)} nets, a MOS device needs {len(TERMINALS)} (d g s b)")

    parameters = {}
    for word in words[len(positional):]:
        key, value = (part.strip() for part in word.split("=", 1))
        key = key.lower()
        if key in parameters:
            raise ValueError(f"{path}:{number}: {name} gives {key} twice")
        parameters[key] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"{path}:{number}: {name} has no {key}")

    return Device(
        name=name[1:].lower(),
        model=model,
        **dict(zip(TERMINALS, nets)),
        w=size_um(path, number, "w", parameters["w"]),
        l=size_um(path, number, "l", parameters["l"]),
        ng=count(path, number, "ng", parameters.get("ng", "1")),
        m=count(path, number, "m", parameters.get("m", "1")),
    )


# -----------------------------------------------------------------------------
#  Reader
# -----------------------------------------------------------------------------


def read_subckt(path, cell):
    """The ports and devices of subcircuit cell in the SPICE file at path."""
    path = Path(path)
    try:
        text = path.read_text()
    except (FileNotFoundError, IsADirectoryError, NotADirectoryError):
        raise ValueError(f"{path}: no such netlist file") from None

    found = None
    inside = None
    for number, line in logical_lines(path, text):
        words = tokens(path, number, line)
        keyword = words[0].lower()

        if keyword == ".subckt":
            if inside is not None:
                raise ValueError(f"{path}:{number}: .subckt inside {inside.name}")
            name, ports = subcircuit_header(path, number, words)
            inside = Subcircuit(name=name, ports=ports, devices=[])
            if name.lower() == cell.lower():
                if found is not None:
                    raise ValueError(f"{path}:{number}: subcircuit {cell} is defined twice")
                found = inside
        elif keyword == ".ends":
            if inside is None:
                raise ValueError(f"{path}:{number}: .ends outside a subcircuit")
            inside = None
        elif inside is found and found is not None:
            one = device(path, number, words)
            if any(other.name == one.name for other in found.devices):
                raise ValueError(f"{path}:{number}: device {one.name} appears twice in {cell}")
            found.devices.append(one)

    if inside is not None:
        raise ValueError(f"{path}: subcircuit {inside.name} has no .ends")
    if found is None:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return found
