"""Side-channel routing of placed sub-cells."""

from dataclasses import dataclass

import gdstk

from midac import tech
from midac.shapes import Box, LayoutError, cut_array, label, rect, snap

# Trunks on met3, one a net in the channel on its side
TRUNK = 0.4
TRUNK_PITCH = snap(TRUNK + 0.3)

# Space from the widest sub-cell to the first trunk
CHANNEL_GAP = 1.0

# Stubs on met2, as wide as a sub-cell's bus
STUB = 0.26

# Via2 landing: the kit's 0.085 um of met2 along the stub, 0.04 um across it
VIA2 = tech.CUTS["via2"]["size"]
LANDING_ALONG = snap(VIA2 + 2 * 0.085)
LANDING_ACROSS = snap(VIA2 + 2 * 0.04)

# Via1 on a met1 pin
VIA1 = tech.CUTS["via"]["size"]
VIA1_REACH = snap(VIA1 / 2 + 0.085)

# Stubs closer than this, centre to centre, are neighbours whose landings must keep apart
NEIGHBOUR = 0.5

# Length of the labelled end of a port's trunk
PORT_LENGTH = 1.0


@dataclass
class Pin:
    """A port of a placed sub-cell: its net in the block, its layer and its box in the block."""

    net: str
    layer: str
    box: Box


@dataclass
class Stub:
    """A met2 run from a pin to its net's trunk."""

    net: str
    side: str
    y: float
    start: float
    pin: Pin


def labelled_pins(cell, layer_name):
    """The (port, box) of each pin of a cell on one metal; a pin must carry exactly one label."""
    pin_layer = tech.layer(layer_name, tech.PIN)
    text_layer = tech.layer(layer_name, tech.LABEL)
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != pin_layer:
            continue
        (left, bottom), (right, top) = polygon.bounding_box()
        names = [text.text for text in cell.labels if (text.layer, text.texttype) == text_layer
                 and left <= text.origin[0] <= right and bottom <= text.origin[1] <= top]
        if len(names) != 1:
            raise LayoutError(f"a pin of {cell.name} at ({left:.3f}, {bottom:.3f}) carries {len(names)} labels")
        found.append((names[0], Box(left, bottom, right, top)))
    return found


def pins(cell, nets, dx, dy):
    """The pins of a sub-cell placed at (dx, dy), one a net: its met2 bus where it has one, else its lowest met1
    pin. nets maps the sub-cell's port names to the block's nets; a port mapped to None is left unrouted."""
    found = {}
    for layer_name in ("met1", "met2"):
        for port, box in labelled_pins(cell, layer_name):
            if port not in nets:
                raise LayoutError(f"{cell.name} has a port {port} that the block does not map")
            net = nets[port]
            if net is None:
                continue
            pin = Pin(net, layer_name, Box(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy))
            earlier = found.get(port)
            if earlier is None or preference(pin) < preference(earlier):
                found[port] = pin
    missing = [port for port, net in nets.items() if net is not None and port not in found]
    if missing:
        raise LayoutError(f"{cell.name} has no pin for {', '.join(missing)}")
    return list(found.values())


def preference(pin):
    """Order of a port's pins: a met2 bus first, then the lowest met1 pin."""
    return pin.layer != "met2", pin.box.bottom


