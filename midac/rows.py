"""Device rows in guard rings, joined over a routing channel."""

from dataclasses import dataclass

import gdstk

from midac import guard_ring, tech
from midac.shapes import Box, LayoutError, cut_array, label, rect, snap

# Space from the row's diffusion, poly and pads to the ring's inner edge
CLEARANCE = 0.3

# Channel buses on met2
BUS = 0.26
BUS_PITCH = snap(BUS + tech.MET2_SPACE)
BUS_MARGIN = 0.3

# Space between the extents of rows that share a ring
ROW_SPACE = 0.3

# Extra space between the two halves' buses, so that their drops clear each other
HALF_GAP = 0.2

# Least channel between two n-wells, which their drawn enclosure of the rings brings closer
WELL_CHANNEL = snap(tech.NWELL_SPACE + 2 * tech.NWELL_ENCLOSES_DIFF)

# Jumpers between the two halves of the channel, on met1
JUMPER = 0.29
JUMPER_PITCH = snap(JUMPER + tech.MET1_SPACE)


@dataclass
class Drop:
    """A met1 end on the channel side of a block."""

    net: str
    left: float
    right: float
    y: float

    @property
    def centre(self):
        return snap((self.left + self.right) / 2)


class Block:
    """Rows side by side inside one guard ring, or beside a bulk tie when the ring is off; drawn with the
    channel up. row is one Row or a list of rows of one polarity, placed left to right ROW_SPACE apart,
    with their diffusions' bottom edges in line. With bulk_to_channel, the bulk net's terminals reach the
    channel as well as the ring, for a bulk that is also a signal of the cell."""

    def __init__(self, row, bulk, guard_ring=True, bulk_to_channel=False):
        self.rows = list(row) if isinstance(row, (list, tuple)) else [row]
        if not self.rows or len({each.polarity for each in self.rows}) != 1:
            raise LayoutError("a block holds one or more rows of one polarity")
        self.row, self.bulk, self.guard_ring = self.rows[0], bulk, guard_ring
        self.bulk_to_channel = bulk_to_channel
        self.kind = "p+" if self.row.polarity == "n" else "n+"

    def draw(self, cell):
        """Draw at the origin of the first row; returns the outer box and the drops at the channel edge."""
        bulk = self.bulk
        stubs, extents, x = [], [], 0
        for row in self.rows:
            extent = row.extent()
            dx = snap(x - extent.left) if extents else 0
            scratch = gdstk.Cell("row")
            stubs += [(stub.net, moved(stub.box, dx, 0), row.width) for stub in row.draw(scratch)]
            place(cell, scratch, dx, 0)
            extents.append(moved(extent, dx, 0))
            x = extents[-1].right + ROW_SPACE
        extent = Box(min(box.left for box in extents), min(box.bottom for box in extents),
                     max(box.right for box in extents), max(box.top for box in extents))
        inner = extent.grown(CLEARANCE)
        sides = guard_ring.SIDES if self.guard_ring else ("bottom",)
        ring = guard_ring.draw(cell, inner, self.kind, bulk, sides)
        top = ring.outer.top if self.guard_ring else inner.top
        if self.row.polarity == "p":
            rect(cell, "nwell", Box(ring.outer.left, ring.outer.bottom, ring.outer.right, top).grown(tech.NWELL_ENCLOSES_DIFF))

        # Take each stub up to the channel edge, or onto the tap for the bulk net: a pad above the
        # diffusion onto the ring's top side where there is one, all else onto the bottom side
        drops = []
        for net, box, width in stubs:
            if net == bulk:
                if box.bottom > width and "top" in ring.lines:
                    mcon = ring.land(cell, "top", box.centre[0])
                    rect(cell, "met1", Box(box.left, box.top, box.right, mcon.top + tech.MET1_ENCLOSES_MCON))
                else:
                    mcon = ring.land(cell, "bottom", box.centre[0])
                    rect(cell, "met1", Box(box.left, mcon.bottom - tech.MET1_ENCLOSES_MCON, box.right, box.bottom))
                if not (self.bulk_to_channel and 0 <= box.bottom and box.top <= width):
                    continue
            rect(cell, "met1", Box(box.left, box.top, box.right, top))
            drops.append(Drop(net, box.left, box.right, top))
        outer = Box(ring.outer.left, ring.outer.bottom, ring.outer.right, top)
        return outer, drops, ring


def place(target, source, dx, dy, flip=False):
    """Copy the shapes and labels of source into target, mirrored about y = 0 when flip, then moved."""
    for polygon in source.polygons:
        copy = polygon.copy()
        if flip:
            copy.mirror((0, 0), (1, 0))
        copy.translate(dx, dy)
        target.add(copy)
    for text in source.labels:
        x, y = text.origin
        target.add(gdstk.Label(text.text, (snap(x + dx), snap((-y if flip else y) + dy)), layer=text.layer,
                               texttype=text.texttype))


def moved(box, dx, dy, flip=False):
    if flip:
        return Box(box.left + dx, -box.top + dy, box.right + dx, -box.bottom + dy)
    return Box(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)


