# =============================================================================
#  crest/netlists/devices.py    Cells and core MOS devices of the sources
# =============================================================================
#
# Plain Python, so that both elaborators (hdl21 and the klayout.db fallback)
# read the same circuits. Sizes are in um; w is the total width over ng fingers.

from dataclasses import dataclass, field

from crest.row import GATE_LENGTH as LENGTH

INPUT, OUTPUT, SUPPLY = "input", "output", "supply"
SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float = LENGTH
    ng: int = 1


@dataclass
class Cell:
    name: str
    inputs: tuple = ()
    outputs: tuple = ()
    devices: list = field(default_factory=list)

    @property
    def ports(self):
        """(name, direction) in netlist order: inputs, outputs, then VDD and VSS."""
        return ([(name, INPUT) for name in self.inputs] + [(name, OUTPUT) for name in self.outputs]
                + [(name, SUPPLY) for name in SUPPLIES])

    def nmos(self, name, d, g, s, w, b="VSS", l=LENGTH, ng=1):
        self.devices.append(Mos(name, "nmos", d, g, s, b, w, l, ng))

    def pmos(self, name, d, g, s, w, b="VDD", l=LENGTH, ng=1):
        self.devices.append(Mos(name, "pmos", d, g, s, b, w, l, ng))
