"""Tap rings and bulk ties."""

from dataclasses import dataclass

from midac import tech
from midac.shapes import Box, LayoutError, cut_array, label, rect, snap

KINDS = {"p+": "psdm", "n+": "nsdm"}

# Strip width: one contact with the tap's enclosure on both sides
WIDTH = snap(tech.CUTS["licon"]["size"] + 2 * tech.TAP_ENCLOSES_CONTACT)

# Contacts start this far from a strip's end, so that li1 runs past the last one
CONTACT_INSET = snap(tech.TAP_ENCLOSES_CONTACT + tech.LI_ENCLOSES_CONTACT)

RAIL = 0.29
SIDES = ("bottom", "top", "left", "right")


@dataclass
class Ring:
    """A drawn ring or tie: its outer box, the li1 centre line of each side, and its labelled rail."""

    kind: str
    net: str
    outer: Box
    lines: dict
    rail: Box

    def land(self, cell, side, x):
        """Drop an mcon on the li1 line of a horizontal side at x; returns the mcon."""
        if side not in self.lines or side not in ("bottom", "top"):
            raise LayoutError(f"the {self.kind} ring of {self.net} has no {side} side to land on")
        y = self.lines[side].centre[1]
        size = tech.CUTS["mcon"]["size"]
        return cut_array(cell, "mcon", Box.centred(x, y, size, size))


def draw(cell, inner, kind, net, sides=SIDES, labelled=True):
    """A tap ring of kind p+ or n+ around inner, contacted on every drawn side and labelled net on a
    met1 rail. With fewer sides it is a bulk tie, open where no side is drawn. An n+ ring or tie
    brings its own n-well, and a caller with devices inside widens it as needed. A caller that labels
    the net elsewhere draws the ring unlabelled, so that the net keeps one label."""
    if kind not in KINDS:
        raise LayoutError(f"unknown ring kind {kind!r}; use p+ or n+")
    unknown = set(sides) - set(SIDES)
    if unknown or not sides:
        raise LayoutError(f"a ring has sides {', '.join(SIDES)}, not {', '.join(sorted(unknown)) or 'none'}")
    outer = inner.grown(WIDTH)
    contact = tech.CUTS["licon"]["size"]
    half = contact / 2
    strips, lines = {}, {}

    # Strips: bottom and top full length, left and right between them
    if "bottom" in sides:
        strips["bottom"] = Box(outer.left, outer.bottom, outer.right, inner.bottom)
    if "top" in sides:
        strips["top"] = Box(outer.left, inner.top, outer.right, outer.top)
    low = inner.bottom if "bottom" in sides else outer.bottom
    high = inner.top if "top" in sides else outer.top
    if "left" in sides:
        strips["left"] = Box(outer.left, low, inner.left, high)
    if "right" in sides:
        strips["right"] = Box(inner.right, low, outer.right, high)

    # Tap, implant and contacts along each strip
    for side, strip in strips.items():
        rect(cell, "tap", strip)
        rect(cell, KINDS[kind], strip.grown(tech.IMPLANT_ENCLOSES_DIFF))
        if side in ("bottom", "top"):
            y = strip.centre[1]
            line = Box(outer.left + tech.TAP_ENCLOSES_CONTACT, y - half, outer.right - tech.TAP_ENCLOSES_CONTACT, y + half)
            cuts = Box(line.left + tech.LI_ENCLOSES_CONTACT, line.bottom, line.right - tech.LI_ENCLOSES_CONTACT, line.top)
        else:
            x = strip.centre[0]
            bottom = strip.bottom - (WIDTH / 2 + half if "bottom" in sides else -tech.TAP_ENCLOSES_CONTACT)
            top = strip.top + (WIDTH / 2 + half if "top" in sides else -tech.TAP_ENCLOSES_CONTACT)
            line = Box(x - half, bottom, x + half, top)
            space = tech.CUTS["licon"]["space"]
            cuts = Box(line.left, strip.bottom + (space if "bottom" in sides else tech.LI_ENCLOSES_CONTACT),
                       line.right, strip.top - (space if "top" in sides else tech.LI_ENCLOSES_CONTACT))
        cut_array(cell, "licon", cuts)
        rect(cell, "li1", line)
        lines[side] = line
    if kind == "n+":
        rect(cell, "nwell", outer.grown(tech.NWELL_ENCLOSES_DIFF))

    # Rail on the left side, else on the left end of the bottom or top strip, else on the right side
    size = tech.CUTS["mcon"]["size"]
    side = next(side for side in ("left", "bottom", "top", "right") if side in lines)
    line = lines[side]
    if side in ("left", "right"):
        rail = Box(line.left - (RAIL - size) / 2, line.bottom, line.right + (RAIL - size) / 2, line.top)
        cut_array(cell, "mcon", Box(line.left, line.bottom + tech.MET1_ENCLOSES_MCON, line.right,
                                    line.top - tech.MET1_ENCLOSES_MCON))
    else:
        rail = Box(line.left, line.bottom - (RAIL - size) / 2, line.left + 1.0, line.top + (RAIL - size) / 2)
        cut_array(cell, "mcon", Box(line.left + tech.MET1_ENCLOSES_MCON, line.bottom,
                                    rail.right - tech.MET1_ENCLOSES_MCON, line.top))
    rect(cell, "met1", rail)
    if labelled:
        label(cell, "met1", net, rail)
    return Ring(kind, net, outer, lines, rail)
