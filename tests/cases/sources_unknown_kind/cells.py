# =============================================================================
#  tests/cases/sources_unknown_kind/cells.py    a cell of no known kind
# =============================================================================

from crest.netlists.devices import Cell

crest_inv_1  = Cell("crest_inv_1", inputs=("A",), outputs=("Y",), kind="inverter")
crest_nand_1 = Cell("crest_nand_1", inputs=("A", "B"), outputs=("Y",), kind="nand")
