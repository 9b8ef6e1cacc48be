"""Layout pictures of the library's cells."""

import argparse
import importlib.util
import json
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import gdstk

from midac import library
from midac.checks import centroid
from midac.shapes import LayoutError

ROOT = Path(__file__).resolve().parent.parent
# Configurations whose laid-out [library] cells have pictures
SIGNOFF = (ROOT / "signoff/primitives.toml", ROOT / "signoff/sc_filter_6_14.toml")
PICTURE = ROOT / "scripts/layout_picture.py"
LAYOUT = "build/gds/{cell}.gds"
PICTURES = "doc/pictures"

# Arrays are the cells of this prefix; their top plates are these nets
ARRAY_PREFIX = "cap_array_"
NETS = {"A": "TOP_A", "B": "TOP_B"}

# Cells whose units are marked by the nets of their drains
TRACED = ("mirror_tail", "mirror_tail_simple", "mirror_sinks", "mirror_loads", "diff_pair")

# Traced layers by GDS layer and datatype, metals with their pin purpose
DIFFUSION = (65, 20)
POLY = (66, 20)
METAL1 = ((68, 20), (68, 16))
VIA = (68, 44)
METAL2 = ((69, 20), (69, 16))
LABELS = {(68, 5): "met1", (69, 5): "met2"}

# Unit order token of a drain on a bus without a label
UNLABELLED = "-"

# The picture script imports klayout only when it draws, so its table of marks loads in this Python
SPEC = importlib.util.spec_from_file_location("layout_picture", PICTURE)
LAYOUT_PICTURE = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(LAYOUT_PICTURE)


class PictureError(Exception):
    """A picture that cannot be made."""


@dataclass
class Unit:
    """Two gate fingers about a drain: the label on the drain's conductor (None where it has none), the
    conductor's number, and the box from finger to finger over the diffusion, in um."""

    net: str | None
    conductor: int
    box: tuple


def library_cells(configurations=SIGNOFF):
    """The [library] cells of the signoff configurations that have a layout, by [library] or by their
    [[cell]] entry."""
    cells = []
    for configuration in configurations:
        with configuration.open("rb") as file:
            settings = tomllib.load(file)
        layouts = {entry["name"]: entry["layout"] for entry in settings.get("cell", []) if "layout" in entry}
        default = settings["library"].get("layout", "")
        cells += [cell for cell in settings["library"]["cells"] if layouts.get(cell, default)]
    return cells


def klayout_python():
    """$PYTHON_EXE, checked for KLayout's klayout module."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise PictureError("PYTHON_EXE is not set; it must name a Python with KLayout's klayout module")
    try:
        done = subprocess.run([python, "-c", "import klayout.db, klayout.lay"], capture_output=True, text=True)
    except OSError as error:
        raise PictureError(f"PYTHON_EXE={python} cannot run: {error}") from error
    if done.returncode != 0:
        raise PictureError(f"PYTHON_EXE={python} has no klayout module")
    return python


def shown(path):
    """A path relative to the repository when it lies inside it, for the picture's comment."""
    path = path.resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def marks(cell, gds):
    """The marks of an array: the boxes of its units on TOP_A and TOP_B, in um."""
    entry = {"cell": cell, "a": NETS["A"], "b": NETS["B"]}
    try:
        boxes = centroid.unit_boxes(entry, gds)
    except centroid.Failure as failure:
        raise PictureError(f"cannot trace the units of {cell}: {failure}") from failure
    return [{"label": label, "box": list(box)} for label, net in NETS.items() for box in boxes[net]]


def holder(regions, point):
    """Index of the region that holds point, or None."""
    for index, region in enumerate(regions):
        if region.contain(point):
            return index
    return None


def extent(polygon):
    """Left, bottom, right and top of a polygon, in um."""
    (left, bottom), (right, top) = polygon.bounding_box()
    return left, bottom, right, top


def centre(polygon):
    left, bottom, right, top = extent(polygon)
    return (left + right) / 2, (bottom + top) / 2


