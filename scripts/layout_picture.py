"""Layout picture of one cell."""

import argparse
import json
import math
import os
import sys
import zlib
from pathlib import Path

NAME = "scripts/layout_picture.py"
KIT_LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Drawn layers a designer reads in these cells, by GDS layer and datatype
SHOWN = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "capm": (89, 44), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20),
}

# Picture size and look: the least longer and shorter sides, and the cap on the longer side, in pixels
LONGER_SIDE = 800
SHORTER_SIDE = 480
LONGEST_SIDE = 2400
MARGIN = 0.04
BACKGROUND = "#000000"

# Marks of units by label, colour and shape: the arrays' C_A and C_B units, and the drains' nets of the
# mirrors and the pair. Colours are of the Okabe-Ito palette, and no two labels share both colour and shape.
MARKS = {
    "A": (0xD55E00, "square"),
    "B": (0x56B4E9, "diamond"),
    "OUT": (0x009E73, "triangle"),
    "OUTP": (0xD55E00, "triangle"),
    "OUTN": (0x56B4E9, "cross"),
    "DP": (0xE69F00, "square"),
    "DN": (0x56B4E9, "triangle"),
    "IN": (0xF0E442, "octagon"),
    "REPLICA": (0xCC79A7, "square"),
}
BAND = 0.06
CORE = 0.4


class PictureError(Exception):
    """A picture that cannot be drawn."""


def lyp_path(given):
    """The layer properties file: the one given, or the kit's under $PDK_ROOT."""
    if given is not None:
        path = Path(given)
    elif os.environ.get("PDK_ROOT"):
        path = Path(os.environ["PDK_ROOT"]) / KIT_LAYERS
    else:
        raise PictureError("PDK_ROOT is not set and no --lyp was given; the kit's layer properties cannot be found")
    if not path.is_file():
        raise PictureError(f"no layer properties file at {path}")
    return path


def read_marks(path):
    """Boxes of a marks file: a list of {"label": a label of MARKS, "box": [left, bottom, right, top]} in um."""
    try:
        entries = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PictureError(f"cannot read marks {path}: {error}") from error
    if not isinstance(entries, list):
        raise PictureError(f"marks {path} is not a list of marks")
    if not entries:
        raise PictureError(f"marks {path} holds no marks")
    marks = []
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            raise PictureError(f"marks {path}: entry {number} is not an object with a label and a box")
        if entry.get("label") not in MARKS:
            raise PictureError(f"marks {path}: entry {number} has the label {entry.get('label')!r}, which has no mark; "
                               f"the marked labels are {', '.join(MARKS)}")
        box = entry.get("box")
        if not isinstance(box, list) or len(box) != 4 or \
                not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in box):
            raise PictureError(f"marks {path}: entry {number} has no box of four numbers in um")
        left, bottom, right, top = box
        if right <= left or top <= bottom:
            raise PictureError(f"marks {path}: entry {number} has an empty box")
        marks.append((entry["label"], (left, bottom, right, top)))
    return marks


def legend(counts):
    """Each marked label with its colour, shape and count of units, in the order of MARKS."""
    return ", ".join(f"{label} #{colour:06x} {shape} on {counts[label]} unit{'' if counts[label] == 1 else 's'}"
                     for label, (colour, shape) in MARKS.items() if counts.get(label))


def patch_points(shape, x, y, half):
    """Corners of a patch of the shape centred on (x, y), within a square of side 2 half."""
    if shape == "square":
        return [(x - half, y - half), (x + half, y - half), (x + half, y + half), (x - half, y + half)]
    if shape == "diamond":
        return [(x - half, y), (x, y - half), (x + half, y), (x, y + half)]
    if shape == "triangle":
        return [(x - half, y - half), (x + half, y - half), (x, y + half)]
    if shape == "octagon":
        return [(x + half * math.cos(angle), y + half * math.sin(angle))
                for angle in (math.pi / 8 + step * math.pi / 4 for step in range(8))]
    if shape == "cross":
        arm = half / 3
        return [(x - arm, y - half), (x + arm, y - half), (x + arm, y - arm), (x + half, y - arm),
                (x + half, y + arm), (x + arm, y + arm), (x + arm, y + half), (x - arm, y + half),
                (x - arm, y + arm), (x - half, y + arm), (x - half, y - arm), (x - arm, y - arm)]
    raise PictureError(f"no mark shape {shape!r}")


def mark_shapes(database, label, box):
    """A band along the box's edge and a centre patch of the label's shape."""
    left, bottom, right, top = box
    side = min(right - left, top - bottom)
    outer = database.DBox(left, bottom, right, top)
    band = database.DPolygon(outer)
    band.insert_hole(outer.enlarged(-BAND * side, -BAND * side))
    half, x, y = CORE * side / 2, (left + right) / 2, (bottom + top) / 2
    shape = MARKS[label][1]
    if shape == "square":
        patch = database.DPolygon(database.DBox(x - half, y - half, x + half, y + half))
    else:
        patch = database.DPolygon([database.DPoint(px, py) for px, py in patch_points(shape, x, y, half)])
    return band, patch


