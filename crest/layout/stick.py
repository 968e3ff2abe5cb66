# =============================================================================
#  crest/layout/stick.py    parser for crest stick descriptions
# =============================================================================
import re
from dataclasses import dataclass, field
from pathlib import Path

from crest import row

__doc__ = f"""Read sticks/CELL.stick into a Stick.

A stick holds one command a line; '#' starts a comment.

  cell    NAME
  sites   N                          least width in sites
  nmos    X0 : ITEM ...              one strip, left to right from X0
  pmos    X0 : ITEM ...
  gate    DEVICE to Y                extend a gate's poly to Y
  poly    NET [w=W] : X,Y X,Y ...    poly path, {row.POLY_WIDTH} um wide unless w is given
  pc      NET X,Y                    contact on poly: {row.POLY_PAD} um poly pad, {row.M1_PAD} um Metal1 pad
  m1      NET [w=W] : X,Y X,Y ...    Metal1 path, {row.M1_WIDTH} um wide unless w is given
  pin     NET X Y1 Y2 [w=W]          vertical Metal1 pin bar, {row.PIN_MIN_WIDTH} um wide unless w is given
  label   NET X,Y                    Metal1 text on an internal net
  guard   X                          contacts on both guard stripes
  pguard  X / nguard X               contact on one guard stripe
  tie     X                          guard stripes strapped to their rails

X0 is the centre of the strip's first diffusion column, where its contacts
stand; the column's Activ is {row.DIFFUSION_COLUMN} um wide. Every net named on a poly,
pc, m1, pin or label line must be a net of the schematic, and a pin must
name a port.

Strip items are diffusion nets and devices, alternating. A device is
NAME/GATE/W or NAME/GATE/W/L in um, with @Y to set its Activ edge nearer
the rail (NMOS bottom, PMOS top). A name written again in a strip is a
further finger of the same device, and the width written is that of one
finger. '|' breaks the Activ, '+D' adds D um before the next item, '=X' places the next
gate or contacted column at X, and a net written as '~net' has no contact.

Coordinates are sums and differences of numbers and names: a device (its
first gate), DEVICE.K (its finger K), DEVICE.left and DEVICE.right (the
diffusion columns of its first finger), tK (the horizontal track K), vK
(the vertical track K), W (the cell width), and the row coordinates of
crest.row.STICK_NAMES, such as ngc, nbus and n_off_bus.
"""


class StickError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str          # nmos or pmos
    gate: str
    width: float          # of one finger
    length: float
    anchor: str = None    # Activ edge nearer the rail: NMOS bottom, PMOS top
    left: str = ""
    right: str = ""
    line: int = 0
    finger: int = 1


@dataclass
class Strip:
    kind: str
    x0: str
    items: list        # ("net", name, contacted) | ("device", Device) | ("break",) | ("space", um) | ("at", x)
    line: int


@dataclass
class Wire:
    layer: str         # poly or m1
    net: str
    width: float
    points: list       # [(xexpr, yexpr)]
    line: int


@dataclass
class Stick:
    cell: str = ""
    cell_line: int = 0
    sites: int = 0
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)        # (device, yexpr, line)
    wires: list = field(default_factory=list)
    contacts: list = field(default_factory=list)     # (net, xexpr, yexpr, line)
    pins: list = field(default_factory=list)         # (net, xexpr, y1, y2, width, line)
    labels: list = field(default_factory=list)       # (net, xexpr, yexpr, line)
    guards: list = field(default_factory=list)       # (which, xexpr, line)
    ties: list = field(default_factory=list)         # (xexpr, line)
    source: str = ""

    @property
    def fingers(self):
        return [item[1] for strip in self.strips for item in strip.items if item[0] == "device"]

    @property
    def devices(self):
        """Fingers grouped by device name, in the order first drawn."""
        grouped = {}
        for finger in self.fingers:
            grouped.setdefault(finger.name, []).append(finger)
        return grouped


NAME = r"[A-Za-z_][A-Za-z0-9_]*"
EXPRESSION = re.compile(r"^[A-Za-z0-9_.+\-]+$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")


def _error(source, line, message):
    raise StickError(f"{source}:{line}: {message}")


def _number(text, source, line, what):
    if not NUMBER.match(text):
        _error(source, line, f"{what} {text!r} is not a number")
    return float(text)


def _expression(text, source, line):
    if not text or not EXPRESSION.match(text) or text[-1] in "+-":
        _error(source, line, f"coordinate {text!r} cannot be read")
    return text


def _point(text, source, line):
    parts = text.split(",")
    if len(parts) != 2:
        _error(source, line, f"point {text!r} is not X,Y")
    return (_expression(parts[0], source, line), _expression(parts[1], source, line))


def _options(words, source, line):
    options, rest = {}, []
    for word in words:
        if "=" in word and not word.startswith(("+", "-")) and "," not in word:
            key, value = word.split("=", 1)
            options[key] = _number(value, source, line, f"option {key}")
        else:
            rest.append(word)
    return options, rest


