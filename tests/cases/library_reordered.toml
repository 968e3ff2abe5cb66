# library cells of tests/cases/library_sources in another order
[library]
cells = ["crest_c2_1", "crest_inv_1", "crest_fill_1", "crest_tap_1"]
