# =============================================================================
#  crest/netlists/fallback.py    Cell sources to klayout.db without hdl21
# =============================================================================
#
# Maps each core MOS device to the kit's low-voltage device, as ihp-hdl21 does
# for hdl21's CORE family, with one unit per device (m = 1).

from crest.netlists import kit

KIT_MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def elaborate(cell):
    netlist = kit.new_netlist()
    devices = [(mos.name, KIT_MODEL[mos.kind], (mos.d, mos.g, mos.s, mos.b), mos.w, mos.l, mos.ng, 1)
               for mos in cell.devices]
    kit.add_circuit(netlist, cell.name, [name for name, _ in cell.ports], devices)
    return netlist
