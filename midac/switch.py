"""Complementary and nfet switches."""

from midac.mos import Row
from midac.rows import Block, assemble
from midac.shapes import LayoutError

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
NFET_LENGTH = 0.15

# The least length that the kit models for pfet_01v8_lvt
PFET_LENGTH = 0.35

# Least main width of a complementary switch, um
LEAST_WIDTH = 3.0

# Dummy A, main, dummy B, main; each dummy is one finger, half the two main fingers
WITH_DUMMIES = (["A", "A", "B", "B", "A"], ["OFF", "ON", "OFF", "ON"])
BARE = (["A", "B", "A"], ["ON", "ON"])

# A held node moves by about 18 mV for each fF that it couples to one clock more than to the other.
# The two halves of a switch are drawn as each other's image with CLK and CLKB exchanged: the rows
# line up finger for finger, each has its own main gate's bar towards the channel, and the halves
# stack their buses in mirrored order, so that whatever couples A or B to one clock in one half
# couples it to the other clock in the other. Signal buses lie next to the rows, so that only the
# clock pads' drops cross them, and the clock jumpers pass the left end, away from the signals.
LOWER_ORDER = ("A", "B", "CLK", "CLKB")
UPPER_ORDER = ("A", "B", "CLKB", "CLK")
CLOCKS = ("CLK", "CLKB")

# Gate pads kept 1 um from the end terminals, whose straps run beside their drops
PAD_OFFSET = 1.0


def phase_gates(phases, on, off):
    """The gate net of each finger: on for a main finger, off for a dummy."""
    return [on if phase == "ON" else off for phase in phases]


def rows(width, dummies):
    """NMOS and PMOS rows; the nfet conducts on CLK and the pfet on CLKB, and each dummy takes the other phase."""
    if 2 * width < LEAST_WIDTH - 1e-9:
        raise LayoutError(f"a switch needs {LEAST_WIDTH} um of main width or more, not {2 * width:g} um")
    terminals, phases = WITH_DUMMIES if dummies else BARE
    nfet = Row(NFET, width, NFET_LENGTH, terminals, phase_gates(phases, "CLK", "CLKB"), upper="CLK", full_bars=True,
               drawn_length=PFET_LENGTH, pad_offset=PAD_OFFSET)
    pfet = Row(PFET, width, PFET_LENGTH, terminals, phase_gates(phases, "CLKB", "CLK"), upper="CLKB", full_bars=True,
               pad_offset=PAD_OFFSET)
    return nfet, pfet


def complementary(name="switch_complementary", width=1.5, dummies=True, guard_ring=True):
    """The complementary switch: ports A B CLK CLKB VDD VSS."""
    nfet, pfet = rows(width, dummies)
    return assemble(name, Block(nfet, "VSS", guard_ring), Block(pfet, "VDD", guard_ring),
                    ports=("A", "B", "CLK", "CLKB", "VDD", "VSS"), order=LOWER_ORDER, upper_order=UPPER_ORDER,
                    left=CLOCKS)


def nfet_switch(name="switch_nfet", width=0.75, guard_ring=True):
    """The nfet switch for virtual-ground nodes: ports A B CLK CLKB VSS.

    Two rows of half the complementary switch's finger width, the upper one with its dummies' bar
    towards the channel, so that it is the image of the lower one with CLK and CLKB exchanged."""
    terminals, phases = WITH_DUMMIES
    gates = phase_gates(phases, "CLK", "CLKB")
    if 4 * width < LEAST_WIDTH - 1e-9:
        raise LayoutError(f"an nfet switch needs {LEAST_WIDTH} um of main width or more, not {4 * width:g} um")
    lower = Row(NFET, width, NFET_LENGTH, terminals, gates, upper="CLK", full_bars=True, pad_offset=PAD_OFFSET)
    upper = Row(NFET, width, NFET_LENGTH, terminals, gates, upper="CLKB", full_bars=True, pad_offset=PAD_OFFSET)
    return assemble(name, Block(lower, "VSS", guard_ring), Block(upper, "VSS", guard_ring),
                    ports=("A", "B", "CLK", "CLKB", "VSS"), order=LOWER_ORDER, upper_order=UPPER_ORDER,
                    left=CLOCKS)
