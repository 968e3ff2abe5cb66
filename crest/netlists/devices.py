# =============================================================================
#  crest/netlists/devices.py    Core MOS devices for the cell sources
# =============================================================================

import hdl21 as h
from hdl21.prefix import u

LENGTH = 0.13 * u


def nmos(width, length=LENGTH):
    return h.Nmos(w=width, l=length, family=h.MosFamily.CORE)


def pmos(width, length=LENGTH):
    return h.Pmos(w=width, l=length, family=h.MosFamily.CORE)
