# =============================================================================
#  crest/netlists/hdl21_path.py    Cell sources through hdl21 and ihp-hdl21
# =============================================================================
#
# Runs only in build/venv-hdl21. ihp-hdl21 picks the kit device and fills in
# its parameters; the compiled module is then copied into klayout.db, so that
# both paths write through the same SPICE writer.

from decimal import Decimal

import hdl21 as h
import ihp_hdl21
from hdl21.prefix import u

from crest.netlists import kit
from crest.netlists.devices import INPUT, OUTPUT

PORT = {INPUT: h.Input, OUTPUT: h.Output}
MOS = {"nmos": h.Nmos, "pmos": h.Pmos}


def module(cell):
    """The cell as an hdl21 module of generic core MOS devices."""
    result = h.Module(name=cell.name)
    signals = {}
    for name, direction in cell.ports:
        signals[name] = PORT.get(direction, h.Port)()
        setattr(result, name, signals[name])

    for mos in cell.devices:
        for net in (mos.d, mos.g, mos.s, mos.b):
            if net not in signals:
                signals[net] = h.Signal()
                setattr(result, net, signals[net])
        generic = MOS[mos.kind](w=Decimal(str(mos.w)) * u, l=Decimal(str(mos.l)) * u, nf=mos.ng,
                                family=h.MosFamily.CORE)
        setattr(result, mos.name, generic(d=signals[mos.d], g=signals[mos.g], s=signals[mos.s], b=signals[mos.b]))
    return result


def number(value, scale):
    """A Prefixed or plain hdl21 scalar in units of 10**scale."""
    if isinstance(value, h.Prefixed):
        return float(Decimal(str(value.number)).scaleb(value.prefix.value - scale))
    return float(Decimal(str(value)).scaleb(-scale))


def elaborate(cell):
    compiled = module(cell)
    ihp_hdl21.compile(compiled)

    devices = []
    for name, instance in compiled.instances.items():
        call = instance.of
        if not isinstance(call, h.ExternalModuleCall):
            raise ValueError(f"{cell.name}: ihp-hdl21 left {name} as {type(call).__name__}, not a kit device")
        params = call.params
        terminals = tuple(instance.conns[port].name for port in ("d", "g", "s", "b"))
        devices.append((name, call.module.name, terminals,
                        number(params.w, -6), number(params.l, -6), number(params.ng, 0), number(params.m, 0)))

    netlist = kit.new_netlist()
    kit.add_circuit(netlist, compiled.name, list(compiled.ports), devices)
    return netlist
