# =============================================================================
#  tests/cases/sources_kinds/cells.py    one case cell of each new kind
# =============================================================================
# Schematics for the characteriser's own runs on a buffer, a tie and a C2
# with RN. They are plain and unsized; the library's cells of these kinds
# come with their own layouts.

from crest.netlists.devices import Cell

# buffer, two inverters
crest_buf_1 = Cell("crest_buf_1", inputs=("A",), outputs=("X",), kind="buffer")
crest_buf_1.nmos("mn1", d="xb", g="A", s="VSS", w=0.42)
crest_buf_1.pmos("mp1", d="xb", g="A", s="VDD", w=0.64)
crest_buf_1.nmos("mn2", d="X", g="xb", s="VSS", w=0.74)
crest_buf_1.pmos("mp2", d="X", g="xb", s="VDD", w=1.12)

# tie, each device's gate held by the other's output
crest_tie_1 = Cell("crest_tie_1", outputs=("HI", "LO"), kind="tie")
crest_tie_1.pmos("mp", d="HI", g="LO", s="VDD", w=0.64)
crest_tie_1.nmos("mn", d="LO", g="HI", s="VSS", w=0.42)

# C2 with active-low reset: RN pulls zb high and cuts the NMOS side
crest_c2rn_1 = Cell("crest_c2rn_1", inputs=("A", "B", "RN"), outputs=("Z",), kind="celement", reset="RN")
crest_c2rn_1.nmos("mna1", d="zb", g="A", s="n1", w=0.6)
crest_c2rn_1.nmos("mnb1", d="n1", g="B", s="nr", w=0.6)
crest_c2rn_1.nmos("mnr", d="nr", g="RN", s="VSS", w=1.2)
crest_c2rn_1.pmos("mpa1", d="zb", g="A", s="p1", w=0.8)
crest_c2rn_1.pmos("mpb1", d="p1", g="B", s="VDD", w=0.8)
crest_c2rn_1.pmos("mpr", d="zb", g="RN", s="VDD", w=0.6)
crest_c2rn_1.nmos("mnk", d="zb", g="Z", s="nr", w=0.3, l=0.26)
crest_c2rn_1.pmos("mpk", d="zb", g="Z", s="VDD", w=0.3, l=0.26)
crest_c2rn_1.nmos("mnz", d="Z", g="zb", s="VSS", w=0.74)
crest_c2rn_1.pmos("mpz", d="Z", g="zb", s="VDD", w=1.12)
