"""Guard-ring check of MOSFET and MIM groups."""

import math
from dataclasses import dataclass

import gdstk
import numpy

from midac.checks.centroid import Failure, Nets, Tracing, read_cell, severity
from midac.checks.obligations import LAYOUT, layout_path

# Recognised layers by GDS layer and datatype
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "nwell": (64, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "capm": (89, 44),
}

# Gates traced from poly through li1 and the metals to a label; a via3 over capm lands on the top plate
GATE_TRACING = Tracing(
    conductors={"poly": ((66, 20), (66, 16)), "li1": ((67, 20), (67, 16)), "met1": ((68, 20), (68, 16)),
                "met2": ((69, 20), (69, 16)), "met3": ((70, 20), (70, 16)), "met4": ((71, 20), (71, 16)),
                "met5": ((72, 20), (72, 16)), "capm": ((89, 44),)},
    vias={"licon": (66, 44), "mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44),
          "via4": (71, 44)},
    connections={"licon": ("poly", "li1"), "mcon": ("li1", "met1"), "via": ("met1", "met2"),
                 "via2": ("met2", "met3"), "via3": ("met3", "met4"), "via3 on capm": ("capm", "met4"),
                 "via4": ("met4", "met5")},
    labelled={67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"},
    described="li1 or a metal")

# Contact reach along the ring's inner edge, um: cuts at 0.5 um pitch give about 0.2 um, 2 um of bare tap fails
REACH = 1.0

# Spacing of the sample points along each edge of the ring's hole, um
STEP = 0.25

# Free space beyond the cell's bounding box, um, so that the space outside every ring is one polygon
MARGIN = 1.0

# Distance within which a sample point counts as lying on the ring, um
GRAIN = 0.001

# Members of each device group: one, several, and the name that a missing group's message gives
MEMBERS = {
    "nfet": ("nfet gate", "nfet gates", "nfet"),
    "pfet": ("pfet gate", "pfet gates", "pfet"),
    "mim": ("capm shape", "capm shapes", "capm"),
}

OTHER = {"p+": "n+", "n+": "p+"}
ARTICLE = {"p+": "a", "n+": "an"}
MATERIAL = {"p+": "p+ tap outside nwell", "n+": "n+ tap in nwell"}


@dataclass
class Result:
    """The verdict on one device group; sizes and distances in um."""

    cell: str
    devices: str
    ring: str
    state: str
    message: str
    gates: int = 0
    hole: tuple = None
    contacts: int = 0
    distance: float = None
    farthest: tuple = None

    nets: tuple = ()

    @property
    def name(self):
        picked = f" on {' '.join(self.nets)}" if self.nets else ""
        return f"{self.cell} {self.devices}{picked} in {self.ring}"


class Layout:
    """The flattened shapes of one cell by layer, its gates and its ring material."""

    def __init__(self, polygons):
        self.shapes = {name: [] for name in LAYERS}
        names = {pair: name for name, pair in LAYERS.items()}
        for polygon in polygons:
            name = names.get((polygon.layer, polygon.datatype))
            if name is not None:
                self.shapes[name].append(polygon)

        # Sort gates by the well around them; a MIM group is every capm shape
        self.gates = {"nfet": [], "pfet": [], "mim": list(self.shapes["capm"])}
        for gate in gdstk.boolean(self.shapes["poly"], self.shapes["diff"], "and"):
            inside_well = not gdstk.boolean(gate, self.shapes["nwell"], "not")
            self.gates["pfet" if inside_well else "nfet"].append(gate)

        # Form the ring material of each type
        tap, nwell = self.shapes["tap"], self.shapes["nwell"]
        p_tap = gdstk.boolean(tap, self.shapes["psdm"], "and")
        n_tap = gdstk.boolean(tap, self.shapes["nsdm"], "and")
        self.material = {
            "p+": gdstk.boolean(p_tap, nwell, "not"),
            "n+": gdstk.boolean(n_tap, nwell, "and"),
        }

        # Box everything, with a margin
        self.box, self.free = None, {}
        points = [polygon.points for shapes in self.shapes.values() for polygon in shapes]
        if points:
            points = numpy.vstack(points)
            (left, bottom), (right, top) = points.min(axis=0).tolist(), points.max(axis=0).tolist()
            self.box = (left - MARGIN, bottom - MARGIN, right + MARGIN, top + MARGIN)

    def free_space(self, ring):
        """The box minus the ring material, each polygon with whether it reaches the box's border."""
        if ring not in self.free:
            left, bottom, right, top = self.box
            box = gdstk.rectangle((left, bottom), (right, top))
            polygons = gdstk.boolean(box, self.material[ring], "not")
            self.free[ring] = [(polygon, reaches_border(polygon, self.box)) for polygon in polygons]
        return self.free[ring]

    def holes(self, gates, ring):
        """For each gate, the free-space polygon that holds most of it and whether that one is open."""
        found = []
        for gate in gates:
            # A gate covered by ring material has no free space and counts as open.
            best, best_area = (None, True), 0.0
            for polygon, is_open in self.free_space(ring):
                if not overlap(gate, polygon):
                    continue
                area = sum(part.area() for part in gdstk.boolean(gate, polygon, "and"))
                if area > best_area:
                    best, best_area = (polygon, is_open), area
            found.append(best)
        return found


def on_nets(gates, nets, names):
    """The gates whose poly is on a net that labels of the names mark; raises Failure for a name without a
    label."""
    roots = set().union(*(nets.roots(name) for name in names))
    return [gate for gate in gates if nets.root_at("poly", centre(gate)) in roots]


def centre(polygon):
    """A point inside a convex polygon: its vertices' mean."""
    return polygon.points.mean(axis=0)


def reaches_border(polygon, box):
    left, bottom, right, top = box
    x, y = polygon.points[:, 0], polygon.points[:, 1]
    tolerance = 1e-6
    return bool(numpy.any((x <= left + tolerance) | (x >= right - tolerance)
                          | (y <= bottom + tolerance) | (y >= top - tolerance)))


def overlap(first, second):
    """Whether two polygons' bounding boxes overlap."""
    (left, bottom), (right, top) = first.bounding_box()
    (other_left, other_bottom), (other_right, other_top) = second.bounding_box()
    return left <= other_right and other_left <= right and bottom <= other_top and other_bottom <= top


def samples(polygon):
    """Points along every edge of a polygon, STEP apart from each vertex, with the vertices."""
    points = polygon.points
    following = numpy.roll(points, -1, axis=0)
    found = []
    for start, end in zip(points, following):
        length = math.dist(start, end)
        steps = numpy.arange(0.0, length, STEP)
        found.append(start + numpy.outer(steps / length if length else steps, end - start))
    return numpy.vstack(found)


def distances(points, polygons):
    """The distance from each point to the nearest edge of any polygon."""
    starts = numpy.vstack([polygon.points for polygon in polygons])
    ends = numpy.vstack([numpy.roll(polygon.points, -1, axis=0) for polygon in polygons])
    edges = ends - starts
    lengths = numpy.maximum((edges ** 2).sum(axis=1), 1e-18)
    nearest = numpy.full(len(points), numpy.inf)
    for begin in range(0, len(points), 256):
        block = points[begin:begin + 256, None, :]
        along = numpy.clip(((block - starts) * edges).sum(axis=2) / lengths, 0.0, 1.0)
        gaps = numpy.hypot(*(block - starts - along[..., None] * edges).transpose(2, 0, 1))
        nearest[begin:begin + 256] = gaps.min(axis=1)
    return nearest


def bounding(hole, material):
    """The polygons of ring material that touch the hole."""
    grown = gdstk.offset(hole, GRAIN)
    merged = gdstk.boolean(material, [], "or")
    return [polygon for polygon in merged
            if overlap(polygon, hole) and gdstk.boolean(polygon, grown, "and")]


def measure(entry, path):
    """Closure and contacts of the ring around one device group; raises Failure."""
    cell, devices, ring = entry["cell"], entry["devices"], entry["ring"]
    polygons, labels, step = read_cell(path, cell)
    layout = Layout(polygons)
    gates = layout.gates[devices]
    one, several, absent = MEMBERS[devices]
    if not gates:
        raise Failure(f"no {absent} in cell {cell}")
    nets = entry.get("gates", [])
    if nets:
        gates = on_nets(gates, Nets(polygons, labels, step, GATE_TRACING), nets)
        if not gates:
            raise Failure(f"no {absent} gate of cell {cell} is on {' or '.join(nets)}")
    count = len(gates)
    noun = one if count == 1 else several

    # Find the free space around each gate
    found = layout.holes(gates, ring)
    unenclosed = [gate for gate, (_, is_open) in zip(gates, found) if is_open]
    if unenclosed:
        if not layout.material[ring]:
            message = f"{count} {noun} and no {MATERIAL[ring]} in the cell"
        else:
            verb = "lies" if len(unenclosed) == 1 else "lie"
            message = (f"{len(unenclosed)} of {count} {noun} {verb} in free space that reaches the cell's border, "
                       f"so the {ring} ring around the group is open or absent")
        other = OTHER[ring]
        if layout.material[other] and not any(is_open for _, is_open in layout.holes(unenclosed, other)):
            message += f"; {ARTICLE[other]} {other} ring closes around the group instead"
        raise Failure(message)

    # Require the listed number of rings, one unless the obligation says more. Gates in more rings fail,
    # because a listed group is matched and its devices must share them.
    expected = entry.get("rings", 1)
    holes = []
    for polygon, _ in found:
        if not any(polygon is hole for hole in holes):
            holes.append(polygon)
    if len(holes) != expected:
        if expected == 1:
            raise Failure(f"{count} {noun} sit in {len(holes)} separate {ring} rings, and the group must share one")
        raise Failure(f"{count} {noun} sit in {len(holes)} separate {ring} rings, and the obligation lists {expected}")

    # Measure every ring and keep the one whose inner edge lies farthest from a contact
    worst = None
    for hole in holes:
        measured = reach(layout, hole, ring, count, noun)
        if worst is None or measured[0] > worst[0]:
            worst = measured
    distance, farthest, contacts, size, described = worst
    if len(holes) > 1:
        described = (f"{count} {noun} in {len(holes)} closed {ring} rings, the worst with a hole of "
                     f"{size[0]:.3f} x {size[1]:.3f} um")
    message = (f"{described}, {contacts} contacts, farthest inner-edge point "
               f"({farthest[0]:.3f}, {farthest[1]:.3f}) um is {distance:.3f} um from a contact")
    state = "pass" if distance <= REACH else "fail"
    message += f" (reach {REACH} um)" if state == "pass" else f", past the reach of {REACH} um"
    return Result(cell, devices, ring, state, message, count, size, contacts, distance, farthest, tuple(nets))


def reach(layout, hole, ring, count, noun):
    """Distance from the ring's inner edge to its nearest contact at the farthest point, that point, the
    ring's contact count and hole size, and its description; raises Failure for a ring without contacts."""
    (left, bottom), (right, top) = hole.bounding_box()
    size = (right - left, top - bottom)
    described = f"{count} {noun} in one closed {ring} ring, hole {size[0]:.3f} x {size[1]:.3f} um"

    # Find the contacts on the ring
    material = bounding(hole, layout.material[ring])
    contacts = gdstk.boolean(gdstk.boolean(material, layout.shapes["li1"], "and"), layout.shapes["licon"], "and")
    if not contacts:
        raise Failure(f"{described}, and the ring carries no licon cut covered by li1")

    # Measure the inner edge's distance to them
    points = samples(hole)
    on_ring = numpy.array(gdstk.inside(points, gdstk.offset(material, GRAIN)), dtype=bool)
    points = points[on_ring]
    gaps = distances(points, contacts)
    worst = int(numpy.argmax(gaps))
    return float(gaps[worst]), tuple(points[worst].tolist()), len(contacts), size, described


def check_ring(entry, pattern=LAYOUT):
    """The verdict on one [[ring]] table."""
    path = layout_path(entry, pattern)
    try:
        return measure(entry, path)
    except Failure as failure:
        state = "unreadable" if failure.unreadable else "fail"
        return Result(entry["cell"], entry["devices"], entry["ring"], state, str(failure),
                      nets=tuple(entry.get("gates", [])))


def summary(results):
    """The check-layout summary of the rings and the worst of them."""
    worst = max(results, key=severity)
    failed = [result for result in results if result.state != "pass"]
    if not failed:
        return (f"{len(results)} of {len(results)} rings closed and contacted; "
                f"worst {worst.name}, {worst.distance:.3f} um from a contact")
    return f"{len(failed)} of {len(results)} rings fail; worst {worst.name}: {worst.message}"


def line(result):
    """The printed verdict on one ring."""
    verdict = "PASS" if result.state == "pass" else "FAIL"
    return f"midac: guard ring {result.name} {verdict}: {result.message}"
