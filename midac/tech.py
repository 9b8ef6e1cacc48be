"""SKY130 layers and rules."""

GRID = 0.005

# GDS layer and datatype pairs
DRAWING, PIN, LABEL = 20, 16, 5
LAYERS = {
    "met2": 69, "via2": (69, 44),
    "met3": 70, "via3": (70, 44),
    "met4": 71, "via4": (71, 44),
    "met5": 72,
    "capm": (89, 44),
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
MIN_WIDTH = {"met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6, "capm": 1.0}

# Cuts: size and spacing
CUTS = {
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
