# library list with a broken string
[library]
cells = ["crest_inv_1, "crest_c2_1"]