def assemble(name, lower, upper=None, ports=(), order=(), upper_order=None, left=()):
    """A cell of one or two blocks: the lower with its channel above, the upper mirrored over it.
    Every net that reaches the channel gets a met2 bus in its block's half; a net in both halves
    gets a met1 jumper past the right end. Buses are stacked from each block towards the middle in
    the given order of nets, the others after them; upper_order, where given, orders the upper half.
    The nets in left are jumped past the left end instead. ports are labelled on their buses."""
    cell = gdstk.Cell(name)

    # Draw each block apart
    drawn = []
    for block in (lower, upper):
        if block is not None:
            scratch = gdstk.Cell(f"{name}_{len(drawn)}")
            drawn.append((scratch, *block.draw(scratch)))
    nets = []
    for (_, _, drops, _), half_order in zip(drawn, (order, order if upper_order is None else upper_order)):
        ranks = {net: index for index, net in enumerate(half_order)}
        nets.append(sorted(dict.fromkeys(drop.net for drop in drops), key=lambda net: ranks.get(net, len(ranks))))
    lower_nets = nets[0]
    upper_nets = nets[1] if upper is not None else []

    # Lower block with its outer corner at the origin
    scratch, outer, drops, ring = drawn[0]
    dx, dy = -outer.left, -outer.bottom
    place(cell, scratch, dx, dy)
    channel_bottom = outer.top + dy
    placed = {"lower": [Drop(drop.net, drop.left + dx, drop.right + dx, drop.y + dy) for drop in drops]}
    rings = [moved(ring.outer, dx, dy)]
    bus_y = {("lower", net): snap(channel_bottom + BUS_MARGIN + index * BUS_PITCH) for index, net in enumerate(lower_nets)}
    buses = max(len(lower_nets) + len(upper_nets) - 1, 0)
    height = 2 * BUS_MARGIN + buses * BUS_PITCH + (HALF_GAP if upper else 0)
    if upper is not None and lower.row.polarity == upper.row.polarity == "p":
        height = max(height, WELL_CHANNEL)
    channel_top = snap(channel_bottom + height)
    lower_rail = moved(ring.rail, dx, dy)

    # Upper block mirrored, its channel edge at the channel's top
    placed["upper"] = []
    if upper is not None:
        scratch, outer, drops, ring = drawn[1]
        dx, dy = -outer.left, channel_top + outer.top
        place(cell, scratch, dx, dy, flip=True)
        placed["upper"] = [Drop(drop.net, drop.left + dx, drop.right + dx, snap(dy - drop.y)) for drop in drops]
        rings.append(moved(ring.outer, dx, dy, flip=True))

        # Join the rails of a bulk net common to both rings; a bulk tie's rail lies across its row's end
        if upper.bulk == lower.bulk and upper.guard_ring and lower.guard_ring:
            upper_rail = moved(ring.rail, dx, dy, flip=True)
            rect(cell, "met1", Box(max(lower_rail.left, upper_rail.left), lower_rail.top,
                                   min(lower_rail.right, upper_rail.right), upper_rail.bottom))
        for index, net in enumerate(upper_nets):
            bus_y[("upper", net)] = snap(channel_top - BUS_MARGIN - index * BUS_PITCH)

    # Jumpers past every drop and ring, on the right or for the nets in left on the left
    every_drop = placed["lower"] + placed["upper"]
    shared = [net for net in lower_nets if net in upper_nets]
    start = max([drop.right for drop in every_drop] + [box.right for box in rings])
    jumper_x = {net: snap(start + tech.MET1_SPACE + JUMPER / 2 + index * JUMPER_PITCH)
                for index, net in enumerate(net for net in shared if net not in left)}
    edge = min([drop.left for drop in every_drop] + [box.left for box in rings])
    for index, net in enumerate(net for net in left if net in shared):
        jumper_x[net] = snap(edge - tech.MET1_SPACE - JUMPER / 2 - index * JUMPER_PITCH)

    # Drops, vias and buses of each half
    via = tech.CUTS["via"]["size"]
    reach = snap(via / 2 + tech.MET_ENCLOSES_VIA)
    for half, drops in placed.items():
        by_net = {}
        for drop in drops:
            by_net.setdefault(drop.net, []).append(drop)
        for net, group in by_net.items():
            y = bus_y[(half, net)]
            for drop in group:
                if half == "lower":
                    rect(cell, "met1", Box(drop.left, drop.y, drop.right, y + reach))
                else:
                    rect(cell, "met1", Box(drop.left, y - reach, drop.right, drop.y))
                cut_array(cell, "via", Box.centred(drop.centre, y, via, via))
            xs = [drop.centre for drop in group] + ([jumper_x[net]] if net in jumper_x else [])
            bus = Box(min(xs) - reach, y - BUS / 2, max(xs) + reach, y + BUS / 2)
            rect(cell, "met2", bus)
            if net in ports and (half == "lower" or net not in lower_nets):
                label(cell, "met2", net, bus)

    # Jumpers
    for net, x in jumper_x.items():
        low, high = bus_y[("lower", net)], bus_y[("upper", net)]
        rect(cell, "met1", Box(x - JUMPER / 2, low - reach, x + JUMPER / 2, high + reach))
        cut_array(cell, "via", Box.centred(x, low, via, via))
        cut_array(cell, "via", Box.centred(x, high, via, via))

    labelled = {text.text for text in cell.labels}
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise LayoutError(f"{name} has no bus or rail for the ports {', '.join(missing)}")
    return cell
