"""Switched-capacitor common-mode feedback cell."""

import math

import gdstk

from midac import guard_ring, switch, tech
from midac.blocks.channel import labelled_pins
from midac.cap_array import BOTTOM_LINE_WIDTH, TOP_LINE_WIDTH
from midac.mimcap import Unit
from midac.shapes import Box, LayoutError, check_name, cut, cut_array, label, rect, snap

PORTS = ("OUTP", "OUTN", "CMC", "CMREF", "VCMO", "SENSE", "SENSEB", "REFRESH", "REFRESHB", "VDD", "VSS")

# The OUTP half from its outer end to the axis; the OUTN half is its image.
# Each switch sits under one unit: its A side, its B side and the phase that closes it.
# The switches on CMC meet at the axis, so that CMC needs no line of its own a side.
SWITCHES = (("BOTTOM", "VCMO", "REFRESH"), ("BOTTOM", "OUT", "SENSE"),
            ("TOP", "CMREF", "REFRESH"), ("TOP", "CMC", "SENSE"))
# Top and bottom plate nets of each unit: the switched units, then the sense units beside the axis
UNITS = (("TOP", "BOTTOM"), ("TOP", "BOTTOM"), ("CMC", "OUT"), ("CMC", "OUT"))

# Pads hung from the switch's met2 buses, and the met3 stubs that rise from their via2
PAD_WIDTH = 0.3
PAD_REACH = 0.6
VIA_INSET = 0.2
STUB_WIDTH = 0.4

# Met4 lines across both halves, in the switch's coordinates: the phases over the nfet, the references over the pfet
LINE_WIDTH = 0.5
LINES = {"SENSE": 0.75, "SENSEB": 1.75, "REFRESH": 2.75, "REFRESHB": 3.75, "VCMO": 9.0, "CMREF": 10.5}

# Met2 supply lines through the switches' rails
SUPPLY_WIDTH = 0.3

# Band between the switches and the units: met2 bottom-plate lines, then the met4 top-plate line, then
# the via4 landings of the met5 top-plate lines
BOTTOM_LINE_ABOVE_SWITCH = 0.7
BAND_PITCH = 0.8
TOP_BAND_WIDTH = 0.6
LANDING = 1.4
LANDING_TO_UNIT = 0.5

# Tap ring around the units; its rails reach the VSS line past the outer switches' clock buses
RING_MARGIN = 0.6
# Met2 past a via at a line's end, the kit's 0.085 um enclosure on one side
TIE_OVERHANG = 0.2
PORT_LENGTH = 1.0


def image(box):
    """The box reflected about the axis x = 0."""
    return Box(-box.right, box.bottom, -box.left, box.top)


def box_of(polygon):
    (left, bottom), (right, top) = polygon.bounding_box()
    return Box(left, bottom, right, top)


def hang(bus, x, metal2, downward):
    """A met2 pad hung from a bus at x, as far as PAD_REACH or the switch's next met2 allows; returns the pad and
    the height of its via2, VIA_INSET from the pad's far end."""
    half = PAD_WIDTH / 2
    beside = [box for box in metal2 if box.left < x + half + tech.MET2_SPACE and box.right > x - half - tech.MET2_SPACE]
    if downward:
        end = max([bus.bottom - PAD_REACH] + [box.top + tech.MET2_SPACE for box in beside if box.top <= bus.bottom])
        pad, via_y = Box(x - half, end, x + half, bus.top), end + VIA_INSET
    else:
        end = min([bus.top + PAD_REACH] + [box.bottom - tech.MET2_SPACE for box in beside if box.bottom >= bus.top])
        pad, via_y = Box(x - half, bus.bottom, x + half, end), end - VIA_INSET
    if pad.height < tech.CUTS["via2"]["size"] + VIA_INSET:
        raise LayoutError(f"no room for a via2 pad on the switch's bus at x = {x}")
    return pad, snap(via_y)


class Contacts:
    """Where the top cell meets one switch, in the switch's coordinates: a via2 pad on each bus and the supply rails."""

    def __init__(self, cell):
        metal2 = [box_of(polygon) for polygon in cell.polygons if (polygon.layer, polygon.datatype) == tech.layer("met2")]
        buses, rails = dict(labelled_pins(cell, "met2")), dict(labelled_pins(cell, "met1"))
        (left, bottom), (right, top) = cell.bounding_box()
        self.outline = Box(left, bottom, right, top)
        # A and CLK hang below their lower-half buses, B and CLKB rise above them; B at its bus's right end
        b_x = snap(buses["B"].right - PAD_WIDTH / 2)
        self.pads = {
            "A": (buses["A"].centre[0], *hang(buses["A"], snap(buses["A"].centre[0]), metal2, True)),
            "B": (b_x, *hang(buses["B"], b_x, metal2, False)),
            "CLK": (buses["CLK"].centre[0], *hang(buses["CLK"], snap(buses["CLK"].centre[0]), metal2, True)),
            "CLKB": (buses["CLKB"].centre[0], *hang(buses["CLKB"], snap(buses["CLKB"].centre[0]), metal2, False)),
        }
        self.pads = {port: (snap(x), pad, y) for port, (x, pad, y) in self.pads.items()}
        self.rails = {net: (rails[net].centre[0], rails[net].centre[1]) for net in ("VDD", "VSS")}