def trace(cell_name, gds):
    """Units of a mirror or the pair, by row from the bottom, each row left to right; raises PictureError.

    A unit is two neighbouring gate fingers of one poly region about its drain, taken in pairs along
    each run of such fingers. A finger with no neighbour on its region is a dummy."""
    try:
        cells = {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}
    except (OSError, RuntimeError) as error:
        raise PictureError(f"{cell_name}: cannot read {gds}: {error}") from error
    if cell_name not in cells:
        raise PictureError(f"{cell_name}: {gds} has no cell {cell_name}")
    cell = cells[cell_name]

    # Check that the GDS labels every port of the schematic
    try:
        ports = library.schematic_ports(cell_name)
    except LayoutError as error:
        raise PictureError(f"{cell_name}: {error}") from error
    labels = cell.get_labels()
    missing = [port for port in ports if port not in {text.text for text in labels}]
    if missing:
        ports_named = f"port{'s' if len(missing) > 1 else ''} {', '.join(missing)}"
        raise PictureError(f"{cell_name}: {shown(gds)} has no label of the {ports_named} of cells/{cell_name}.spice, "
                           f"and the marks are named by the ports' labels")

    # Merge each layer's polygons
    shapes = defaultdict(list)
    for polygon in cell.get_polygons():
        shapes[(polygon.layer, polygon.datatype)].append(polygon)
    poly = gdstk.boolean(shapes[POLY], [], "or")
    metal1 = gdstk.boolean([polygon for layer in METAL1 for polygon in shapes[layer]], [], "or")
    metal2 = gdstk.boolean([polygon for layer in METAL2 for polygon in shapes[layer]], [], "or")

    # Number the met1 regions, then the met2 regions
    parent = list(range(len(metal1) + len(metal2)))

    def root(number):
        return centroid.find(parent, number)

    # Join them through the vias
    for via in shapes[VIA]:
        lower, upper = holder(metal1, centre(via)), holder(metal2, centre(via))
        if lower is not None and upper is not None:
            centroid.join(parent, lower, len(metal1) + upper)

    # Name conductors by their labels
    names = defaultdict(set)
    for text in labels:
        layer = LABELS.get((text.layer, text.texttype))
        if layer is None:
            continue
        region = holder(metal1 if layer == "met1" else metal2, text.origin)
        if region is None:
            x, y = text.origin
            raise PictureError(f"{cell_name}: label {text.text} at ({x:.3f}, {y:.3f}) um lies on no {layer}")
        names[root(region if layer == "met1" else len(metal1) + region)].add(text.text)

    def unit(first, second, bottom, top):
        point = ((extent(first)[2] + extent(second)[0]) / 2, (bottom + top) / 2)
        region = holder(metal1, point)
        if region is None:
            raise PictureError(f"{cell_name}: no met1 on the drain at ({point[0]:.3f}, {point[1]:.3f}) um")
        conductor = root(region)
        found = sorted(names[conductor])
        if len(found) > 1:
            raise PictureError(f"{cell_name}: the drain at ({point[0]:.3f}, {point[1]:.3f}) um joins the labels "
                               f"{', '.join(found)}")
        box = (extent(first)[0], bottom, extent(second)[2], top)
        return Unit(found[0] if found else None, conductor, box)

    # Find the gate fingers across each diffusion
    rows = []
    for diffusion in sorted(shapes[DIFFUSION], key=lambda polygon: extent(polygon)[1::-1]):
        left, bottom, right, top = extent(diffusion)
        fingers = []
        for polygon in shapes[POLY]:
            finger_left, finger_bottom, finger_right, finger_top = extent(polygon)
            if left <= finger_left and finger_right <= right and finger_bottom <= bottom and top <= finger_top:
                fingers.append(polygon)
        fingers.sort(key=lambda polygon: extent(polygon)[0])

        # Group neighbouring fingers of one poly region
        runs = []
        for finger in fingers:
            gate = holder(poly, centre(finger))
            if runs and runs[-1][0] == gate:
                runs[-1][1].append(finger)
            else:
                runs.append((gate, [finger]))

        # Pair each group's fingers from its left end
        units = []
        for _, run in runs:
            if len(run) % 2 and len(run) > 1:
                raise PictureError(f"{cell_name}: {len(run)} neighbouring gate fingers on one poly in the diffusion "
                                   f"at ({left:.3f}, {bottom:.3f}) um, which do not pair into units")
            if len(run) > 1:
                units += [unit(first, second, bottom, top) for first, second in zip(run[0::2], run[1::2])]
        if units:
            rows.append(units)

    if not rows:
        raise PictureError(f"{cell_name}: no unit of two gate fingers about a drain in {shown(gds)}")
    if not any(unit.net for row in rows for unit in row):
        raise PictureError(f"{cell_name}: no unit's drain reaches a labelled bus in {shown(gds)}")
    return rows


