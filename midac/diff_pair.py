"""Common-centroid differential pair."""

from midac.mos import Row
from midac.rows import Block, assemble
from midac.shapes import LayoutError

KIND = "pfet_01v8_lvt"

# Buses from the row up: drains apart with the tail between them, then the gates
ORDER = ("DP", "TAIL", "DN", "INP", "INN")

PORTS = ("INP", "INN", "DP", "DN", "TAIL", "WELL")


def pattern(units):
    """Unit order along the row, A for INP and B for INN: ABBA repeated, so both centroids fall on
    the row's middle."""
    if not isinstance(units, int) or units < 2 or units % 2:
        raise LayoutError(f"a common-centroid pair needs an even number of units a side, not {units!r}")
    return "ABBA" * (units // 2)


def row(kind=KIND, width=25.0, length=1.0, units=4):
    """One row: each unit two fingers about its drain, sources shared between units, and one dummy
    finger at each end with its gate and outer diffusion on the well."""
    terminals, gates = ["WELL", "TAIL"], ["WELL"]
    for unit in pattern(units):
        terminals += ["DP" if unit == "A" else "DN", "TAIL"]
        gates += ["INP" if unit == "A" else "INN"] * 2
    terminals.append("WELL")
    gates.append("WELL")
    return Row(kind, width, length, terminals, gates, upper="INP", tied={"WELL"})


def pair(name="diff_pair", kind=KIND, width=25.0, length=1.0, units=4, guard_ring=True):
    """The pair in an n-well ring on WELL: ports INP INN DP DN TAIL WELL. DP is the drain of the INP
    device. units is the number of two-finger units a side."""
    return assemble(name, Block(row(kind, width, length, units), "WELL", guard_ring), ports=PORTS, order=ORDER)
