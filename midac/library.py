"""Cells of the primitives library."""

import gdstk

from midac import logic, switch
from midac.shapes import LayoutError, write_file

CELLS = {
    "switch_complementary": lambda: switch.complementary(),
    "switch_complementary_bare": lambda: switch.complementary("switch_complementary_bare", dummies=False),
    "switch_nfet": lambda: switch.nfet_switch(),
    "inverter": lambda: logic.inverter(),
    "nand2": lambda: logic.nand2(),
}


def write(name, path):
    """Draw a library cell and write its GDS; returns its port labels."""
    if name not in CELLS:
        raise LayoutError(f"no cell {name!r}; the library has {', '.join(CELLS)}")
    cell = CELLS[name]()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    write_file(path, lambda file: library.write_gds(str(file)))
    return sorted({text.text for text in cell.labels})