def row_names(count):
    """Names of count rows, the bottom one first."""
    if count == 1:
        return ["row"]
    if count == 2:
        return ["lower row", "upper row"]
    return [f"row {number} from the bottom" for number in range(1, count + 1)]


def unit_marks(cell, rows):
    """The marks of a traced cell: the boxes of its units on labelled buses, in um."""
    found = [{"label": unit.net, "box": list(unit.box)} for row in rows for unit in row if unit.net]
    unknown = sorted({mark["label"] for mark in found} - set(LAYOUT_PICTURE.MARKS))
    if unknown:
        raise PictureError(f"{cell}: the units on {', '.join(unknown)} have no mark; give each net a colour and "
                           f"shape in MARKS of scripts/layout_picture.py")
    return found


def picture_size(path):
    """Width and height of a PNG from its IHDR chunk."""
    data = path.read_bytes()
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def draw(python, cell, gds, out, found):
    """Render one cell to out with its marks; returns the count of marked units by label."""
    # Render into a scratch folder, so that a failed run leaves no partial picture
    with tempfile.TemporaryDirectory(prefix="cell_pictures_") as folder:
        drawn = Path(folder) / f"{cell}.png"
        command = [python, str(PICTURE), str(shown(gds)), cell, str(drawn)]
        if found:
            listed = Path(folder) / f"{cell}.marks.json"
            listed.write_text(json.dumps(found, indent=1))
            command += ["--marks", str(listed)]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0 or not drawn.is_file():
            said = (done.stderr.strip() or done.stdout.strip() or f"exit status {done.returncode}").splitlines()[-1]
            raise PictureError(f"rendering {cell} failed: {said}")
        shutil.move(drawn, out)
    return {label: sum(mark["label"] == label for mark in found) for label in LAYOUT_PICTURE.MARKS}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw doc/pictures/{cell}.png for the library's cells with KLayout")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: the laid-out [library] cells of the signoff files)")
    parser.add_argument("--layout", help=f"GDS of each cell, with {{cell}} (default {LAYOUT} in the repository)")
    parser.add_argument("--out", help=f"folder of the pictures (default {PICTURES} in the repository)")
    arguments = parser.parse_args(argv)
    try:
        # Check the renderer and every GDS before drawing any
        cells = arguments.cells or library_cells()
        python = klayout_python()
        pattern = arguments.layout or str(ROOT / LAYOUT)
        layouts = {cell: Path(pattern.format(cell=cell)) for cell in cells}
        missing = [str(path) for path in layouts.values() if not path.is_file()]
        if missing:
            raise PictureError(f"no GDS at {', '.join(missing)}; run make first")

        # Trace every cell's marks before drawing any
        found = {}
        for cell, gds in layouts.items():
            if cell.startswith(ARRAY_PREFIX):
                found[cell] = marks(cell, gds)
            elif cell in TRACED:
                rows = trace(cell, gds)
                for name, row in zip(row_names(len(rows)), rows):
                    order = " ".join(unit.net or UNLABELLED for unit in row)
                    note = f" ({UNLABELLED} on a bus without a label)" if any(not unit.net for unit in row) else ""
                    print(f"cell_pictures: {cell}: {name} {order}{note}", flush=True)
                found[cell] = unit_marks(cell, rows)
            else:
                found[cell] = []

        # Draw each cell
        folder = Path(arguments.out) if arguments.out else ROOT / PICTURES
        folder.mkdir(parents=True, exist_ok=True)
        for cell, gds in layouts.items():
            out = folder / f"{cell}.png"
            counts = draw(python, cell, gds, out, found[cell])
            width, height = picture_size(out)
            marked = f", marks {LAYOUT_PICTURE.legend(counts)}" if found[cell] else ""
            print(f"cell_pictures: {cell}: wrote {shown(out)} ({width}x{height} px, {out.stat().st_size / 1000:.1f} kB)"
                  f"{marked}", flush=True)
    except PictureError as error:
        print(f"cell_pictures: {error}", file=sys.stderr)
        return 1
    print(f"cell_pictures: {len(cells)} pictures in {shown(folder)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
