# =============================================================================
#  crest/netlists/sources/inverter.py    Inverter schematics
# =============================================================================

from crest.netlists.devices import Cell

# -----------------------------------------------------------------------------
#  Sizes, um
# -----------------------------------------------------------------------------
WN = 0.74
WP = 1.12

# -----------------------------------------------------------------------------
#  Cells
# -----------------------------------------------------------------------------
crest_inv_1 = Cell("crest_inv_1", inputs=("A",), outputs=("Y",), kind="inverter", drive=1)
crest_inv_1.nmos("mn", d="Y", g="A", s="VSS", w=WN)
crest_inv_1.pmos("mp", d="Y", g="A", s="VDD", w=WP)

crest_inv_2 = Cell("crest_inv_2", inputs=("A",), outputs=("Y",), kind="inverter", drive=2)
crest_inv_2.nmos("mn", d="Y", g="A", s="VSS", w=2 * WN, ng=2)
crest_inv_2.pmos("mp", d="Y", g="A", s="VDD", w=2 * WP, ng=2)
