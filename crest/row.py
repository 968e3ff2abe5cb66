# =============================================================================
#  crest/row.py    crest row, site, bands, tracks and tap policy
# =============================================================================
"""The crest row. Every layout, LEF and check takes its numbers from here."""

from dataclasses import dataclass

KIT = "ihp-sg13g2"
KITS = (KIT,)

# ----------------------------------------------------------------------------
# Site and tracks (um)
# ----------------------------------------------------------------------------
GRID = 0.005                   # manufacturing grid
DBU = 0.001
SITE_NAME = "crest_site"
SITE_WIDTH = 0.48
ROW_HEIGHT = 6.72
H_PITCH = 0.42                 # Metal1, Metal3, Metal5
V_PITCH = 0.48                 # Metal2, Metal4
FREE_TRACKS = tuple(round(k * H_PITCH, 3) for k in range(2, 15))

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD":        (14, 0),
    "NWell":      (31, 0),
    "prBoundary": (189, 4),
}


@dataclass(frozen=True)
class Band:
    name: str
    bottom: float
    top: float

    @property
    def height(self):
        return round(self.top - self.bottom, 4)

    @property
    def centre(self):
        return round((self.top + self.bottom) / 2, 4)


# ----------------------------------------------------------------------------
# Vertical plan, um from the cell's bottom edge
# ----------------------------------------------------------------------------
VSS_STRIPE = Band("vss_stripe", -0.18, 0.18)
NMOS = Band("nmos", 0.52, 2.02)
P_GUARD = Band("p_guard", 2.35, 2.71)
NWELL = Band("nwell", 2.95, 7.14)
N_GUARD = Band("n_guard", 3.19, 3.55)
PMOS = Band("pmos", 3.88, 6.21)
PMOS_PSD = Band("pmos_psd", 3.58, 6.51)
VDD_STRIPE = Band("vdd_stripe", 6.54, 6.90)

BANDS = (VSS_STRIPE, NMOS, P_GUARD, NWELL, N_GUARD, PMOS, PMOS_PSD, VDD_STRIPE)

# Poly may run between the guard stripes as a jumper, clear of both by Gat.d
GUARD_GAP = Band("guard_gap", round(P_GUARD.top + 0.07, 3), round(N_GUARD.bottom - 0.07, 3))
POLY_BANDS = (NMOS, GUARD_GAP, PMOS)

# Bands that hold Activ, in order; each must keep Act.b from the next
ACTIV_BANDS = (VSS_STRIPE, NMOS, P_GUARD, N_GUARD, PMOS, VDD_STRIPE)

RAIL_WIDTH = 0.48
VSS_RAIL = Band("vss_rail", -0.24, 0.24)
VDD_RAIL = Band("vdd_rail", ROW_HEIGHT - 0.24, ROW_HEIGHT + 0.24)

# ----------------------------------------------------------------------------
# Kit rules used by the generator (um)
# ----------------------------------------------------------------------------
RULES = {
    "Act.a":   0.15,
    "Act.b":   0.21,
    "Act.c":   0.23,
    "Gat.a":   0.13,
    "Gat.b":   0.18,
    "Gat.c":   0.18,
    "Gat.d":   0.07,
    "Cnt.a":   0.16,
    "Cnt.b":   0.18,
    "Cnt.c":   0.07,
    "Cnt.d":   0.07,
    "Cnt.e":   0.14,
    "Cnt.f":   0.11,
    "Cnt.g1":  0.09,
    "Cnt.g2":  0.09,
    "M1.a":    0.16,
    "M1.b":    0.18,
    "M1.c1":   0.05,
    "M1.d":    0.09,
    "M1.e":    0.22,
    "NW.e":    0.24,
    "NW.f":    0.24,
    "pSD.c1":  0.03,
    "pSD.d":   0.18,
    "pSD.d1":  0.03,
    "pSD.i":   0.30,
    "pSD.j":   0.30,
    "V1.a":    0.19,
    "V1.c1":   0.05,
}

# ----------------------------------------------------------------------------
# Gates, pads and pitches
# ----------------------------------------------------------------------------
GATE_LENGTH = RULES["Gat.a"]                                              # 0.13
POLY_WIDTH = RULES["Gat.a"]
M1_WIDTH = RULES["M1.a"]
POLY_PAD = round(RULES["Cnt.a"] + 2 * RULES["Cnt.d"], 3)                  # 0.30
M1_PAD = round(RULES["Cnt.a"] + 2 * RULES["M1.c1"], 3)                    # 0.26
DIFFUSION_COLUMN = round(RULES["Cnt.a"] + 2 * RULES["Cnt.c"], 3)          # 0.30, Activ round a contact
CONTACT_PITCH = round(RULES["Cnt.a"] + RULES["Cnt.b"], 3)                 # 0.34

