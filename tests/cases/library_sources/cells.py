# =============================================================================
#  tests/cases/library_sources/cells.py    sources of the library-list cases
# =============================================================================
# Descriptions without devices; the library cases list these, not the
# library's own cells, so that a new cell leaves them alone.

from crest.netlists.devices import Cell

crest_inv_1  = Cell("crest_inv_1", inputs=("A",), outputs=("Y",), kind="inverter")
crest_c2_1   = Cell("crest_c2_1", inputs=("A", "B"), outputs=("Z",), kind="celement")
crest_tap_1  = Cell("crest_tap_1", kind="tap")
crest_fill_1 = Cell("crest_fill_1", kind="fill")