def draw(name="cmfb"):
    """The common-mode feedback cell: the OUTP half left of x = 0, the OUTN half its image; returns the library."""
    check_name(name)
    unit = Unit()
    unit_cell, _ = unit.draw(f"{name}_unit")
    switch_cell = switch.complementary()
    top = gdstk.Cell(name)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(unit_cell, switch_cell, top)
    contacts = Contacts(switch_cell)
    pitch = unit.pitch
    if contacts.outline.width + tech.MET2_SPACE > pitch:
        raise LayoutError(f"the switch of {contacts.outline.width} um does not fit under a unit pitch of {pitch} um")

    def both(layer_name, box):
        rect(top, layer_name, box)
        rect(top, layer_name, image(box))

    def both_cut(via, x, y):
        cut(top, via, x, y)
        cut(top, via, -x, y)

    def place(cell, x, y):
        top.add(gdstk.Reference(cell, (x, y)))
        top.add(gdstk.Reference(cell, (-x, y), rotation=math.pi, x_reflection=True))

    # Heights: switches from y = 0, the band, then the units
    switch_top = contacts.outline.top
    bottom_line_y = snap(switch_top + BOTTOM_LINE_ABOVE_SWITCH)
    top_line_y = snap(bottom_line_y + BAND_PITCH)
    landing_y = snap(top_line_y + BAND_PITCH)
    unit_y = snap(landing_y + LANDING / 2 + LANDING_TO_UNIT - unit.top.bottom)
    if top_line_y + STUB_WIDTH / 2 > unit_y + unit.capm.bottom - tech.CAPM_TO_OTHER_MET3:
        raise LayoutError("the band's met3 comes too near the units' capm")

    # Columns of the OUTP half; a switch is centred under its unit
    centres = [snap(-(pitch / 2 + pitch * (len(UNITS) - 1 - index))) for index in range(len(UNITS))]
    origins = [snap(x - contacts.outline.centre[0]) for x in centres]

    # Place the units and the switches
    for x in centres:
        place(unit_cell, x, unit_y)
    for x in origins:
        place(switch_cell, x, 0)

    # Hang a via2 pad from each switch bus
    stubs = {}
    for index, x0 in enumerate(origins):
        for port, (x, pad, via_y) in contacts.pads.items():
            both("met2", Box(pad.left + x0, pad.bottom, pad.right + x0, pad.top))
            both_cut("via2", x0 + x, via_y)
            stubs[(index, port)] = (snap(x0 + x), via_y)

    def stub(index, port, end):
        """Met3 from a pad's via2 to height end."""
        x, via_y = stubs[(index, port)]
        half = STUB_WIDTH / 2
        both("met3", Box(x - half, min(via_y, end) - half, x + half, max(via_y, end) + half))
        return x

    # Take each switch's clocks and references to the lines over the switches
    band = {"BOTTOM": [], "OUT": [], "TOP": []}
    for index, (a_net, b_net, phase) in enumerate(SWITCHES):
        for port, net in (("CLK", phase), ("CLKB", phase + "B")):
            both_cut("via3", stub(index, port, LINES[net]), LINES[net])
        if b_net in LINES:
            both_cut("via3", stub(index, "B", LINES[b_net]), LINES[b_net])
        elif b_net == "OUT":
            band["OUT"].append(stub(index, "B", bottom_line_y))
        band[a_net].append(stub(index, "A", bottom_line_y if a_net == "BOTTOM" else top_line_y))

    # Draw the lines over the switches
    half_line = LINE_WIDTH / 2
    reach = max(abs(x) for x, _ in stubs.values()) + STUB_WIDTH / 2
    lines = {net: Box(-reach, y - half_line, reach, y + half_line) for net, y in LINES.items()}
    for box in lines.values():
        rect(top, "met4", box)

    # Feed the bottom plates from met2 lines in the band
    feed_y = snap(unit_y - unit.bottom_feed_offset)
    feeds = {"BOTTOM": [], "OUT": []}
    for (_, bottom_net), x in zip(UNITS, centres):
        feed_x = snap(x + unit.feed_x)
        both_cut("via2", feed_x, feed_y)
        both("met2", Box(feed_x - BOTTOM_LINE_WIDTH / 2, bottom_line_y, feed_x + BOTTOM_LINE_WIDTH / 2,
                         feed_y + BOTTOM_LINE_WIDTH / 2))
        feeds[bottom_net].append(feed_x)
    half_bottom = BOTTOM_LINE_WIDTH / 2
    bottom_lines = {}
    for net, xs in feeds.items():
        xs = xs + band[net]
        bottom_lines[net] = Box(min(xs) - half_bottom, bottom_line_y - half_bottom, max(xs) + half_bottom,
                                bottom_line_y + half_bottom)
        both("met2", bottom_lines[net])
        for x in band[net]:
            both_cut("via2", x, bottom_line_y)

    # Feed the top plates from met5 lines over the units, brought down to the band on a met5 tab
    half_top = TOP_LINE_WIDTH / 2
    plate_y = snap(unit_y + unit.top_feed_y[0])
    for x in centres:
        both_cut("via4", x, plate_y)
    switched = [x for (net, _), x in zip(UNITS, centres) if net == "TOP"]
    sense = [x for (net, _), x in zip(UNITS, centres) if net == "CMC"]
    tab_x = max(switched)
    both("met5", Box(min(switched) - half_top, plate_y - half_top, max(switched) + half_top, plate_y + half_top))
    both("met5", Box(tab_x - half_top, landing_y - half_top, tab_x + half_top, plate_y + half_top))
    rect(top, "met5", Box(min(sense) - half_top, plate_y - half_top, -min(sense) + half_top, plate_y + half_top))
    rect(top, "met5", Box(-half_top, landing_y - half_top, half_top, plate_y + half_top))

    # Land the tabs on met4 and join the switched units' top plates to their switches
    half_landing, half_band = LANDING / 2, TOP_BAND_WIDTH / 2
    both_cut("via4", tab_x, landing_y)
    both("met4", Box(tab_x - half_landing, top_line_y - half_band, tab_x + half_landing, landing_y + half_landing))
    both("met4", Box(tab_x - half_landing, top_line_y - half_band, max(band["TOP"]) + STUB_WIDTH / 2,
                     top_line_y + half_band))
    for x in band["TOP"]:
        both_cut("via3", x, top_line_y)

    # Join the CMC switches on the axis and take CMC up to its tab
    cmc_x, cmc_via_y = stubs[(len(SWITCHES) - 1, "B")]
    if abs(cmc_x) > 1.0:
        raise LayoutError("the CMC switches do not meet at the axis")
    half_cmc = abs(cmc_x) + STUB_WIDTH / 2
    cmc = Box(-half_cmc, cmc_via_y - STUB_WIDTH / 2, half_cmc, top_line_y + STUB_WIDTH / 2)
    rect(top, "met3", cmc)
    cut(top, "via3", 0, top_line_y)
    cut(top, "via4", 0, landing_y)
    rect(top, "met4", Box(-half_landing, top_line_y - half_band, half_landing, landing_y + half_landing))

    # Ring the units with p+ tap on VSS, a rail on each side
    units_left = snap(centres[0] + unit.bottom.left)
    inner = Box(units_left, unit_y + unit.bottom.bottom, -units_left, unit_y + unit.bottom.top).grown(RING_MARGIN)
    ring = guard_ring.draw(top, inner, "p+", "VSS", labelled=False)
    line = ring.lines["left"]
    rect(top, "met1", image(ring.rail))
    mcons = Box(line.left, line.bottom + tech.MET1_ENCLOSES_MCON, line.right, line.top - tech.MET1_ENCLOSES_MCON)
    cut_array(top, "mcon", image(mcons))

    # Join the switches' rails and the ring's rails on met2
    half_supply = SUPPLY_WIDTH / 2
    rail_x = ring.rail.centre[0]
    vss_y, vdd_y = contacts.rails["VSS"][1], contacts.rails["VDD"][1]
    tie_y = snap(inner.bottom + SUPPLY_WIDTH)
    both_cut("via", rail_x, tie_y)
    both("met2", Box(rail_x - half_supply, vss_y - half_supply, rail_x + half_supply, tie_y + TIE_OVERHANG))
    supplies = {
        "VSS": Box(rail_x - half_supply, vss_y - half_supply, -rail_x + half_supply, vss_y + half_supply),
        "VDD": Box(origins[0] + contacts.rails["VDD"][0] - TIE_OVERHANG, vdd_y - half_supply,
                   -(origins[0] + contacts.rails["VDD"][0]) + TIE_OVERHANG, vdd_y + half_supply),
    }
    for net, box in supplies.items():
        rect(top, "met2", box)
        for x0 in origins:
            both_cut("via", x0 + contacts.rails[net][0], box.centre[1])

    # Label the ports: shared nets on the axis, OUTP and OUTN at the outer ends of their lines
    half_port = PORT_LENGTH / 2
    for net, box in lines.items():
        label(top, "met4", net, Box(-half_port, box.bottom, half_port, box.top))
    for net, box in supplies.items():
        label(top, "met2", net, Box(-half_port, box.bottom, half_port, box.top))
    label(top, "met3", "CMC", Box(cmc.left, switch_top - PORT_LENGTH, cmc.right, switch_top))
    out = bottom_lines["OUT"]
    out_port = Box(out.left, out.bottom, out.left + PORT_LENGTH, out.top)
    label(top, "met2", "OUTP", out_port)
    label(top, "met2", "OUTN", image(out_port))
    return library
