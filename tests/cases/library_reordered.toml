# library cells in another order
[library]
cells = ["crest_c2_1", "crest_inv_1", "crest_inv_2", "crest_tap_1", "crest_fill_1", "crest_fill_2", "crest_fill_4"]