def _strip_items(kind, words, source, line):
    items, expect_net = [], True
    for word in words:
        if word == "|":
            if expect_net or not items:
                _error(source, line, "an Activ break must follow a diffusion net")
            items.append(("break",))
            expect_net = True
        elif word.startswith("+"):
            items.append(("space", _number(word[1:], source, line, "space")))
        elif word.startswith("="):
            items.append(("at", _expression(word[1:], source, line)))
        elif "/" in word:
            if expect_net:
                _error(source, line, f"device {word} must follow a diffusion net")
            anchor = None
            if "@" in word:
                word, at = word.split("@", 1)
                anchor = _expression(at, source, line)
            parts = word.split("/")
            if len(parts) not in (3, 4) or not re.fullmatch(NAME, parts[0]) or not re.fullmatch(NAME, parts[1]):
                _error(source, line, f"device {word!r} is not NAME/GATE/W[/L]")
            width = _number(parts[2], source, line, "width")
            length = _number(parts[3], source, line, "length") if len(parts) == 4 else row.GATE_LENGTH
            if width <= 0 or length <= 0:
                _error(source, line, f"device {parts[0]} has a size of zero or less")
            items.append(("device", Device(parts[0], kind, parts[1], width, length, anchor, line=line)))
            expect_net = True
        else:
            contacted = not word.startswith("~")
            name = word.lstrip("~")
            if not re.fullmatch(NAME, name):
                _error(source, line, f"strip item {word!r} cannot be read")
            if not expect_net and items and items[-1][0] == "net":
                _error(source, line, f"two diffusion nets in a row ({items[-1][1]} {name})")
            items.append(("net", name, contacted))
            expect_net = False
            _link(items)
    if not items or items[-1][0] != "net":
        _error(source, line, "a strip must end on a diffusion net")
    if items[0][0] != "net":
        _error(source, line, "a strip must start on a diffusion net")
    if not any(item[0] == "device" for item in items):
        _error(source, line, "a strip holds no device")
    return items


def _link(items):
    """Name the diffusion nets on each side of the last device."""
    nets = [index for index, item in enumerate(items) if item[0] == "net"]
    if len(nets) < 2:
        return
    last = nets[-1]
    for index in range(last - 1, nets[-2], -1):
        if items[index][0] == "device":
            device = items[index][1]
            device.left, device.right = items[nets[-2]][1], items[last][1]
            return


def parse(text, source="<stick>"):
    stick = Stick(source=source)
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        command, args = words[0], words[1:]

        if command == "cell":
            if len(args) != 1 or not re.fullmatch(NAME, args[0]):
                _error(source, number, "cell takes one name")
            stick.cell, stick.cell_line = args[0], number
        elif command == "sites":
            if len(args) != 1 or not args[0].isdigit() or int(args[0]) < 1:
                _error(source, number, "sites takes one whole number")
            stick.sites = int(args[0])
        elif command in ("nmos", "pmos"):
            if len(args) < 4 or args[1] != ":":
                _error(source, number, f"{command} takes X0 : ITEM ...")
            x0 = _expression(args[0], source, number)
            stick.strips.append(Strip(command, x0, _strip_items(command, args[2:], source, number), number))
        elif command == "gate":
            if len(args) != 3 or args[1] != "to":
                _error(source, number, "gate takes DEVICE to Y")
            stick.gates.append((args[0], _expression(args[2], source, number), number))
        elif command in ("poly", "m1"):
            if ":" not in args:
                _error(source, number, f"{command} takes NET [w=W] : X,Y X,Y ...")
            split = args.index(":")
            options, head = _options(args[:split], source, number)
            if len(head) != 1 or not re.fullmatch(NAME, head[0]) or set(options) - {"w"}:
                _error(source, number, f"{command} takes NET [w=W] before ':'")
            points = [_point(word, source, number) for word in args[split + 1:]]
            if len(points) < 2:
                _error(source, number, f"{command} needs two points at least")
            default = row.POLY_WIDTH if command == "poly" else row.M1_WIDTH
            stick.wires.append(Wire(command, head[0], options.get("w", default), points, number))
        elif command == "pc":
            if len(args) != 2:
                _error(source, number, "pc takes NET X,Y")
            stick.contacts.append((args[0], *_point(args[1], source, number), number))
        elif command == "pin":
            options, rest = _options(args, source, number)
            if len(rest) != 4 or set(options) - {"w"}:
                _error(source, number, "pin takes NET X Y1 Y2 [w=W]")
            stick.pins.append((rest[0], _expression(rest[1], source, number), _expression(rest[2], source, number),
                               _expression(rest[3], source, number), options.get("w", row.PIN_MIN_WIDTH), number))
        elif command == "label":
            if len(args) != 2:
                _error(source, number, "label takes NET X,Y")
            stick.labels.append((args[0], *_point(args[1], source, number), number))
        elif command in ("guard", "pguard", "nguard"):
            if len(args) != 1:
                _error(source, number, f"{command} takes X")
            stick.guards.append((command, _expression(args[0], source, number), number))
        elif command == "tie":
            if len(args) != 1:
                _error(source, number, "tie takes X")
            stick.ties.append((_expression(args[0], source, number), number))
        else:
            _error(source, number, f"unknown command {command!r}")

    if not stick.cell:
        _error(source, len(text.splitlines()), "no cell line by the end of the stick")
    for name, fingers in stick.devices.items():
        first = fingers[0]
        for number, finger in enumerate(fingers, 1):
            finger.finger = number
            same = (finger.kind, finger.gate, finger.width, finger.length, finger.anchor)
            if same != (first.kind, first.gate, first.width, first.length, first.anchor):
                _error(source, finger.line, f"finger {number} of device {name} differs from its first finger in kind, gate, size or anchor")
            if {finger.left, finger.right} != {first.left, first.right}:
                _error(source, finger.line, f"finger {number} of device {name} joins {finger.left} and {finger.right}, "
                       f"its first finger {first.left} and {first.right}")
    return stick


def read(path):
    path = Path(path)
    if not path.is_file():
        raise StickError(f"{path}: no such stick file")
    return parse(path.read_text(), str(path))
