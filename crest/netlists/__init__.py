# =============================================================================
#  crest/netlists/__init__.py    Schematic netlists of the crest cells
# =============================================================================
#
# The cell sources are plain Python and serve both netlist paths. Only
# crest.netlists.hdl21_path imports hdl21, and it runs only in the hdl21 venv,
# so nothing here may import it.
