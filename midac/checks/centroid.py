"""Common-centroid check of capacitor arrays."""

import math
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy

from midac.checks import obligations
from midac.checks.obligations import LAYOUT, OBLIGATIONS, layout_path

# Centroids closer than one grid step match, um
TOLERANCE = 0.005

# Traced conductors by GDS layer and datatype, drawing and pin purposes
CONDUCTORS = {
    "met2": ((69, 20), (69, 16)),
    "met3": ((70, 20), (70, 16)),
    "met4": ((71, 20), (71, 16)),
    "met5": ((72, 20), (72, 16)),
    "capm": ((89, 44),),
}
VIAS = {"via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}

# Labels on layer/5 name the conductor under them on the same GDS layer
LABEL_PURPOSE = 5
LABELLED = {69: "met2", 70: "met3", 71: "met4", 72: "met5"}

# Connection table: the layers that each via joins. Via3 over capm lands on the top plate, elsewhere on met3.
CONNECTIONS = {
    "via2": ("met2", "met3"),
    "via3": ("met3", "met4"),
    "via3 on capm": ("capm", "met4"),
    "via4": ("met4", "met5"),
}

# Side of the search grid's squares, um
SQUARE = 1.0


@dataclass(frozen=True)
class Tracing:
    """What a trace follows: conductors and vias by GDS layer and datatype, the layers that each via role
    joins, the conductor that each label layer names, and those label layers in words."""

    conductors: dict
    vias: dict
    connections: dict
    labelled: dict
    described: str


# Top plates through the metals above them
ARRAY_TRACING = Tracing(CONDUCTORS, VIAS, CONNECTIONS, LABELLED, "a traced metal")


class Failure(Exception):
    """An array that cannot be measured; unreadable when its GDS cannot be read."""

    def __init__(self, message, unreadable=False):
        super().__init__(message)
        self.unreadable = unreadable


@dataclass
class Result:
    """The verdict on one array; centroids and distances in um."""

    cell: str
    state: str
    message: str
    centroid_a: tuple = None
    centroid_b: tuple = None
    count_a: int = 0
    count_b: int = 0
    distance: float = None
    pitch: float = None


def read_obligations(path):
    """The [[array]] tables of an obligations file, each with cell, a, b and an optional layout."""
    return obligations.read(path).arrays


class Shape:
    """A polygon in database units, its bounding box and its role in the connection table."""

    def __init__(self, layer, points, role=None):
        self.layer, self.points, self.role = layer, points, role
        (self.left, self.bottom), (self.right, self.top) = points.min(axis=0).tolist(), points.max(axis=0).tolist()
        # A polygon that fills its bounding box is the box, which needs no exact test.
        self.is_box = abs(twice_area(points)) == 2 * (self.right - self.left) * (self.top - self.bottom)


def twice_area(points):
    following = numpy.roll(points, -1, axis=0)
    return int((points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1]).sum())


def sides(origin, end, point):
    """Sign of the turn from origin to end to point: 1 left, -1 right, 0 on the line."""
    first, second = end - origin, point - origin
    return numpy.sign(first[..., 0] * second[..., 1] - first[..., 1] * second[..., 0])


def edges_meet(first, second):
    """Whether an edge of one polygon meets an edge of the other, ends included."""
    start, end = first[:, None, :], numpy.roll(first, -1, axis=0)[:, None, :]
    other_start, other_end = second[None, :, :], numpy.roll(second, -1, axis=0)[None, :, :]
    turns = [sides(other_start, other_end, start), sides(other_start, other_end, end),
             sides(start, end, other_start), sides(start, end, other_end)]
    crossing = (turns[0] * turns[1] <= 0) & (turns[2] * turns[3] <= 0)
    # Edges on one line meet only where their spans overlap.
    collinear = (turns[0] == 0) & (turns[1] == 0) & (turns[2] == 0) & (turns[3] == 0)
    overlap = numpy.all(numpy.maximum(numpy.minimum(start, end), numpy.minimum(other_start, other_end))
                        <= numpy.minimum(numpy.maximum(start, end), numpy.maximum(other_start, other_end)), axis=-1)
    return bool(numpy.any(crossing & (~collinear | overlap)))


