"""Inverter, NAND2 and phase driver for the switches."""

from midac.mos import Row
from midac.rows import Block, assemble

NFET = "nfet_01v8"
PFET = "pfet_01v8"
LENGTH = 0.15


def inverter(name="inverter", nfet_width=2.0, pfet_width=4.0, guard_ring=True):
    """Two fingers a side: ports A Y VDD VSS."""
    nfet = Row(NFET, nfet_width, LENGTH, ["VSS", "Y", "VSS"], ["A", "A"])
    pfet = Row(PFET, pfet_width, LENGTH, ["VDD", "Y", "VDD"], ["A", "A"])
    return assemble(name, Block(nfet, "VSS", guard_ring), Block(pfet, "VDD", guard_ring),
                    ports=("A", "Y", "VDD", "VSS"))


def nand2(name="nand2", width=1.0, guard_ring=True):
    """Series nfets and parallel pfets: ports A B Y VDD VSS."""
    nfet = Row(NFET, width, LENGTH, ["VSS", "MID", "Y"], ["A", "B"], internal={"MID"})
    pfet = Row(PFET, width, LENGTH, ["VDD", "Y", "VDD"], ["A", "B"])
    return assemble(name, Block(nfet, "VSS", guard_ring), Block(pfet, "VDD", guard_ring),
                    ports=("A", "B", "Y", "VDD", "VSS"))


# Phase driver stages, left to right: nfet and pfet finger widths and counts, um
DRIVER_FIRST = (0.5, 1.0, 2)
DRIVER_SECOND = (1.0, 2.0, 2)
DRIVER_INPUT = (2.0, 4.0, 4)
DRIVER_MIDDLE = (1.5, 3.0, 4)
DRIVER_CLK = (4.0, 4.0, 2)
DRIVER_CLKB = (2.0, 4.0, 2)

# The pass gate that stands for the second inverter of the CLK path. Its width sets the skew between CLK
# and CLKB, and was chosen with the switch bench's deck on the extracted cells over the five corners: a
# finger of 0.75 um instead of 0.7 um took 3 ps from the skew at tt.
PASS_WIDTHS = (0.7, 1.4)


def stage(kind, width, fingers, gate, output, supply):
    """An inverter's row of one polarity: fingers sharing diffusion, the supply at both ends."""
    terminals = [supply if index % 2 == 0 else output for index in range(fingers + 1)]
    return Row(kind, width, LENGTH, terminals, [gate] * fingers)


def inverter_rows(sizes, gate, output):
    """The nfet and pfet rows of one inverter stage."""
    nfet_width, pfet_width, fingers = sizes
    return (stage(NFET, nfet_width, fingers, gate, output, "VSS"),
            stage(PFET, pfet_width, fingers, gate, output, "VDD"))


def phase_driver(name="phase_driver", guard_ring=True):
    """CLK and CLKB from one logic input, CLK the complement of A: ports A CLK CLKB VDD VSS.

    Two small inverters sharpen the decoder's slow edge, and an input inverter makes X. The CLK path
    inverts X twice more; the CLKB path passes X through a pass gate that is always on and inverts it
    once. Only the opening edge, CLK falling and CLKB rising, moves charge onto a held node, so the
    output stages are sized for it."""
    pass_gate = (Row(NFET, PASS_WIDTHS[0], LENGTH, ["X", "Z", "X"], ["VDD", "VDD"]),
                 Row(PFET, PASS_WIDTHS[1], LENGTH, ["X", "Z", "X"], ["VSS", "VSS"]))

    # Stages left to right, each an nfet row below and a pfet row above
    columns = [inverter_rows(DRIVER_FIRST, "A", "W1"), inverter_rows(DRIVER_SECOND, "W1", "W2"),
               inverter_rows(DRIVER_CLK, "Y", "CLK"), inverter_rows(DRIVER_MIDDLE, "X", "Y"),
               inverter_rows(DRIVER_INPUT, "W2", "X"), pass_gate, inverter_rows(DRIVER_CLKB, "Z", "CLKB")]
    nfets, pfets = zip(*columns)
    return assemble(name, Block(nfets, "VSS", guard_ring, bulk_to_channel=True),
                    Block(pfets, "VDD", guard_ring, bulk_to_channel=True),
                    ports=("A", "CLK", "CLKB", "VDD", "VSS"), order=("A", "W1", "W2", "X", "Y", "Z", "CLK", "CLKB"))
