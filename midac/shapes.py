"""Rectangles, cut arrays and labels on the grid."""

import math
import re
from pathlib import Path

import gdstk

from midac import tech


class LayoutError(ValueError):
    """A size or placement that the kit's rules refuse."""


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / tech.GRID) * tech.GRID, 3)


def on_grid(value):
    return abs(value / tech.GRID - round(value / tech.GRID)) < 1e-6


def check_size(what, value, least):
    """Refuse a size that is off the grid or under the kit's minimum."""
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise LayoutError(f"{what} must be a number of um, not {value!r}")
    if not on_grid(value):
        raise LayoutError(f"{what} of {value} um is not on the {tech.GRID * 1000:g} nm grid")
    if value < least - 1e-9:
        raise LayoutError(f"{what} of {value} um is under the kit's minimum of {least} um")
    return snap(value)


def check_name(name):
    """Refuse a cell name that SPICE and LVS cannot carry: it starts with a letter and holds letters, digits and _."""
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise LayoutError(f"a cell name starts with a letter and holds only letters, digits and _, not {name!r}")
    return name


def check_output(path):
    """Refuse a folder given as the file to write."""
    path = Path(path)
    if path.is_dir():
        raise LayoutError(f"{path} is a folder; give the file to write")
    return path


def write_file(path, writer):
    """Make the folder of path and call writer(path); a folder as path, or a failed write, is refused."""
    path = check_output(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        # Open the file here first, because gdstk reports a file that it cannot open on stderr of its own
        path.open("wb").close()
        writer(path)
    except OSError as error:
        raise LayoutError(f"cannot write {path}: {error.strerror or error}") from None
    return path


class Box:
    """An axis-aligned rectangle in um, snapped to the grid."""

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = snap(left), snap(bottom), snap(right), snap(top)
        if self.right <= self.left or self.top <= self.bottom:
            raise LayoutError(f"empty box ({left}, {bottom}) to ({right}, {top})")

    @classmethod
    def centred(cls, x, y, width, height):
        return cls(x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    @property
    def width(self):
        return round(self.right - self.left, 3)

    @property
    def height(self):
        return round(self.top - self.bottom, 3)

    @property
    def centre(self):
        return (self.left + self.right) / 2, (self.bottom + self.top) / 2

    def grown(self, margin):
        return Box(self.left - margin, self.bottom - margin, self.right + margin, self.top + margin)

    def __repr__(self):
        return f"Box({self.left}, {self.bottom}, {self.right}, {self.top})"


def rect(cell, name, box):
    """Draw box on a drawn layer, refusing a width under the layer's minimum."""
    least = tech.MIN_WIDTH.get(name, 0)
    if min(box.width, box.height) < least - 1e-9:
        raise LayoutError(f"{name} shape {box} is narrower than the kit's minimum of {least} um")
    gdstk_layer, datatype = tech.layer(name)
    cell.add(gdstk.rectangle((box.left, box.bottom), (box.right, box.top), layer=gdstk_layer, datatype=datatype))
    return box


def cut_array(cell, cut, box):
    """Fill box with cuts of the least size and spacing, centred; returns the cuts' bounding box."""
    rule = tech.CUTS[cut]
    size, pitch = rule["size"], rule["size"] + rule["space"]
    if box.width < size - 1e-9 or box.height < size - 1e-9:
        raise LayoutError(f"{box} cannot hold a {cut} cut of {size} um")
    columns = int((box.width - size) / pitch + 1e-6) + 1
    rows = int((box.height - size) / pitch + 1e-6) + 1
    span_x, span_y = (columns - 1) * pitch + size, (rows - 1) * pitch + size
    left, bottom = snap(box.centre[0] - span_x / 2), snap(box.centre[1] - span_y / 2)
    gdstk_layer, datatype = tech.layer(cut)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            cell.add(gdstk.rectangle((x, y), (x + size, y + size), layer=gdstk_layer, datatype=datatype))
    return Box(left, bottom, left + span_x, bottom + span_y)


def cut(cell, name, x, y):
    """One cut of the least size centred on (x, y)."""
    size = tech.CUTS[name]["size"]
    return cut_array(cell, name, Box.centred(x, y, size, size))


def label(cell, name, text, box):
    """Mark a port: a pin shape over box and a label at its centre, both on the metal's purposes."""
    pin_layer, pin_type = tech.layer(name, tech.PIN)
    text_layer, text_type = tech.layer(name, tech.LABEL)
    cell.add(gdstk.rectangle((box.left, box.bottom), (box.right, box.top), layer=pin_layer, datatype=pin_type))
    x, y = box.centre
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=text_layer, texttype=text_type))