class Channels:
    """Met3 trunks left and right of a column of sub-cells, met2 stubs from each pin to its net's trunk.

    sides maps each routed net to "left" or "right"; order lists the nets of each side from the
    column outwards. A stub's via2 landing is pushed away from a neighbouring stub that runs on past it,
    and a stub with such neighbours on both sides is refused."""

    def __init__(self, sides, order):
        self.sides, self.order = dict(sides), {side: list(nets) for side, nets in order.items()}
        for side, nets in self.order.items():
            stray = [net for net in nets if self.sides.get(net) != side]
            if stray:
                raise LayoutError(f"the {side} channel lists {', '.join(stray)}, which are not on that side")
        unordered = [net for net, side in self.sides.items() if net not in self.order.get(side, [])]
        if unordered:
            raise LayoutError(f"no channel order for {', '.join(unordered)}")
        self.stubs = []

    def add(self, pin):
        """Queue a pin for routing."""
        if pin.net not in self.sides:
            raise LayoutError(f"the net {pin.net} has no side")
        side = self.sides[pin.net]
        if pin.layer == "met2":
            start = pin.box.left if side == "left" else pin.box.right
            y = pin.box.centre[1]
        else:
            start = pin.box.centre[0]
            y = pin.box.centre[1]
        self.stubs.append(Stub(pin.net, side, snap(y), snap(start), pin))

    def trunk_x(self, edges):
        """The x of each net's trunk, from the column's left and right edges."""
        places = {}
        for index, net in enumerate(self.order.get("left", [])):
            places[net] = snap(edges[0] - CHANNEL_GAP - TRUNK / 2 - index * TRUNK_PITCH)
        for index, net in enumerate(self.order.get("right", [])):
            places[net] = snap(edges[1] + CHANNEL_GAP + TRUNK / 2 + index * TRUNK_PITCH)
        return places

    def draw(self, cell, edges, top, ports):
        """Draw stubs, landings and trunks; ports get their trunk up to top and a label there. Returns the
        routed area's box."""
        places = self.trunk_x(edges)
        spans = {}
        for stub in self.stubs:
            x = places[stub.net]
            offset = self.landing_offset(stub, places)
            if stub.pin.layer == "met1":
                if min(stub.pin.box.width, stub.pin.box.height) < VIA1 + 2 * 0.055 - 1e-9:
                    raise LayoutError(f"the met1 pin of {stub.net} at {stub.pin.box} cannot hold a via")
                cut_array(cell, "via", Box.centred(stub.start, stub.y, VIA1, VIA1))
                near = stub.start + (VIA1_REACH if stub.side == "left" else -VIA1_REACH)
            else:
                near = stub.start
            far = x - LANDING_ALONG / 2 if stub.side == "left" else x + LANDING_ALONG / 2
            rect(cell, "met2", Box(min(near, far), stub.y - STUB / 2, max(near, far), stub.y + STUB / 2))
            via_y = snap(stub.y + offset)
            rect(cell, "met2", Box.centred(x, via_y, LANDING_ALONG, LANDING_ACROSS))
            cut_array(cell, "via2", Box.centred(x, via_y, VIA2, VIA2))
            low, high = spans.get(stub.net, (via_y, via_y))
            spans[stub.net] = (min(low, via_y), max(high, via_y))

        # Trunks, ports up to the top with their label
        for net, (low, high) in spans.items():
            x = places[net]
            reach = VIA2 / 2 + 0.065
            if net in ports:
                high = max(high, top)
            trunk = rect(cell, "met3", Box(x - TRUNK / 2, low - reach, x + TRUNK / 2, high + reach))
            if net in ports:
                label(cell, "met3", net, Box(trunk.left, trunk.top - PORT_LENGTH, trunk.right, trunk.top))
        missing = [port for port in ports if port not in spans]
        if missing:
            raise LayoutError(f"no pin reaches the ports {', '.join(missing)}")
        xs = [places[net] for net in spans]
        return min(xs) - TRUNK / 2, max(xs) + TRUNK / 2

    def landing_offset(self, stub, places):
        """Shift of the via2 landing from the stub's centre line, away from a stub that runs on past it."""
        x = places[stub.net]
        passing = {"below": False, "above": False}
        for other in self.stubs:
            if other is stub or other.side != stub.side or abs(other.y - stub.y) >= NEIGHBOUR:
                continue
            beyond = places[other.net] < x if stub.side == "left" else places[other.net] > x
            if beyond:
                passing["above" if other.y > stub.y else "below"] = True
        shift = snap((LANDING_ACROSS - STUB) / 2)
        if passing["above"] and passing["below"]:
            raise LayoutError(f"the stub of {stub.net} at y = {stub.y} um has stubs running past its landing on both "
                              f"sides; order the {stub.side} channel so that one of them ends first")
        if passing["above"]:
            return -shift
        if passing["below"]:
            return shift
        return 0.0
