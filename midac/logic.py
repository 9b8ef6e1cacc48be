"""Inverter and NAND2 for switch drivers."""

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
