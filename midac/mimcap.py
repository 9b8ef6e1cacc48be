"""MIM unit capacitor."""

import os
import re
from pathlib import Path

import gdstk

from midac import tech
from midac.shapes import Box, LayoutError, check_size, cut_array, rect, snap

UNIT_SIDE = 6.92

# Bottom-plate margin on the feed side, which holds the via2 feed or the via3 tie
FEED_MARGIN = 0.44
FEED_OFFSET = 0.24
TIE_OFFSET = 0.245
VIA3_INSET = 0.2

# Top-plate feed sites (via4) above and below the centre, kept clear of via3
TOP_FEED_OFFSET = 1.7
TOP_FEED_CLEARANCE = 0.3

# Bottom-plate feed (via2), in from the capm's top and bottom edges
BOTTOM_FEED_INSET = 0.46


class Unit:
    """One cap_mim_m3_1 drawn about its centre: plates, the top-plate cuts and the feed sites."""

    def __init__(self, width=UNIT_SIDE, length=UNIT_SIDE):
        self.width = check_size("MIM width", width, tech.CAPM_MIN)
        self.length = check_size("MIM length", length, tech.CAPM_MIN)
        for what, value in (("width", self.width), ("length", self.length)):
            if value > tech.CAPM_MAX:
                raise LayoutError(f"MIM {what} of {value} um is over the kit's maximum of {tech.CAPM_MAX} um")
        self.capm = Box.centred(0, 0, self.width, self.length)
        enclosure = tech.MET3_ENCLOSES_CAPM
        self.bottom = Box(self.capm.left - FEED_MARGIN, self.capm.bottom - enclosure,
                          self.capm.right + enclosure, self.capm.top + enclosure)
        # The top plate covers the whole bottom plate, so that wires above see only the top plate.
        self.top = self.bottom
        self.feed_x = snap(self.capm.left - FEED_OFFSET)
        self.tie_x = snap(self.capm.left - TIE_OFFSET)
        self.top_feed_y = (TOP_FEED_OFFSET, -TOP_FEED_OFFSET)
        # Bottom-plate feed (via2): A's this far above the centre, B's as far below
        self.bottom_feed_offset = snap(self.length / 2 - BOTTOM_FEED_INSET)

    @property
    def pitch(self):
        """Least centre-to-centre distance of units in a square array."""
        across = self.width + FEED_MARGIN + tech.CAPM_TO_OTHER_MET3
        along = self.bottom.height + tech.BOTTOM_PLATE_SPACE
        return snap(max(across, along) + 0.05)

    def draw(self, name="mim_unit"):
        """The unit as a cell; ports are the plate boxes."""
        cell = gdstk.Cell(name)
        rect(cell, "capm", self.capm)
        rect(cell, "met3", self.bottom)
        rect(cell, "met4", self.top)
        for band in self.via3_bands():
            cut_array(cell, "via3", band)
        return cell, {"top": self.top, "bottom": self.bottom}

    def via3_bands(self):
        """Parts of the capm that carry via3: all but the rows of both top-plate feed sites.

        Magic replaces the via3 contact under a via4 and refuses the slivers that it leaves, so every unit
        keeps both feed rows free, whichever one it uses.
        """
        inner = self.capm.grown(-VIA3_INSET)
        half = tech.CUTS["via4"]["size"] / 2 + TOP_FEED_CLEARANCE
        edges = [inner.bottom]
        for offset in sorted(self.top_feed_y):
            edges += [offset - half, offset + half]
        edges.append(inner.top)
        bands = []
        for bottom, top in zip(edges[::2], edges[1::2]):
            bottom, top = max(bottom, inner.bottom), min(top, inner.top)
            if top - bottom >= tech.CUTS["via3"]["size"]:
                bands.append(Box(inner.left, bottom, inner.right, top))
        return bands


# Every section of the kit's sky130.lib.spice sets corner_factor to 1
CORNER_FACTOR = 1.0
NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


def kit_parameters(corner="nom"):
    """sw_cap_mim_ca in fF/um2 and sw_cap_mim_dw in um, from the kit's parameter file of a corner."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's MIM model cannot be read")
    path = Path(root) / "sky130A/libs.tech/combined/continuous" / f"parameters_cap_{corner}.spice"
    if not path.is_file():
        raise LayoutError(f"the kit has no MIM parameters at {path}")
    text = path.read_text()
    values = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"^\.param\s+{key}\s*=\s*\{{\s*{NUMBER}\s*\+\s*corner_factor\s*\*\s*{NUMBER}\s*\}}", text, re.M)
        if not found:
            raise LayoutError(f"{path} has no {key} in the expected form")
        values[key] = float(found[1]) + CORNER_FACTOR * float(found[2])
    return values["sw_cap_mim_ca"] * 1e15, values["sw_cap_mim_dw"] * 1e6


def model_capacitance_ff(width, length, corner="nom"):
    """Capacitance of one unit by the kit's cap_mim_m3_1 formula, in fF."""
    per_um2, dw = kit_parameters(corner)
    return per_um2 * (width + dw) * (length + dw)
