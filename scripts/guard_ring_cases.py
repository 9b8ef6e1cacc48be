#!/usr/bin/env python3
"""Guard-ring check cases, drawn as GDS into a folder."""

import argparse
from pathlib import Path

import gdstk

DIFF, TAP, NWELL, POLY = (65, 20), (65, 44), (64, 20), (66, 20)
LICON, LI1, NSDM, PSDM = (66, 44), (67, 20), (93, 44), (94, 20)
MET3, CAPM = (70, 20), (89, 44)
MCON, MET1, VIA, MET2 = (67, 44), (68, 20), (68, 44), (69, 20)

# Label purpose of a layer
LABEL = 5

# Ring and cut sizes, um
TAP_WIDTH = 0.41
CUT = 0.17
CUT_ENCLOSURE = 0.12
CUT_PITCH = 0.5
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.18
GATE_LENGTH = 0.15
POLY_EXTENSION = 0.13

# Holes of the nfet and pfet rings, um; the nfet hole's sides are whole multiples of the check's 0.25 um step
NFET_HOLE = (0.0, 0.0, 6.0, 4.0)
PFET_HOLE = (9.0, 0.0, 13.0, 4.0)

# Gap of the p+ ring's tap, um
OPENING = 0.5

# Hole of the MIM rings and the lower left corners of the four capm squares in it, um
MIM_HOLE = (0.0, 0.0, 8.0, 8.0)
CAPM_SIDE = 2.0
CAPM_CORNERS = ((1.0, 1.0), (5.0, 1.0), (1.0, 5.0), (5.0, 5.0))
MET3_ENCLOSURE = 0.14


def box(cell, layer, left, bottom, right, top):
    cell.add(gdstk.rectangle((left, bottom), (right, top), layer=layer[0], datatype=layer[1]))


def band(cell, layer, hole, width, outset=0.0):
    """A rectangular ring of the given width whose inner edge lies outset outside the hole."""
    left, bottom, right, top = hole[0] - outset, hole[1] - outset, hole[2] + outset, hole[3] + outset
    box(cell, layer, left - width, bottom - width, right + width, bottom)
    box(cell, layer, left - width, top, right + width, top + width)
    box(cell, layer, left - width, bottom, left, top)
    box(cell, layer, right, bottom, right + width, top)


