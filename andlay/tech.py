# ==============================================================================
# tech.py  SG13G2 layers and drawing rules
# ==============================================================================

# ------------------------------------------------------------------------------
# Layers (GDS number, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":    (1, 0),
    "GatPoly":  (5, 0),
    "Cont":     (6, 0),
    "nSD":      (7, 0),
    "Metal1":   (8, 0),
    "pSD":      (14, 0),
    "Metal2":   (10, 0),
    "Via1":     (19, 0),
    "Metal3":   (30, 0),
    "Via2":     (29, 0),
    "NWell":    (31, 0),
    "MIM":      (36, 0),
    "Vmim":     (129, 0),
    "TopMetal1": (126, 0),
}

PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# ------------------------------------------------------------------------------
# Rules in um (SG13G2 design rules, layout rule sections as named)
# ------------------------------------------------------------------------------

DBU = 0.001
GRID = 0.005

MOS_W_MIN = 0.15            # Activ width of a MOS finger
MOS_L_MIN = 0.13            # GatPoly length
MOS_W_MAX = 10.0            # finger width drawn by this library
MOS_L_MAX = 10.0

CONT_SIZE = 0.16
POLY_CONT_ENCLOSURE = 0.07  # Cnt.c
POLY_CONT_TO_ACTIV = 0.14   # Cnt.e
POLY_SPACE = 0.18           # Gat.b
METAL1_WIDTH = 0.16
METAL1_SPACE = 0.18
METAL2_WIDTH = 0.20
METAL2_SPACE = 0.21
VIA1_SIZE = 0.19

PTAP_WIDTH = 0.78           # Activ width of a ptap ring side
NTAP_WIDTH = 1.00           # Activ width of an ntap ring side (nBuLay width, NBL.a)
RING_CLEARANCE = 0.60       # content to inner edge of a ring
RING_METAL_INSET = 0.14     # ring Metal1 inside its Activ
NWELL_ENCLOSURE = 0.31      # NWell around p+ Activ (NW.c) and ntap (NW.e)


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(value / GRID) * GRID


def dbu(value):
    """A length in um as database units."""
    return int(round(snap(value) / DBU))


def um_text(value):
    """A length as a PCell parameter string, such as '2u'."""
    return f"{snap(value):.3f}".rstrip("0").rstrip(".") + "u"


def name_number(value):
    """A number in a cell name: 0.13 becomes 0p13, 2.0 becomes 2."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p").replace("-", "m")
