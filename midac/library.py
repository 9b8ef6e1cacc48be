"""Cells of the primitives library."""

from pathlib import Path

import gdstk

from midac import cap_array, logic, placer, switch
from midac.shapes import LayoutError, write_file

ROOT = Path(__file__).resolve().parent.parent
PLACEMENT = ROOT / "cells/cap_array_6_14.placement"


def array(arrangement):
    """A 6/14 array of the committed placement, held to its hand-written schematic."""
    name = f"cap_array_6_14_{arrangement}"

    def draw():
        if not PLACEMENT.is_file():
            raise LayoutError(f"no placement at {PLACEMENT}; the arrays are drawn from the repository's cells/")
        rows = placer.read_placement(PLACEMENT, arrangement)
        library, _, _ = cap_array.draw(rows, name, ROOT / f"cells/{name}.spice")
        return library

    return draw


def single(make):
    """A library holding one drawn cell."""
    def draw():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(make())
        return library
    return draw


# Name, what it holds and how it is drawn
CELLS = {
    "cap_array_6_14_plain": ("6 C_A and 14 C_B units, A filling the first columns", array("plain")),
    "cap_array_6_14_symmetric": ("the same units, A in point-mirrored pairs about the centre", array("symmetric")),
    "cap_array_6_14_correlated": ("the same units, highest correlation off centroid", array("correlated")),
    "cap_array_6_14_centroid_correlated": ("the same units, highest correlation on a common centroid",
                                           array("centroid_correlated")),
    "switch_complementary": ("LVT nfet and pfet of 2 x 1.5 um, half-size dummies on both sides",
                             single(lambda: switch.complementary())),
    "switch_complementary_bare": ("the same main fingers without dummies, for comparison",
                                  single(lambda: switch.complementary("switch_complementary_bare", dummies=False))),
    "switch_nfet": ("the nfet row of the complementary switch, for virtual-ground nodes",
                    single(lambda: switch.nfet_switch())),
    "inverter": ("nfet 2 x 2 um and pfet 2 x 4 um, the switch driver", single(lambda: logic.inverter())),
    "nand2": ("series nfets and parallel pfets of 1 um, for phase decoding", single(lambda: logic.nand2())),
}


def draw(name):
    """Draw a library cell; returns its gdstk library and top cell."""
    if name not in CELLS:
        raise LayoutError(f"no cell {name!r}; the library has {', '.join(CELLS)}")
    library = CELLS[name][1]()
    top = [cell for cell in library.top_level() if cell.name == name]
    if len(top) != 1:
        raise LayoutError(f"the drawing of {name} has no top cell of that name")
    return library, top[0]


def write(name, path):
    """Draw a library cell and write its GDS; returns its port labels."""
    library, top = draw(name)
    write_file(path, lambda file: library.write_gds(str(file)))
    return sorted({text.text for text in top.labels})
