"""Precision poly resistor."""

from midac import tech
from midac.shapes import Box, check_size, cut_array, rect, snap

# Body width, the only one of the 0p35 device (Magic extracts it for 0.34 < W < 0.36)
WIDTH = 0.35

# Least body length: lmin of the kit's device generator in sky130A.tcl
LEAST_LENGTH = 0.5

# Slot contact of a head: 0.19 um by 2.0 um (licon.1b, licon.1c)
SLOT_WIDTH = 0.19
SLOT_LENGTH = 2.0

# Poly and li1 around the slot (li.5)
SLOT_ENCLOSURE = 0.08

# Poly of a head beyond the body marker. Magic takes the head to begin 0.08 um inside the marker and
# the body to end there, and its DRC needs the head to reach 2.16 um past the body (licon.1c + li.5);
# so the slot begins at the marker's edge, and Magic extracts L as the marker's length.
HEAD = snap(SLOT_LENGTH + SLOT_ENCLOSURE)

# Nitride cut around the poly, as Magic writes it
NPC_ENCLOSES_POLY = 0.095

# Clearance from the poly to the edge of the extent. Magic's DRC rebuilds the implant as the poly
# grown 0.2 um and widened to urpm.1a's 1.27 um, and keeps n+ diffusion 0.325 um from it (rpm.3,
# rpm.6, nsd.5a); this also covers diffusion (poly.9, 0.48 um) and other poly (rpm.3 + rpm.7).
URPM_BEYOND_POLY = 0.2
URPM_LEAST_WIDTH = 1.27
URPM_TO_N_DIFFUSION = 0.325
END_CLEARANCE = snap(URPM_BEYOND_POLY + URPM_TO_N_DIFFUSION)
SIDE_CLEARANCE = snap((URPM_LEAST_WIDTH - WIDTH) / 2 + URPM_TO_N_DIFFUSION)


class Resistor:
    """One sky130_fd_pr__res_xhigh_po_0p35 of body length L, with a met1 terminal on each head.

    The extent is the drawn p+ implant and urpm, which fill the clearance around the poly: a p+ tap,
    other poly or another resistor may abut it, and n+ diffusion may stand anywhere outside it. The
    device's third terminal is the substrate under it.
    """

    def __init__(self, length, vertical=False):
        self.length = check_size("resistor length", length, LEAST_LENGTH)
        self.vertical = bool(vertical)
        self.poly_length = snap(self.length + 2 * HEAD)
        self.along = snap(self.poly_length + 2 * END_CLEARANCE)
        self.across = snap(WIDTH + 2 * SIDE_CLEARANCE)

    def extent(self, origin=(0, 0)):
        """Bounding box of the drawn resistor with its lower left corner at origin."""
        return self.place(origin, 0, 0, self.along, self.across)

    def place(self, origin, start, low, end, high):
        """Box from along and across coordinates: along is x when horizontal, y when vertical."""
        x, y = origin
        if self.vertical:
            return Box(x + low, y + start, x + high, y + end)
        return Box(x + start, y + low, x + end, y + high)

    def body(self, origin=(0, 0)):
        """The body marker: the resistor's L by W."""
        start = snap(END_CLEARANCE + HEAD)
        return self.place(origin, start, SIDE_CLEARANCE, start + self.length, SIDE_CLEARANCE + WIDTH)

    def draw(self, cell, origin=(0, 0)):
        """Draw the resistor with its extent's lower left corner at origin; returns the met1
        terminals of the left (or bottom) and right (or top) heads."""
        low, high = SIDE_CLEARANCE, snap(SIDE_CLEARANCE + WIDTH)
        poly_start, poly_end = END_CLEARANCE, snap(END_CLEARANCE + self.poly_length)
        body_start, body_end = snap(poly_start + HEAD), snap(poly_end - HEAD)

        # Draw the poly, body marker and implants
        poly = rect(cell, "poly", self.place(origin, poly_start, low, poly_end, high))
        rect(cell, "poly_resistor", self.body(origin))
        rect(cell, "npc", poly.grown(NPC_ENCLOSES_POLY))
        # The implants fill the extent, so that a neighbour's merge with them (psdm.1, urpm.2)
        rect(cell, "psdm", self.extent(origin))
        rect(cell, "urpm", self.extent(origin))

        # Draw the heads: slot, li1, mcon and met1, the metals over the head as Magic takes it
        terminals = []
        slot_low, slot_high = snap(low + SLOT_ENCLOSURE), snap(low + SLOT_ENCLOSURE + SLOT_WIDTH)
        for slot_start, head_start, head_end in (
                (body_start - SLOT_LENGTH, poly_start, body_start + SLOT_ENCLOSURE),
                (body_end, body_end - SLOT_ENCLOSURE, poly_end)):
            rect(cell, "licon", self.place(origin, slot_start, slot_low, slot_start + SLOT_LENGTH, slot_high))
            head = self.place(origin, head_start, low, head_end, high)
            rect(cell, "li1", head)
            margin = tech.MET1_ENCLOSES_MCON
            cut_array(cell, "mcon", self.place(origin, head_start + margin, low, head_end - margin, high))
            terminals.append(rect(cell, "met1", head))
        return tuple(terminals)
