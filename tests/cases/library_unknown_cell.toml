# library cell with no source
[library]
cells = ["crest_inv_1", "crest_inv_2", "crest_tap_1", "crest_fill_1", "crest_fill_2", "crest_fill_4", "crest_c2_1", "crest_nand_9"]
