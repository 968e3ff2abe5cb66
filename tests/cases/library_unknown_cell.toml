# library cell with no source in tests/cases/library_sources
[library]
cells = ["crest_inv_1", "crest_c2_1", "crest_tap_1", "crest_fill_1", "crest_nand_9"]
