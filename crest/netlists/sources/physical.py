# =============================================================================
#  crest/netlists/sources/physical.py    Tap and fill cells, rails only
# =============================================================================

from crest.netlists.devices import Cell

crest_tap_1 = Cell("crest_tap_1")
crest_fill_1 = Cell("crest_fill_1")
crest_fill_2 = Cell("crest_fill_2")
crest_fill_4 = Cell("crest_fill_4")
