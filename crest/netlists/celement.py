# =============================================================================
#  crest/netlists/celement.py    Muller C-element schematics
# =============================================================================

import hdl21 as h
from hdl21.prefix import u

from crest.netlists.devices import nmos, pmos

# -----------------------------------------------------------------------------
#  Sizes
# -----------------------------------------------------------------------------

WNS = 0.30 * u    # switching NMOS, each half stack
WPS = 0.60 * u    # switching PMOS, each half stack
WNK = 0.60 * u    # NMOS keeper
WPK = 1.35 * u    # PMOS keeper
WNZ = 0.60 * u    # output inverter NMOS
WPZ = 1.12 * u    # output inverter PMOS

# -----------------------------------------------------------------------------
#  Static C2
# -----------------------------------------------------------------------------

# Each stack is split into two half-width stacks, the second in reverse input
# order, to halve the charge that zb shares with a stack node
# ("Designing robust asynchronous circuit components", section 4).


@h.module
class crest_c2_1:
    A, B = h.Input(), h.Input()
    Z = h.Output()
    VDD, VSS = h.Port(), h.Port()
    zb, n1, n2, p1, p2, kn1, kn2, kp1, kp2 = (h.Signal() for _ in range(9))

    # switching stacks
    mna1 = nmos(WNS)(d=zb, g=A, s=n1, b=VSS)
    mnb1 = nmos(WNS)(d=n1, g=B, s=VSS, b=VSS)
    mnb2 = nmos(WNS)(d=zb, g=B, s=n2, b=VSS)
    mna2 = nmos(WNS)(d=n2, g=A, s=VSS, b=VSS)
    mpa1 = pmos(WPS)(d=zb, g=A, s=p1, b=VDD)
    mpb1 = pmos(WPS)(d=p1, g=B, s=VDD, b=VDD)
    mpb2 = pmos(WPS)(d=zb, g=B, s=p2, b=VDD)
    mpa2 = pmos(WPS)(d=p2, g=A, s=VDD, b=VDD)

    # keepers, one stack per input with Z next to zb
    mnkz1 = nmos(WNK)(d=zb, g=Z, s=kn1, b=VSS)
    mnka = nmos(WNK)(d=kn1, g=A, s=VSS, b=VSS)
    mnkz2 = nmos(WNK)(d=zb, g=Z, s=kn2, b=VSS)
    mnkb = nmos(WNK)(d=kn2, g=B, s=VSS, b=VSS)
    mpkz1 = pmos(WPK)(d=zb, g=Z, s=kp1, b=VDD)
    mpka = pmos(WPK)(d=kp1, g=A, s=VDD, b=VDD)
    mpkz2 = pmos(WPK)(d=zb, g=Z, s=kp2, b=VDD)
    mpkb = pmos(WPK)(d=kp2, g=B, s=VDD, b=VDD)

    # output inverter
    mnz = nmos(WNZ)(d=Z, g=zb, s=VSS, b=VSS)
    mpz = pmos(WPZ)(d=Z, g=zb, s=VDD, b=VDD)


CELLS = [crest_c2_1]
