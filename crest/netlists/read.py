# =============================================================================
#  crest/netlists/read.py    Reads cell subcircuits with klayout.db
# =============================================================================
#
# klayout.db's SPICE reader does the parsing. The delegate turns calls of the
# kit's MOS subcircuits into devices and refuses what the kit cannot bind.
# SPICE names are case-insensitive and the reader returns nets and ports in
# upper case; device names are returned in lower case. Sizes are in um.

import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from crest.netlists import kit

MODELS = kit.MODELS
LARGEST_SIZE_UM = 100.0
EMPTY_VALUE = re.compile(r"=\s*(?:$|[^\s=]+\s*=)")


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
#  Reader delegate
# -----------------------------------------------------------------------------
class Delegate(db.NetlistSpiceReaderDelegate):
    def __init__(self):
        super().__init__()
        self.names = {}

    def wants_subcircuit(self, name):
        return name.lower() in MODELS

    def size(self, name, key, params):
        value = params.get(key)
        if value is None or math.isnan(value):
            self.error(f"{name} has no {key.lower()}, or one that cannot be read as a number")
        um = value * 1e6
        if not 0 < um <= LARGEST_SIZE_UM:
            self.error(f"{name} {key.lower()} is {um:g} um, outside 0 to {LARGEST_SIZE_UM:g} um "
                       "(a plain number is read in metres)")
        return round(um, 6)

    def count(self, name, key, params):
        value = params.get(key, 1.0)
        if value is None or math.isnan(value):
            self.error(f"{name} has an {key.lower()} that cannot be read as a number")
        if value != int(value) or value < 1:
            self.error(f"{name} {key.lower()}={value:g} is not a positive whole number")
        return float(value)

    def element(self, circuit, element, name, model, value, nets, params):
        name = name.lower()
        if element != "X":
            self.error(f"{element}{name} is not a subcircuit call of a kit device")
        if len(nets) != len(kit.TERMINALS):
            self.error(f"{name} has {len(nets)} nets, a MOS device needs {len(kit.TERMINALS)} (d g s b)")

        seen = self.names.setdefault(circuit.name, set())
        if name in seen:
            self.error(f"device {name} appears twice in {circuit.name}")
        seen.add(name)

        cls = next(cls for cls in circuit.netlist().each_device_class() if cls.name == model.lower())
        device = circuit.create_device(cls, name)
        for terminal, net in zip(kit.TERMINALS, nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", self.size(name, "W", params))
        device.set_parameter("L", self.size(name, "L", params))
        device.set_parameter("NG", self.count(name, "NG", params))
        device.set_parameter("M", self.count(name, "M", params))
        return True


# -----------------------------------------------------------------------------
#  Reader
# -----------------------------------------------------------------------------
def read_netlist(path):
    """Every subcircuit of the SPICE file at path, as a klayout.db netlist."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist file")
    # klayout 0.30.12 does not stop on a parameter with an empty value
    # ("w= l=0.13u"): it runs for minutes and takes over 16 GB before it fails
    # with bad_alloc. Such a statement is refused before the file is read.
    statements = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.lstrip().startswith("+") and statements:
            statements[-1][1] += " " + line.lstrip()[1:]
        elif not line.lstrip().startswith("*"):
            statements.append([number, line])
    for number, statement in statements:
        if EMPTY_VALUE.search(statement):
            raise ValueError(f"{path}, line {number}: a parameter has an empty value: {statement.strip()}")

    netlist = kit.new_netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(Delegate()))
    except Exception as error:
        raise ValueError(f"{path}: {str(error).split(' in Netlist.read')[0]}") from None

    # klayout.db names a call of an undefined subcircuit MODEL(PARAMETERS)
    for circuit in netlist.each_circuit():
        for call in circuit.each_subcircuit():
            model = call.circuit_ref().name.split("(")[0].lower()
            raise ValueError(f"{path}: {circuit.name} calls {model}, an unknown device model "
                             f"(known: {', '.join(MODELS)})")
        ports = [pin.name() for pin in circuit.each_pin()]
        twice = sorted({port for port in ports if ports.count(port) > 1})
        if twice:
            raise ValueError(f"{path}: port {', '.join(twice)} of {circuit.name} is listed twice")
    return netlist


def subcircuit(path, circuit):
    devices = []
    for device in circuit.each_device():
        nets = [device.net_for_terminal(terminal).name for terminal in kit.TERMINALS]
        devices.append(Device(
            device.name, device.device_class().name, *nets,
            w=device.parameter("W"), l=device.parameter("L"),
            ng=int(device.parameter("NG")), m=int(device.parameter("M")),
        ))
    return Subcircuit(name=circuit.name, ports=[pin.name() for pin in circuit.each_pin()], devices=devices)


def read_subckt(path, cell):
    """The ports and devices of subcircuit cell in the SPICE file at path."""
    netlist = read_netlist(path)
    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return subcircuit(path, circuit)
