# library cell listed twice
[library]
cells = ["crest_inv_1", "crest_c2_1", "crest_inv_1"]