def encloses(points, point):
    """Whether point lies inside the polygon, by the crossings of a ray to the right."""
    x, y = point
    inside = False
    for (x1, y1), (x2, y2) in zip(points.tolist(), numpy.roll(points, -1, axis=0).tolist()):
        if (y1 > y) != (y2 > y) and ((x - x1) * (y2 - y1) - (x2 - x1) * (y - y1)) * (y2 - y1) < 0:
            inside = not inside
    return inside


def touch(first, second):
    """Whether two shapes overlap or touch."""
    if first.right < second.left or second.right < first.left or first.top < second.bottom or second.top < first.bottom:
        return False
    if first.is_box and second.is_box:
        return True
    return (edges_meet(first.points, second.points) or encloses(second.points, first.points[0].tolist())
            or encloses(first.points, second.points[0].tolist()))


class Index:
    """Shapes by the grid squares that their bounding boxes cover."""

    def __init__(self, shapes, numbers, side):
        self.side = side
        self.squares = defaultdict(list)
        for number in numbers:
            for square in self.covered(shapes[number]):
                self.squares[square].append(number)

    def covered(self, shape):
        side = self.side
        for column in range(shape.left // side, shape.right // side + 1):
            for row in range(shape.bottom // side, shape.top // side + 1):
                yield column, row

    def near(self, shape):
        found = set()
        for square in self.covered(shape):
            found.update(self.squares.get(square, ()))
        return found


def find(parent, number):
    root = number
    while parent[root] != root:
        root = parent[root]
    while parent[number] != root:
        parent[number], number = root, parent[number]
    return root


def join(parent, first, second):
    parent[find(parent, first)] = find(parent, second)


def read_cell(path, name):
    """The flattened polygons and labels of a cell, and the database unit in um."""
    if not path.is_file():
        raise Failure(f"{path} does not exist", unreadable=True)
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError) as error:
        raise Failure(f"cannot read {path} as GDS: {error}", unreadable=True) from error
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise Failure(f"{path} has no cell {name}")
    return cells[name].get_polygons(), cells[name].get_labels(), library.precision / 1e-6


def split_via3(via, capms):
    """The parts of a via3 over capm and off it, as shapes."""
    covering = [capm for capm in capms
                if via.left < capm.right and capm.left < via.right and via.bottom < capm.top and capm.bottom < via.top]
    if not covering:
        return [Shape("via3", via.points, "via3")]
    for capm in covering:
        if via.is_box and capm.is_box and capm.left <= via.left and via.right <= capm.right \
                and capm.bottom <= via.bottom and via.top <= capm.top:
            return [Shape("via3", via.points, "via3 on capm")]
    operand, plates = gdstk.Polygon(via.points), [gdstk.Polygon(capm.points) for capm in covering]
    parts = [Shape("via3", numpy.rint(part.points).astype(numpy.int64), "via3 on capm")
             for part in gdstk.boolean(operand, plates, "and")]
    return parts + [Shape("via3", numpy.rint(part.points).astype(numpy.int64), "via3")
                    for part in gdstk.boolean(operand, plates, "not")]


def read_shapes(polygons, step, tracing=ARRAY_TRACING):
    """Shapes of the traced layers, with each via3 split by capm."""
    layers = {pair: name for name, pairs in tracing.conductors.items() for pair in pairs}
    layers |= {pair: name for name, pair in tracing.vias.items()}
    shapes, vias3 = [], []
    for polygon in polygons:
        name = layers.get((polygon.layer, polygon.datatype))
        if name is None:
            continue
        role = name if name in tracing.vias else None
        shape = Shape(name, numpy.rint(polygon.points / step).astype(numpy.int64), role)
        (vias3 if name == "via3" else shapes).append(shape)
    capms = [shape for shape in shapes if shape.layer == "capm"]
    capm_index = Index(capms, range(len(capms)), square(step))
    for via in vias3:
        shapes += split_via3(via, [capms[number] for number in capm_index.near(via)])
    return shapes


def square(step):
    return max(1, round(SQUARE / step))


class Nets:
    """Shapes of one cell joined into nets, its units and its named nets."""

    def __init__(self, polygons, labels, step, tracing=ARRAY_TRACING):
        self.step, self.tracing = step, tracing
        self.shapes = read_shapes(polygons, step, tracing)
        numbers = defaultdict(list)
        for number, shape in enumerate(self.shapes):
            numbers[shape.layer].append(number)
        self.indexes = {layer: Index(self.shapes, members, square(step)) for layer, members in numbers.items()}
        self.parent = list(range(len(self.shapes)))

        # Join shapes on one layer
        for layer, members in numbers.items():
            for number in members:
                for other in self.indexes[layer].near(self.shapes[number]):
                    if other > number and touch(self.shapes[number], self.shapes[other]):
                        join(self.parent, number, other)

        # Group capm into units before the vias join them into nets
        groups = defaultdict(list)
        for number in numbers["capm"]:
            groups[find(self.parent, number)].append(number)
        self.units = list(groups.values())

        # Join each via to the layers that it connects
        for number, shape in enumerate(self.shapes):
            for layer in tracing.connections.get(shape.role, ()):
                for other in self.near(layer, shape):
                    if touch(shape, self.shapes[other]):
                        join(self.parent, number, other)

        self.labels = defaultdict(list)
        for label in labels:
            if label.texttype == LABEL_PURPOSE and label.layer in tracing.labelled:
                self.labels[label.text].append((tracing.labelled[label.layer], label.origin))

    def near(self, layer, shape):
        return self.indexes[layer].near(shape) if layer in self.indexes else set()

    def root_at(self, layer, point):
        """The root of the net of a layer's shape under a point in um, or None."""
        spot = Shape(layer, numpy.rint(numpy.array([point]) / self.step).astype(numpy.int64))
        under = [number for number in self.near(layer, spot) if touch(spot, self.shapes[number])]
        return find(self.parent, under[0]) if under else None

    def roots(self, name):
        """The roots of the nets that labels of name mark."""
        if name not in self.labels:
            raise Failure(f"no label {name} on {self.tracing.described}")
        roots = set()
        for layer, origin in self.labels[name]:
            root = self.root_at(layer, origin)
            if root is None:
                raise Failure(f"label {name} at ({origin[0]:.3f}, {origin[1]:.3f}) um lies on no {layer} shape")
            roots.add(root)
        return roots

    def net(self, name):
        """The root of the one net that labels of name mark."""
        roots = self.roots(name)
        if len(roots) > 1:
            raise Failure(f"labels {name} mark {len(roots)} separate nets")
        return roots.pop()

    def box(self, unit):
        """Bounding box of a unit's capm, (left, bottom, right, top) in um."""
        shapes = [self.shapes[number] for number in unit]
        corners = (min(shape.left for shape in shapes), min(shape.bottom for shape in shapes),
                   max(shape.right for shape in shapes), max(shape.top for shape in shapes))
        return tuple(round(corner * self.step, 6) for corner in corners)

    def centre(self, unit):
        """Centroid of a unit's capm area, in database units."""
        polygons = [self.shapes[number].points for number in unit]
        if len(polygons) > 1:
            merged = gdstk.boolean([gdstk.Polygon(points) for points in polygons], [], "or")
            polygons = [part.points for part in merged]
        doubled, moment = 0.0, numpy.zeros(2)
        for points in polygons:
            points = points.astype(float)
            following = numpy.roll(points, -1, axis=0)
            crossed = points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1]
            doubled += crossed.sum()
            moment += ((points + following) * crossed[:, None]).sum(axis=0)
        return moment / (3 * doubled)


