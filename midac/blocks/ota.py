"""Folded-cascode OTA from the primitives."""

import gdstk

from midac import diff_pair, guard_ring, mirror
from midac.blocks.channel import Channels, pins
from midac.mos import Row
from midac.resistor import Resistor
from midac.rows import Block, assemble
from midac.shapes import LayoutError, label, snap

NAME = "ota"
PORTS = ("INP", "INN", "OUTP", "OUTN", "CMC", "CMREF", "VCMI", "IREF", "VDD", "VSS")

# Space between sub-cells in the column, um
GAP = 2.0

# Halves: INP's drain folds into the OUTN branch, so INP, FOLDN and OUTN take the left channel, and
# their images INN, FOLDP and OUTP the right one at the same distances. The inputs lie next to the
# column, and a quiet trunk (VSS, VCMI) beyond the folding nodes keeps TAIL and CMC off the image trunks.
LEFT = ("INP", "OUTN", "FOLDN", "VSS", "TAIL", "LOADS_IN", "LOADS_CASCODE", "VDD")
RIGHT = ("INN", "OUTP", "FOLDP", "VCMI", "CMC", "CMREF", "FOLD_CASCODE", "IREF")


def folding():
    """Common-mode control sinks (8 x 2/2 um a side, ABBA) under the folding cascodes (4 x 4/1 um a side)."""
    control = mirror.unit_row("nfet_01v8", 2.0, 2.0, mirror.order({"FOLDN": 4, "FOLDP": 4}),
                              {"FOLDN": "FOLDN", "FOLDP": "FOLDP"}, "CMC", "VSS")
    cascodes = [Row("nfet_01v8", 4.0, 1.0, [fold, out, fold, out, fold], ["FOLD_CASCODE"] * 4)
                for fold, out in (("FOLDN", "OUTN"), ("FOLDP", "OUTP"))]
    return assemble("ota_folding", Block(control, "VSS"), Block(cascodes, "VSS"),
                    ports=("FOLDN", "FOLDP", "CMC", "OUTN", "OUTP", "FOLD_CASCODE", "VSS"),
                    order=("FOLDN", "CMC", "FOLDP"), upper_order=("OUTN", "OUTP", "FOLD_CASCODE", "FOLDN", "FOLDP"))


def bias():
    """Bias branches: the loads' and their cascode's nfet sinks off CMREF, the folding cascodes' pfet
    source off IREF's gate, and the loads' cascode gate from an LVT device in triode."""
    sinks = mirror.unit_row("nfet_01v8", 2.0, 2.0, ["LOADS_IN", "LOADS_CASCODE", "LOADS_IN"],
                            {"LOADS_IN": "LOADS_IN", "LOADS_CASCODE": "LOADS_CASCODE"}, "CMREF", "VSS")
    sources = [Row("pfet_01v8", 4.0, 2.0, ["VDD", "FOLD_CASCODE"], ["IREF"]),
               Row("pfet_01v8_lvt", 1.0, 1.5, ["VDD", "LOADS_TOP"], ["LOADS_CASCODE"]),
               Row("pfet_01v8_lvt", 4.0, 0.5, ["LOADS_TOP", "LOADS_CASCODE"], ["LOADS_CASCODE"])]
    return assemble("ota_bias", Block(sinks, "VSS"), Block(sources, "VDD"),
                    ports=("LOADS_IN", "CMREF", "LOADS_CASCODE", "IREF", "FOLD_CASCODE", "VDD", "VSS"),
                    order=("LOADS_IN", "CMREF", "LOADS_CASCODE"),
                    upper_order=("IREF", "LOADS_TOP", "FOLD_CASCODE", "LOADS_CASCODE"))


