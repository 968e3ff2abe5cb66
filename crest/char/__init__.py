# =============================================================================
#  crest/char/__init__.py    Liberty and Verilog views of the crest cells
# =============================================================================


class CharError(Exception):
    """Any failure of the characteriser or its views."""