def cuts(cell, start, end, fixed, horizontal):
    """A row of licon cuts filling start to end, the first and last cut flush with the ends."""
    count = int((end - start - CUT) // CUT_PITCH) + 1
    spread = (end - start - CUT) / (count - 1) if count > 1 else 0.0
    for number in range(count):
        near = round((start + number * spread) / 0.005) * 0.005
        if horizontal:
            box(cell, LICON, near, fixed, near + CUT, fixed + CUT)
        else:
            box(cell, LICON, fixed, near, fixed + CUT, near + CUT)


def ring(cell, hole, implant, gaps=None, bare=(), opening=None, li=True):
    """A tap ring around the hole with its implant, li1 and cuts.

    gaps maps a side (bottom or top) to the width of a stretch without cuts centred on that side;
    bare lists sides without any cut; opening removes that much tap from the middle of the top side.
    """
    gaps = gaps or {}
    left, bottom, right, top = hole
    outer_left, outer_right = left - TAP_WIDTH, right + TAP_WIDTH

    # Draw the tap, splitting the top side at the opening
    if opening:
        middle = (left + right) / 2
        box(cell, TAP, outer_left, bottom - TAP_WIDTH, outer_right, bottom)
        box(cell, TAP, outer_left, top, middle - opening / 2, top + TAP_WIDTH)
        box(cell, TAP, middle + opening / 2, top, outer_right, top + TAP_WIDTH)
        box(cell, TAP, outer_left, bottom, left, top)
        box(cell, TAP, right, bottom, outer_right, top)
    else:
        band(cell, TAP, hole, TAP_WIDTH)
    band(cell, implant, hole, TAP_WIDTH + 2 * IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE)
    if li:
        band(cell, LI1, hole, TAP_WIDTH)

    # Place the cuts of each side
    rows = {
        "bottom": (outer_left + CUT_ENCLOSURE, outer_right - CUT_ENCLOSURE, bottom - CUT_ENCLOSURE - CUT, True),
        "top": (outer_left + CUT_ENCLOSURE, outer_right - CUT_ENCLOSURE, top + CUT_ENCLOSURE, True),
        "left": (bottom + CUT_ENCLOSURE, top - CUT_ENCLOSURE, outer_left + CUT_ENCLOSURE, False),
        "right": (bottom + CUT_ENCLOSURE, top - CUT_ENCLOSURE, right + CUT_ENCLOSURE, False),
    }
    if opening:
        gaps = {**gaps, "top": opening + 2 * CUT_ENCLOSURE}
    for side, (start, end, fixed, horizontal) in rows.items():
        if side in bare:
            continue
        if side in gaps:
            middle = (left + right) / 2
            cuts(cell, start, middle - gaps[side] / 2, fixed, horizontal)
            cuts(cell, middle + gaps[side] / 2, end, fixed, horizontal)
        else:
            cuts(cell, start, end, fixed, horizontal)


def nfets(cell, left, bottom, gates=2):
    """Gates over one diffusion with nsdm, the diffusion's lower left corner at left, bottom."""
    width = 1.0 + 1.05 * gates
    box(cell, DIFF, left, bottom, left + width, bottom + 1.0)
    box(cell, NSDM, left - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE,
        left + width + IMPLANT_ENCLOSURE, bottom + 1.0 + IMPLANT_ENCLOSURE)
    for number in range(gates):
        gate = left + 0.45 + 1.05 * number
        box(cell, POLY, gate, bottom - POLY_EXTENSION, gate + GATE_LENGTH, bottom + 1.0 + POLY_EXTENSION)


def pfet(cell, left, bottom):
    """One gate over a diffusion with psdm, the diffusion's lower left corner at left, bottom."""
    box(cell, DIFF, left, bottom, left + 2.0, bottom + 1.0)
    box(cell, PSDM, left - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE,
        left + 2.0 + IMPLANT_ENCLOSURE, bottom + 1.0 + IMPLANT_ENCLOSURE)
    box(cell, POLY, left + 0.925, bottom - POLY_EXTENSION, left + 1.075, bottom + 1.0 + POLY_EXTENSION)


def well(cell, hole, outset):
    """An nwell over the hole and outset beyond it."""
    left, bottom, right, top = hole
    box(cell, NWELL, left - outset, bottom - outset, right + outset, top + outset)


def capms(cell):
    """Four capm squares, each over its met3 bottom plate."""
    for left, bottom in CAPM_CORNERS:
        right, top = left + CAPM_SIDE, bottom + CAPM_SIDE
        box(cell, MET3, left - MET3_ENCLOSURE, bottom - MET3_ENCLOSURE, right + MET3_ENCLOSURE, top + MET3_ENCLOSURE)
        box(cell, CAPM, left, bottom, right, top)


def devices(cell, pfets=True):
    nfets(cell, 1.45, 1.5)
    if pfets:
        well(cell, PFET_HOLE, TAP_WIDTH + WELL_ENCLOSURE)
        pfet(cell, 10.0, 1.5)


def present(cell):
    devices(cell)
    ring(cell, NFET_HOLE, PSDM)
    ring(cell, PFET_HOLE, NSDM)


def absent(cell):
    devices(cell)


def open_ring(cell):
    devices(cell)
    ring(cell, NFET_HOLE, PSDM, opening=OPENING)
    ring(cell, PFET_HOLE, NSDM)


def wrong_type(cell):
    """An n+ ring in an nwell band around the nfets, a p+ ring around the pfet's nwell."""
    devices(cell)
    ring(cell, NFET_HOLE, NSDM)
    band(cell, NWELL, NFET_HOLE, TAP_WIDTH + 2 * WELL_ENCLOSURE, -WELL_ENCLOSURE)
    outset = TAP_WIDTH + WELL_ENCLOSURE + 0.5
    left, bottom, right, top = PFET_HOLE
    ring(cell, (left - outset, bottom - outset, right + outset, top + outset), PSDM)


def bare_side(cell):
    devices(cell)
    ring(cell, NFET_HOLE, PSDM, bare=("right",))
    ring(cell, PFET_HOLE, NSDM)


def uncovered(cell):
    devices(cell)
    ring(cell, NFET_HOLE, PSDM, li=False)
    ring(cell, PFET_HOLE, NSDM)


def reach_within(cell):
    """Cut gaps of 1.97 um on the bottom side (0.992 um from the inner edge's midpoint) and 1 um on top."""
    devices(cell)
    ring(cell, NFET_HOLE, PSDM, gaps={"bottom": 1.97, "top": 1.0})
    ring(cell, PFET_HOLE, NSDM)


def reach_past(cell):
    """Cut gaps of 2 um on the bottom side (1.007 um from the inner edge's midpoint) and 1 um on top."""
    devices(cell)
    ring(cell, NFET_HOLE, PSDM, gaps={"bottom": 2.0, "top": 1.0})
    ring(cell, PFET_HOLE, NSDM)


def nfet_only(cell):
    devices(cell, pfets=False)
    ring(cell, NFET_HOLE, PSDM)


def two_rings(cell):
    """One nfet gate in each of two p+ rings."""
    nfets(cell, 1.45, 1.5, gates=1)
    ring(cell, (0.0, 0.0, 4.0, 4.0), PSDM)
    nfets(cell, 7.45, 1.5, gates=1)
    ring(cell, (6.0, 0.0, 10.0, 4.0), PSDM)


def mim_present(cell):
    capms(cell)
    ring(cell, MIM_HOLE, PSDM)


def mim_absent(cell):
    capms(cell)


def mim_open(cell):
    capms(cell)
    ring(cell, MIM_HOLE, PSDM, opening=OPENING)


def mim_wrong_type(cell):
    """An n+ ring in an nwell band around the capm squares."""
    capms(cell)
    ring(cell, MIM_HOLE, NSDM)
    band(cell, NWELL, MIM_HOLE, TAP_WIDTH + 2 * WELL_ENCLOSURE, -WELL_ENCLOSURE)


def gate_pad(cell, left, bottom, net, depth):
    """A poly pad on the gate of the pfet at left, bottom, taken up through depth cut layers (1: li1,
    2: met1, 3: met2) to a label of net on the last conductor."""
    gate = left + 1.0
    box(cell, POLY, gate - 0.2, bottom + 1.0 + POLY_EXTENSION, gate + 0.2, bottom + 1.8)
    layers = [(LICON, LI1), (MCON, MET1), (VIA, MET2)][:depth]
    for cut, conductor in layers:
        box(cell, cut, gate - 0.085, bottom + 1.36, gate + 0.085, bottom + 1.53)
        box(cell, conductor, gate - 0.2, bottom + 1.2, gate + 0.2, bottom + 1.7)
    cell.add(gdstk.Label(net, (gate, bottom + 1.45), layer=layers[-1][1][0], texttype=LABEL))


def gated(cell, ringed=True):
    """The pfet of the present case with its gate on INP through li1, met1 and met2, and a second pfet in a
    well of its own without a ring, its gate on BIAS through li1 and met1; a met1 shape labelled OTHER
    touches no gate."""
    well(cell, PFET_HOLE, TAP_WIDTH + WELL_ENCLOSURE)
    pfet(cell, 10.0, 1.5)
    gate_pad(cell, 10.0, 1.5, "INP", 3)
    if ringed:
        ring(cell, PFET_HOLE, NSDM)
    bias = (18.0, 0.0, 22.0, 4.0)
    well(cell, bias, WELL_ENCLOSURE)
    pfet(cell, 19.0, 1.5)
    gate_pad(cell, 19.0, 1.5, "BIAS", 2)
    box(cell, MET1, 15.0, 6.0, 16.0, 7.0)
    cell.add(gdstk.Label("OTHER", (15.5, 6.5), layer=MET1[0], texttype=LABEL))


def gated_present(cell):
    gated(cell)


def gated_absent(cell):
    gated(cell, ringed=False)


CASES = {
    "present": present,
    "absent": absent,
    "open": open_ring,
    "wrong_type": wrong_type,
    "bare_side": bare_side,
    "uncovered": uncovered,
    "reach_within": reach_within,
    "reach_past": reach_past,
    "nfet_only": nfet_only,
    "two_rings": two_rings,
    "mim_present": mim_present,
    "mim_absent": mim_absent,
    "mim_open": mim_open,
    "mim_wrong_type": mim_wrong_type,
    "gated_present": gated_present,
    "gated_absent": gated_absent,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder of the cases")
    arguments = parser.parse_args()
    directory = Path(arguments.out)
    directory.mkdir(parents=True, exist_ok=True)
    for case, draw in CASES.items():
        name = f"guard_ring_{case}"
        library = gdstk.Library(name)
        cell = library.new_cell(name)
        draw(cell)
        path = directory / f"{name}.gds"
        library.write_gds(str(path))
        print(f"guard_ring_cases: wrote {path}")


if __name__ == "__main__":
    main()