def resistor():
    """The sinks' reference resistor, 9 um of xhigh_po upright in a p+ ring: FOLD_CASCODE at its top,
    CMREF at its bottom."""
    cell = gdstk.Cell("ota_resistor")
    device = Resistor(9.0, vertical=True)
    bottom, top = device.draw(cell)
    guard_ring.draw(cell, device.extent(), "p+", "VSS")
    label(cell, "met1", "CMREF", bottom)
    label(cell, "met1", "FOLD_CASCODE", top)
    return cell


def tail():
    return mirror.mirror("mirror_tail", "pfet_01v8", 4.0, 2.0, {"OUT": 4}, style="replica",
                         replica=("pfet_01v8_lvt", 25.0, 1.0, 4), gate="VCMI", replica_well=True)


def sinks():
    return mirror.mirror("mirror_sinks", "nfet_01v8", 2.0, 2.0, {"OUTP": 4, "OUTN": 4}, style="replica",
                         replica=("nfet_01v8", 2.0, 1.0, 2), gate="CASCODE")


def loads():
    return mirror.mirror("mirror_loads", "pfet_01v8", 4.0, 2.0, {"OUTP": 2, "OUTN": 2}, style="cascode",
                         cascode=("pfet_01v8_lvt", 4.0, 0.5))


def column(pair_guard_ring=True):
    """Sub-cells from the bottom up, each with the block's net of each of its ports."""
    return [
        (resistor(), {"CMREF": "CMREF", "FOLD_CASCODE": "FOLD_CASCODE", "VSS": "VSS"}),
        (bias(), {"LOADS_IN": "LOADS_IN", "CMREF": "CMREF", "LOADS_CASCODE": "LOADS_CASCODE", "IREF": "IREF",
                  "FOLD_CASCODE": "FOLD_CASCODE", "VDD": "VDD", "VSS": "VSS"}),
        (sinks(), {"IN": "CMREF", "OUTP": "FOLDP", "OUTN": "FOLDN", "CASCODE": "FOLD_CASCODE", "REPLICA": None,
                   "VSS": "VSS"}),
        (folding(), {"FOLDN": "FOLDN", "FOLDP": "FOLDP", "CMC": "CMC", "OUTN": "OUTN", "OUTP": "OUTP",
                     "FOLD_CASCODE": "FOLD_CASCODE", "VSS": "VSS"}),
        (loads(), {"IN": "LOADS_IN", "OUTP": "OUTP", "OUTN": "OUTN", "CASCODE": "LOADS_CASCODE", "VDD": "VDD"}),
        (diff_pair.pair(guard_ring=pair_guard_ring), {"INP": "INP", "INN": "INN", "DP": "FOLDN", "DN": "FOLDP",
                                                      "TAIL": "TAIL", "WELL": "TAIL"}),
        (tail(), {"IN": "IREF", "OUT": "TAIL", "VCMI": "VCMI", "REPLICA": None, "VDD": "VDD"}),
    ]


def draw(name=NAME, pair_guard_ring=True):
    """The OTA of cells/ota.spice: a column of sub-cells centred on the input pair's axis, with met3
    trunks in a channel on each side. Returns the library and its top cell."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(name)
    library.add(top)
    channels = Channels({net: "left" for net in LEFT} | {net: "right" for net in RIGHT},
                        {"left": LEFT, "right": RIGHT})

    # Stack the sub-cells, each centred on x = 0
    y, edges = 0.0, [0.0, 0.0]
    for cell, nets in column(pair_guard_ring):
        if any(other.name == cell.name for other in library.cells):
            raise LayoutError(f"two sub-cells of {name} are named {cell.name}")
        library.add(cell)
        (left, bottom), (right, upper) = cell.bounding_box()
        dx, dy = snap(-(left + right) / 2), snap(y - bottom)
        top.add(gdstk.Reference(cell, (dx, dy)))
        for pin in pins(cell, nets, dx, dy):
            channels.add(pin)
        edges = [min(edges[0], left + dx), max(edges[1], right + dx)]
        y = snap(upper + dy + GAP)
    channels.draw(top, edges, snap(y - GAP), PORTS)
    return library, top
