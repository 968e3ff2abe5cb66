# =============================================================================
#  crest/netlists/__init__.py    Schematic netlists of the crest cells
# =============================================================================
#
# The cell sources import hdl21 and run only in build/venv-hdl21. The reader
# (crest.netlists.read) is plain Python and is imported on its own, so nothing
# here may import hdl21.
