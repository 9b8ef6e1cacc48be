"""SKY130 layers and rules."""

GRID = 0.005

# GDS layer and datatype pairs
DRAWING, PIN, LABEL = 20, 16, 5
LAYERS = {
    "nwell": 64, "diff": 65, "tap": (65, 44), "poly": 66, "licon": (66, 44),
    "li1": 67, "mcon": (67, 44), "met1": 68, "via": (68, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "met2": 69, "via2": (69, 44),
    "met3": 70, "via3": (70, 44),
    "met4": 71, "via4": (71, 44),
    "met5": 72,
    "capm": (89, 44),
    "urpm": (79, 20), "poly_resistor": (66, 13),
}


def layer(name, purpose=DRAWING):
    """GDS (layer, datatype) of a drawn layer, or of its pin or label purpose."""
    entry = LAYERS[name]
    if isinstance(entry, tuple):
        if purpose != DRAWING:
            raise KeyError(f"{name} has no pin or label purpose")
        return entry
    return entry, purpose


# Least widths of drawn shapes, um
MIN_WIDTH = {
    "nwell": 0.84, "diff": 0.15, "tap": 0.15, "poly": 0.15, "li1": 0.17, "met1": 0.14,
    "nsdm": 0.38, "psdm": 0.38, "lvtn": 0.38, "npc": 0.27,
    "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6, "capm": 1.0,
    "urpm": 1.27}

# Cuts: size and spacing
CUTS = {
    "licon": {"size": 0.17, "space": 0.17},
    "mcon": {"size": 0.17, "space": 0.19},
    "via": {"size": 0.15, "space": 0.17},
    "via2": {"size": 0.2, "space": 0.2},
    "via3": {"size": 0.2, "space": 0.2},
    "via4": {"size": 0.8, "space": 0.8},
}

# MIM capacitor (cap_mim_m3_1); the kit draws and models W and L from 2 to 30 um
CAPM_MIN = 2.0
CAPM_MAX = 30.0
CAPM_SPACE = 0.84
MET3_ENCLOSES_CAPM = 0.14
CAPM_ENCLOSES_VIA3 = 0.14
CAPM_TO_VIA3 = 0.14
CAPM_TO_VIA2 = 0.1
CAPM_TO_OTHER_MET3 = 1.34
BOTTOM_PLATE_SPACE = 1.2

# Front end, um
GATE_TO_CONTACT = 0.055
DIFF_ENCLOSES_CONTACT = 0.06
POLY_ENDCAP = 0.13
POLY_SPACE = 0.21
DIFF_TO_TAP = 0.27
IMPLANT_ENCLOSES_DIFF = 0.125
LVTN_ENCLOSES_GATE = 0.18
NWELL_ENCLOSES_DIFF = 0.18
NWELL_SPACE = 1.27
NPC_ENCLOSES_CONTACT = 0.1
TAP_ENCLOSES_CONTACT = 0.12
LI_ENCLOSES_CONTACT = 0.08
MET1_ENCLOSES_MCON = 0.06
MET_ENCLOSES_VIA = 0.085
MET1_SPACE = 0.14
MET2_SPACE = 0.14
LI_MIN_AREA = 0.0561
MET1_MIN_AREA = 0.083
