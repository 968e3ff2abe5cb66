# =============================================================================
#  crest/netlists/compare.py    Two cell netlists compared as circuits
# =============================================================================
#
# klayout.db's netlist comparer matches devices by topology and checks their
# W, L, NG and M. Port order is part of a SPICE subcircuit's interface and the
# comparer does not look at it, so it is compared here by name.

import klayout.db as db


class Differences(db.GenericNetlistCompareLogger):
    def __init__(self):
        super().__init__()
        self.lines = []

    def circuit_mismatch(self, a, b, message):
        self.lines.append(f"circuit {name(a)} / {name(b)} differs {message}".rstrip())

    def device_class_mismatch(self, a, b, message):
        self.lines.append(f"device class {name(a)} / {name(b)} differs {message}".rstrip())

    def net_mismatch(self, a, b, message):
        self.lines.append(f"net {name(a)} / {name(b)} does not match {message}".rstrip())

    def match_devices_with_different_parameters(self, a, b):
        sizes = " / ".join(f"w={device.parameter('W'):g} l={device.parameter('L'):g} "
                           f"ng={device.parameter('NG'):g} m={device.parameter('M'):g}" for device in (a, b))
        self.lines.append(f"device {a.name} / {b.name} has other sizes: {sizes}")

    def match_devices_with_different_device_classes(self, a, b):
        self.lines.append(f"device {a.name} / {b.name} is a {a.device_class().name} / {b.device_class().name}")

    def device_mismatch(self, a, b, message):
        self.lines.append(f"device {name(a)} / {name(b)} has no match {message}".rstrip())

    def pin_mismatch(self, a, b, message):
        self.lines.append(f"pin {pin(a)} / {pin(b)} has no match {message}".rstrip())


def name(item):
    return "(none)" if item is None else item.name


def pin(item):
    return "(none)" if item is None else item.name()


def ports(circuit):
    return [port.name().upper() for port in circuit.each_pin()]


def differences(a, b):
    """Every difference between two netlists of the same cells; empty when they are equal."""
    lines = []
    circuits_a = {circuit.name.upper(): circuit for circuit in a.each_circuit()}
    circuits_b = {circuit.name.upper(): circuit for circuit in b.each_circuit()}
    if sorted(circuits_a) != sorted(circuits_b):
        lines.append(f"cells {', '.join(sorted(circuits_a))} / {', '.join(sorted(circuits_b))}")
    for key in sorted(set(circuits_a) & set(circuits_b)):
        if ports(circuits_a[key]) != ports(circuits_b[key]):
            lines.append(f"{key}: ports {' '.join(ports(circuits_a[key]))} / {' '.join(ports(circuits_b[key]))}")

    logger = Differences()
    equal = db.NetlistComparer(logger).compare(a, b)
    lines += logger.lines
    if not equal and not lines:
        lines.append("the netlist comparer finds them unequal without naming a difference")
    return lines