def pitch(centres):
    """The most common distance from a unit to its nearest neighbour, the shorter on a tie."""
    nearest = []
    for start in range(0, len(centres), 512):
        block = centres[start:start + 512]
        distances = numpy.hypot(*(block[:, None, :] - centres[None, :, :]).transpose(2, 0, 1))
        distances[numpy.arange(len(block)), numpy.arange(start, start + len(block))] = numpy.inf
        nearest += numpy.rint(distances.min(axis=1)).astype(numpy.int64).tolist()
    counts = Counter(nearest)
    return min(counts, key=lambda distance: (-counts[distance], distance))


def trace(entry, path):
    """The traced nets of an array, and the numbers of its units whose top plates are on nets a and b; raises
    Failure."""
    cell, net_a, net_b = entry["cell"], entry["a"], entry["b"]
    polygons, labels, step = read_cell(Path(path), cell)
    nets = Nets(polygons, labels, step)
    if not nets.units:
        raise Failure(f"{cell} has no capm shapes")
    root_a, root_b = nets.net(net_a), nets.net(net_b)
    if root_a == root_b:
        raise Failure(f"{net_a} and {net_b} are one net")
    roots = [find(nets.parent, unit[0]) for unit in nets.units]
    found = {}
    for name, root in ((net_a, root_a), (net_b, root_b)):
        found[name] = [number for number, unit_root in enumerate(roots) if unit_root == root]
        if not found[name]:
            raise Failure(f"no unit has its top plate on {name}")
    return nets, found