def frame(box, width, height):
    """The viewed box in um, the cell's box with a margin and stretched to the picture's aspect."""
    left, bottom, right, top = box
    extra = MARGIN * max(right - left, top - bottom)
    left, bottom, right, top = left - extra, bottom - extra, right + extra, top + extra
    x, y = (left + right) / 2, (bottom + top) / 2
    if width >= height:
        half_width, half_height = (right - left) / 2, (right - left) / 2 * height / width
    else:
        half_width, half_height = (top - bottom) / 2 * width / height, (top - bottom) / 2
    return x - half_width, y - half_height, x + half_width, y + half_height


def size(box):
    """Picture width and height in pixels, of the aspect of the cell with its margin: the longer side
    LONGER_SIDE or more, grown until the shorter side is SHORTER_SIDE, but never past LONGEST_SIDE."""
    left, bottom, right, top = box
    extra = 2 * MARGIN * max(right - left, top - bottom)
    width, height = right - left + extra, top - bottom + extra
    longer, shorter = max(width, height), min(width, height)
    # Round up less a hair, so that float error at an exact aspect adds no pixel
    pixels = min(LONGEST_SIDE, max(LONGER_SIDE, math.ceil(SHORTER_SIDE * longer / shorter - 1e-6)))
    if width >= height:
        return pixels, max(1, round(pixels * height / width))
    return max(1, round(pixels * width / height)), pixels


def add_comment(path, text):
    """Insert a tEXt chunk with keyword Comment after the IHDR chunk; the rest stays as written."""
    data = path.read_bytes()
    # The signature takes 8 bytes and IHDR 25: length, type, 13 bytes of data and CRC
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise PictureError(f"{path} is not a PNG file with an IHDR chunk")
    body = b"tEXt" + b"Comment\0" + text.encode("latin-1")
    chunk = (len(body) - 4).to_bytes(4, "big") + body + zlib.crc32(body).to_bytes(4, "big")
    path.write_bytes(data[:33] + chunk + data[33:])


def draw(gds, cell_name, out, lyp, marks):
    """Render the cell with the shown layers and the marks on top; returns the Comment text."""
    # Import klayout only here, so that the project's Python, which lacks it, can still read the constants above
    try:
        import klayout
        import klayout.db as database
        import klayout.lay as view_module
    except ImportError as error:
        raise PictureError(f"no klayout module in {sys.executable}: {error}") from error

    # Load the layout and pick the cell
    view = view_module.LayoutView()
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"cannot read {gds} as a layout: {str(error).splitlines()[0]}") from error
    cellview = view.cellview(index)
    layout = cellview.layout()
    cell = layout.cell(cell_name) if layout.has_cell(cell_name) else None
    if cell is None:
        raise PictureError(f"{gds} has no cell {cell_name}")
    cellview.cell = cell
    box = cell.dbbox()
    if box.empty():
        raise PictureError(f"cell {cell_name} of {gds} is empty")
    box = (box.left, box.bottom, box.right, box.top)

    # Show only the designer's layers of the kit's properties
    view.load_layer_props(str(lyp), index, False)
    shown = set(SHOWN.values())
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in shown

    # Draw the marks on named layers after the others, which puts them on top
    counts = {label: sum(mark_label == label for mark_label, _ in marks) for label in MARKS}
    for label, (colour, _) in MARKS.items():
        if not counts[label]:
            continue
        layer = layout.layer(database.LayerInfo(f"mark_{label}"))
        shapes = cell.shapes(layer)
        for mark_label, mark_box in marks:
            if mark_label == label:
                for shape in mark_shapes(database, label, mark_box):
                    shapes.insert(shape)
        node = view_module.LayerPropertiesNode()
        node.source = f"mark_{label}@{index + 1}"
        node.name = f"mark {label}"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)

    # Hide text, grid and cell frames, so that no font enters the picture
    for name, value in (("background-color", BACKGROUND), ("grid-visible", "false"), ("text-visible", "false"),
                        ("inst-visible", "false"), ("markers-visible", "false")):
        view.set_config(name, value)
    view.max_hier()

    # Render at one sample a pixel, which keeps the marks' colours exact
    width, height = size(box)
    left, bottom, right, top = frame(box, width, height)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, height, 1, 1, 1, database.DBox(left, bottom, right, top), False)
    if not out.is_file():
        raise PictureError(f"KLayout wrote no picture to {out}")
    text = (f"{NAME} (KLayout {klayout.__version__}) drew cell {cell_name} of {gds}, {width}x{height} px over "
            f"({left:.4f}, {bottom:.4f}) to ({right:.4f}, {top:.4f}) um")
    if marks:
        text += "; marks " + legend(counts)
    add_comment(out, text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render one cell of a GDS to a PNG picture with KLayout")
    parser.add_argument("gds", help="the GDS file")
    parser.add_argument("cell", help="the cell to draw")
    parser.add_argument("out", help="the PNG to write")
    parser.add_argument("--marks", help=f"JSON list of {{label: one of {', '.join(MARKS)}, "
                                         f"box: [left, bottom, right, top] in um}}")
    parser.add_argument("--lyp", help=f"layer properties (default $PDK_ROOT/{KIT_LAYERS})")
    arguments = parser.parse_args(argv)
    try:
        gds = Path(arguments.gds)
        if not gds.is_file():
            raise PictureError(f"no GDS at {gds}")
        lyp = lyp_path(arguments.lyp)
        marks = read_marks(arguments.marks) if arguments.marks else []
        text = draw(gds, arguments.cell, Path(arguments.out), lyp, marks)
    except PictureError as error:
        print(f"layout_picture: {error}", file=sys.stderr)
        return 1
    print(f"layout_picture: {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
