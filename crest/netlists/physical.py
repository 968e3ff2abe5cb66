# =============================================================================
#  crest/netlists/physical.py    Tap and fill cells, rails only
# =============================================================================

import hdl21 as h


def supplies_only(name):
    module = h.Module(name=name)
    module.VDD = h.Port()
    module.VSS = h.Port()
    return module


crest_tap_1 = supplies_only("crest_tap_1")
crest_fill_1 = supplies_only("crest_fill_1")
crest_fill_2 = supplies_only("crest_fill_2")
crest_fill_4 = supplies_only("crest_fill_4")

CELLS = [crest_tap_1, crest_fill_1, crest_fill_2, crest_fill_4]
