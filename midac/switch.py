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

# Clock buses next to the rows and signal buses in the middle, so that each signal wire crosses
# or runs beside both clocks alike; their coupling to a held node moves it by about 18 mV a fF.
ORDER = ("CLK", "CLKB", "A", "B")

# Dummy A, main, dummy B, main; each dummy is one finger, half the two main fingers
WITH_DUMMIES = (["A", "A", "B", "B", "A"], ["OFF", "ON", "OFF", "ON"])
BARE = (["A", "B", "A"], ["ON", "ON"])


UPPER = "CLKB"
NFET_UPPER = "CLK"


def rows(width, dummies):
    """NMOS and PMOS rows; the nfet conducts on CLK and the pfet on CLKB, and each dummy takes the other phase."""
    if 2 * width < LEAST_WIDTH - 1e-9:
        raise LayoutError(f"a switch needs {LEAST_WIDTH} um of main width or more, not {2 * width:g} um")
    terminals, phases = WITH_DUMMIES if dummies else BARE
    nfet = Row(NFET, width, NFET_LENGTH, terminals, [{"ON": "CLK", "OFF": "CLKB"}[phase] for phase in phases],
               upper=NFET_UPPER)
    pfet = Row(PFET, width, PFET_LENGTH, terminals, [{"ON": "CLKB", "OFF": "CLK"}[phase] for phase in phases],
               upper=UPPER)
    return nfet, pfet


def complementary(name="switch_complementary", width=1.5, dummies=True, guard_ring=True):
    """The complementary switch: ports A B CLK CLKB VDD VSS."""
    nfet, pfet = rows(width, dummies)
    return assemble(name, Block(nfet, "VSS", guard_ring), Block(pfet, "VDD", guard_ring),
                    ports=("A", "B", "CLK", "CLKB", "VDD", "VSS"), order=ORDER)


def nfet_switch(name="switch_nfet", width=1.5, guard_ring=True):
    """The nfet switch for virtual-ground nodes: ports A B CLK CLKB VSS."""
    nfet, _ = rows(width, True)
    return assemble(name, Block(nfet, "VSS", guard_ring), ports=("A", "B", "CLK", "CLKB", "VSS"), order=ORDER)
