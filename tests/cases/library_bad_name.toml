# library cell without the crest_ prefix
[library]
cells = ["crest_inv_2", "inv_1"]
