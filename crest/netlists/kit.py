# =============================================================================
#  crest/netlists/kit.py    Kit MOS device classes for klayout.db netlists
# =============================================================================
#
# W and L are held in um, as klayout.db does for its MOS classes. NG and M are
# extra primary parameters, so the netlist comparer checks them too.

import klayout.db as db

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("D", "G", "S", "B")


def new_netlist():
    netlist = db.Netlist()
    for model in MODELS:
        cls = db.DeviceClassMOS4Transistor()
        cls.name = model
        cls.add_parameter(db.DeviceParameterDefinition("NG", "gate fingers", 1.0))
        cls.add_parameter(db.DeviceParameterDefinition("M", "multiplier", 1.0))
        netlist.add(cls)
    return netlist


def add_circuit(netlist, name, ports, devices):
    """A circuit of ports (names) and devices (name, model, (d, g, s, b), w, l, ng, m)."""
    circuit = db.Circuit()
    circuit.name = name
    netlist.add(circuit)

    classes = {cls.name.lower(): cls for cls in netlist.each_device_class()}
    nets = {}

    def net(label):
        if label not in nets:
            nets[label] = circuit.create_net(label)
        return nets[label]

    for port in ports:
        circuit.connect_pin(circuit.create_pin(port), net(port))

    for name, model, terminals, w, l, ng, m in devices:
        cls = classes.get(model.lower())
        if cls is None:
            raise ValueError(f"{circuit.name}: device {name} has model {model}, not one of {', '.join(MODELS)}")
        device = circuit.create_device(cls, name)
        for terminal, label in zip(TERMINALS, terminals, strict=True):
            device.connect_terminal(terminal, net(label))
        for key, value in (("W", w), ("L", l), ("NG", ng), ("M", m)):
            device.set_parameter(key, value)
    return circuit