# Gate edge to gate edge across a diffusion node. A node whose two devices
# differ in Activ range (a step or a jog) holds Act.c past the wider gate and
# Gat.d from the narrower one, so it is wider than a plain stacked node.
GAPS = {
    "contacted":   (round(2 * RULES["Cnt.f"] + RULES["Cnt.a"], 3), "2 Cnt.f + Cnt.a"),  # 0.38
    "uncontacted": (RULES["Gat.b"], "Gat.b"),                                   # 0.18
    "stepped":     (round(RULES["Gat.d"] + RULES["Act.c"], 3), "Gat.d + Act.c"),  # 0.30
}
CONTACTED_PITCH = round(GATE_LENGTH + GAPS["contacted"][0], 3)           # 0.51
UNCONTACTED_PITCH = round(GATE_LENGTH + GAPS["uncontacted"][0], 3)       # 0.31
STEPPED_PITCH = round(GATE_LENGTH + GAPS["stepped"][0], 3)               # 0.43

# ----------------------------------------------------------------------------
# Transistor placement inside the bands
# ----------------------------------------------------------------------------
# NMOS Activ sits on the bottom of its band, clear of the end cap; gate
# contacts sit at the top of the band, so the widest single finger is the
# band less one end cap, one contact, its poly enclosure and Cnt.e.
NMOS_ACTIV_BOTTOM = round(NMOS.bottom + RULES["Gat.c"], 3)                # 0.70
NMOS_GATE_CONTACT = round(NMOS.top - RULES["Cnt.d"] - RULES["Cnt.a"] / 2, 3)   # 1.87
NMOS_ACTIV_TOP_MAX = round(NMOS_GATE_CONTACT - RULES["Cnt.a"] / 2 - RULES["Cnt.e"], 3)  # 1.65
PMOS_ACTIV_TOP = round(PMOS.top - RULES["Gat.c"], 3)                      # 6.03
PMOS_GATE_CONTACT = round(PMOS.bottom + RULES["Cnt.d"] + RULES["Cnt.a"] / 2, 3)  # 4.03
PMOS_ACTIV_BOTTOM_MIN = round(PMOS_GATE_CONTACT + RULES["Cnt.a"] / 2 + RULES["Cnt.e"], 3)  # 4.25
NMOS_MAX_WIDTH = round(NMOS_ACTIV_TOP_MAX - NMOS_ACTIV_BOTTOM, 3)         # 0.95
PMOS_MAX_WIDTH = round(PMOS_ACTIV_TOP - PMOS_ACTIV_BOTTOM_MIN, 3)         # 1.78

# Poly buses beside the rails carry one input to gates along the band. A
# gate on its bus may start one end cap from the bus; any other gate clears
# it by Gat.b as well. Gates that pass under a poly bar in the gate-contact
# row end Gat.b short of it.
NMOS_BUS = round(NMOS.bottom + POLY_WIDTH / 2, 3)                         # 0.585
PMOS_BUS = round(PMOS.top - POLY_WIDTH / 2, 3)                            # 6.145
NMOS_BUS_CONTACT = round(NMOS.bottom + POLY_PAD / 2, 3)                   # 0.67
PMOS_BUS_CONTACT = round(PMOS.top - POLY_PAD / 2, 3)                      # 6.06
NMOS_ON_BUS = round(NMOS_BUS + POLY_WIDTH / 2 + RULES["Gat.c"], 3)        # 0.83
NMOS_OFF_BUS = round(NMOS_ON_BUS + RULES["Gat.b"], 3)                     # 1.01
PMOS_ON_BUS = round(PMOS_BUS - POLY_WIDTH / 2 - RULES["Gat.c"], 3)        # 5.90
PMOS_OFF_BUS = round(PMOS_ON_BUS - RULES["Gat.b"], 3)                     # 5.72
NMOS_UNDER_BAR = round(NMOS_GATE_CONTACT - POLY_WIDTH / 2 - RULES["Gat.b"] - RULES["Gat.c"], 3)  # 1.445
PMOS_OVER_BAR = round(PMOS_GATE_CONTACT + POLY_WIDTH / 2 + RULES["Gat.b"] + RULES["Gat.c"], 3)   # 4.455

# Widest finger of a gate on its bus that passes under the other input's
# bar, of a gate that clears a bus and passes under the bar, and of a gate
# that clears a bus and reaches the gate-contact row
BUSSED_MAX_WIDTH = {"nmos": round(NMOS_UNDER_BAR - NMOS_ON_BUS, 3),       # 0.615
                    "pmos": round(PMOS_ON_BUS - PMOS_OVER_BAR, 3)}        # 1.445
STACKED_MAX_WIDTH = {"nmos": round(NMOS_UNDER_BAR - NMOS_OFF_BUS, 3),      # 0.435
                     "pmos": round(PMOS_OFF_BUS - PMOS_OVER_BAR, 3)}      # 1.265
CLEARED_MAX_WIDTH = {"nmos": round(NMOS_ACTIV_TOP_MAX - NMOS_OFF_BUS, 3),  # 0.64
                     "pmos": round(PMOS_OFF_BUS - PMOS_ACTIV_BOTTOM_MIN, 3)}  # 1.47

