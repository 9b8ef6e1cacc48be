"""Cells of the primitives library."""

from pathlib import Path

import gdstk

from midac import cap_array, diff_pair, logic, mirror, placer, switch
from midac.blocks import cmfb, ota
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
    "switch_nfet": ("the complementary switch's nfet fingers as two rows of half their width, for virtual-ground nodes",
                    single(lambda: switch.nfet_switch())),
    "inverter": ("nfet 2 x 2 um and pfet 2 x 4 um, the switch driver", single(lambda: logic.inverter())),
    "nand2": ("series nfets and parallel pfets of 1 um, for phase decoding", single(lambda: logic.nand2())),
    "phase_driver": ("CLK and CLKB from one logic input: an inverter path against a pass gate, 8 um output fingers",
                     single(lambda: logic.phase_driver())),
    "diff_pair": ("the OTA's input pair: LVT pfets of 8 x 25/1 um a side in ABBA units, in an n-well ring",
                  single(lambda: diff_pair.pair())),
    "mirror_tail": ("the OTA's tail, 10 uA to 40 uA: pfet units of 2 x 4/2 um, the reference's drain held by a "
                    "replica of the pair", single(lambda: mirror.mirror(
                        "mirror_tail", "pfet_01v8", 4.0, 2.0, {"OUT": 4}, style="replica",
                        replica=("pfet_01v8_lvt", 25.0, 1.0, 4), gate="VCMI", replica_well=True))),
    "mirror_tail_simple": ("the same units without the replica, for comparison",
                           single(lambda: mirror.mirror("mirror_tail_simple", "pfet_01v8", 4.0, 2.0, {"OUT": 4}))),
    "mirror_sinks": ("the OTA's folding sinks, 5 uA to 2 x 20 uA: nfet units of 2 x 2/2 um, the reference's drain "
                     "held by a replica of the folding cascode, 2 x 2/1 um", single(lambda: mirror.mirror(
                         "mirror_sinks", "nfet_01v8", 2.0, 2.0, {"OUTP": 4, "OUTN": 4}, style="replica",
                         replica=("nfet_01v8", 2.0, 1.0, 2), gate="CASCODE"))),
    "mirror_loads": ("the OTA's cascode loads, 10 uA to 2 x 20 uA: pfet units of 2 x 4/2 um under LVT "
                     "cascodes of 2 x 4/0.5 um", single(lambda: mirror.mirror(
                         "mirror_loads", "pfet_01v8", 4.0, 2.0, {"OUTP": 2, "OUTN": 2}, style="cascode",
                         cascode=("pfet_01v8_lvt", 4.0, 0.5)))),
    # Blocks of the filter, assembled from the cells above
    "ota": ("the folded-cascode OTA: the pair, tail, sinks and loads above, its common-mode control, folding "
            "cascodes and bias branches, in a column with a met3 channel on each side",
            lambda: ota.draw()[0]),
    "cmfb": ("the OTA's switched-capacitor common-mode feedback: 8 MIM units of 6.92 x 6.92 um in a p+ ring over "
             "8 complementary switches, the OUTN half the image of the OUTP half",
             lambda: cmfb.draw()),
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


def schematic_ports(name):
    """Ports of the cell's hand-written schematic, in their order."""
    path = ROOT / f"cells/{name}.spice"
    if not path.is_file():
        raise LayoutError(f"no schematic at {path}; the cells are drawn from the repository's cells/")
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            return words[2:]
    raise LayoutError(f"{path} holds no .subckt {name}")


def write(name, path):
    """Draw a library cell and write its GDS; returns its ports in the schematic's order."""
    library, top = draw(name)
    ports = schematic_ports(name)
    labels = {text.text for text in top.labels}
    if labels != set(ports):
        raise LayoutError(f"{name} is labelled {' '.join(sorted(labels))}, but its schematic has the ports "
                          f"{' '.join(ports)}")
    write_file(path, lambda file: library.write_gds(str(file)))
    return ports
