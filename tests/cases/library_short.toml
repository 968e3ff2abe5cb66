# library that leaves out a cell of tests/cases/library_sources
[library]
cells = ["crest_inv_1", "crest_c2_1", "crest_tap_1"]