def unit_boxes(entry, path):
    """Boxes of the units on the array's nets a and b, by net: (left, bottom, right, top) in um; raises Failure."""
    nets, found = trace(entry, path)
    return {name: [nets.box(nets.units[number]) for number in numbers] for name, numbers in found.items()}


def measure(entry, path):
    """Centroids of the units whose top plates are on the array's nets a and b; raises Failure."""
    cell, net_a, net_b = entry["cell"], entry["a"], entry["b"]
    nets, found = trace(entry, path)
    step = nets.step
    centres = numpy.array([nets.centre(unit) for unit in nets.units])
    found = {name: centres[numbers] for name, numbers in found.items()}
    spacing = pitch(centres) * step
    if spacing == 0:
        raise Failure(f"units of {cell} share their centres")
    centroid_a, centroid_b = (tuple((found[name].mean(axis=0) * step).tolist()) for name in (net_a, net_b))
    count_a, count_b = len(found[net_a]), len(found[net_b])
    distance = math.dist(centroid_a, centroid_b)
    message = (f"{net_a} {count_a} units at ({centroid_a[0]:.4f}, {centroid_a[1]:.4f}) um, "
               f"{net_b} {count_b} units at ({centroid_b[0]:.4f}, {centroid_b[1]:.4f}) um, "
               f"{distance:.4f} um apart = {distance / spacing:.4f} pitches of {spacing:.3f} um")
    state = "pass" if distance < TOLERANCE else "fail"
    if state == "fail":
        message += f", over the tolerance of {TOLERANCE} um"
    return Result(cell, state, message, centroid_a, centroid_b, count_a, count_b, distance, spacing)


def check_array(entry, pattern=LAYOUT):
    """The verdict on one [[array]] table."""
    path = layout_path(entry, pattern)
    try:
        return measure(entry, path)
    except Failure as failure:
        return Result(entry["cell"], "unreadable" if failure.unreadable else "fail", str(failure))


def severity(result):
    """Order of results, worst last: unreadable, then failed without a measure, then the greater distance."""
    rank = {"pass": 0, "fail": 1, "unreadable": 2}[result.state]
    return rank, result.distance is None, result.distance or 0.0


def summary(results):
    """The check-layout summary of the arrays and the worst of them."""
    worst = max(results, key=severity)
    failed = [result for result in results if result.state != "pass"]
    if not failed:
        return f"{len(results)} of {len(results)} arrays on centroid; worst {worst.cell}, {worst.distance:.4f} um apart"
    return f"{len(failed)} of {len(results)} arrays fail; worst {worst.cell}: {worst.message}"


def line(result):
    """The printed verdict on one array."""
    verdict = "PASS" if result.state == "pass" else "FAIL"
    return f"midac: centroid {result.cell} {verdict}: {result.message}"