# Row coordinates that a stick may name
STICK_NAMES = {
    "H":         (ROW_HEIGHT, "row height"),
    "ngc":       (NMOS_GATE_CONTACT, "NMOS gate-contact row"),
    "pgc":       (PMOS_GATE_CONTACT, "PMOS gate-contact row"),
    "nbus":      (NMOS_BUS, "NMOS poly bus beside the VSS rail"),
    "pbus":      (PMOS_BUS, "PMOS poly bus beside the VDD rail"),
    "nbc":       (NMOS_BUS_CONTACT, "contact row on the NMOS bus"),
    "pbc":       (PMOS_BUS_CONTACT, "contact row on the PMOS bus"),
    "n_on_bus":  (NMOS_ON_BUS, "NMOS Activ bottom of a gate on its bus"),
    "n_off_bus": (NMOS_OFF_BUS, "NMOS Activ bottom of a gate that clears a bus"),
    "p_on_bus":  (PMOS_ON_BUS, "PMOS Activ top of a gate on its bus"),
    "p_off_bus": (PMOS_OFF_BUS, "PMOS Activ top of a gate that clears a bus"),
    "gap":       (GUARD_GAP.centre, "centre of the gap between the guard stripes"),
    "pad":       (round(M1_PAD / 2, 3), "half a Metal1 pad over a contact"),
}

# ----------------------------------------------------------------------------
# Cell edges
# ----------------------------------------------------------------------------
EDGE_KEEP = {"Activ": 0.12, "GatPoly": 0.10, "Metal1": 0.11}
NWELL_OVERHANG = RULES["NW.e"]            # past each side edge
PSD_OVERHANG = 0.07                       # past each side edge, in its own band
PSD_STRIPE_MARGIN = RULES["pSD.c1"]       # pSD over a p+ stripe, top and bottom

# ----------------------------------------------------------------------------
# Pins and tap policy
# ----------------------------------------------------------------------------
PIN_MIN_WIDTH = 0.21
GUARD_PAD = (M1_PAD, P_GUARD.height)      # the pad spans its stripe, which also meets M1.d
PIN_MIN_TRACKS = 3
GUARD_CONTACT_REACH = 4.8                 # um from any point of a guard stripe
TAP_REACH = 10.08                         # um from a crest_tap_1 centre in a block
STRIPE_CONTACT_OFFSET = 0.24              # rail stripe contacts at 0.24 + k * 0.48


def sites_for(width):
    """Whole sites that hold a width in um."""
    count = int(-(-round(width * 1000) // round(SITE_WIDTH * 1000)))
    return max(count, 1)


def vertical_track(k):
    return round(k * V_PITCH, 3)


def horizontal_track(k):
    return round(k * H_PITCH, 3)


def on_vertical_track(x):
    return abs(x / V_PITCH - round(x / V_PITCH)) < 1e-6 and round(x / V_PITCH) >= 1


def free_tracks_spanned(bottom, top):
    return [y for y in FREE_TRACKS if bottom - 1e-9 <= y <= top + 1e-9]


def check_kit(name):
    if name not in KITS:
        raise ValueError(f"kit {name!r} is not on this machine; crest is drawn for {KIT} only")
    return name


def check_bands(bands=ACTIV_BANDS, spacing=RULES["Act.b"]):
    """Refuse a plan whose Activ bands overlap or come closer than Act.b."""
    ordered = sorted(bands, key=lambda band: band.bottom)
    for band in ordered:
        if band.top <= band.bottom:
            raise ValueError(f"band {band.name} is empty ({band.bottom} to {band.top})")
    for lower, upper in zip(ordered, ordered[1:]):
        gap = round(upper.bottom - lower.top, 4)
        if gap < 0:
            raise ValueError(f"band {upper.name} overlaps band {lower.name} by {-gap:.3f} um")
        if gap < spacing - 1e-9:
            raise ValueError(f"band {upper.name} is {gap:.3f} um from {lower.name}, under {spacing} um")
    return ordered


def check_pin(width, bottom, top, x):
    """Refuse a pin bar that a router cannot land on."""
    if width < PIN_MIN_WIDTH - 1e-9:
        raise ValueError(f"pin is {width:.3f} um wide, under {PIN_MIN_WIDTH} um")
    if not on_vertical_track(x):
        raise ValueError(f"pin at x = {x:.3f} um is off the {V_PITCH} um vertical tracks")
    spanned = free_tracks_spanned(bottom, top)
    if len(spanned) < PIN_MIN_TRACKS:
        raise ValueError(f"pin spans {len(spanned)} free tracks, under {PIN_MIN_TRACKS}")
    return spanned


def check_guard_pad(pad=GUARD_PAD):
    """Refuse a guard pad under the Metal1 area rule or taller than its stripe."""
    width, height = pad
    if width * height < RULES["M1.d"] - 1e-9:
        raise ValueError(f"guard pad {width} x {height} um is {width * height:.4f} um2, under M1.d {RULES['M1.d']} um2")
    if height > min(P_GUARD.height, N_GUARD.height) + 1e-9:
        raise ValueError(f"guard pad {width} x {height} um is taller than its stripe")
    return pad


check_bands()
check_guard_pad()
