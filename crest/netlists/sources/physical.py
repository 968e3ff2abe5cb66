# =============================================================================
#  crest/netlists/sources/physical.py    Tap and fill cells, rails only
# =============================================================================

from crest.netlists.devices import Cell

crest_tap_1  = Cell("crest_tap_1", kind="tap")
crest_fill_1 = Cell("crest_fill_1", kind="fill")
crest_fill_2 = Cell("crest_fill_2", kind="fill")
crest_fill_4 = Cell("crest_fill_4", kind="fill")
