"""Simple, cascode and replica-biased current mirrors."""

from midac.mos import KINDS, Row
from midac.rows import Block, assemble
from midac.shapes import LayoutError

STYLES = ("simple", "cascode", "replica")

RAILS = {"n": "VSS", "p": "VDD"}


def order(counts):
    """A palindrome of unit nets with equal centroids: the one net of odd count in the centre, pairs
    of units taken from the ends inwards, the nets in turn and every other round reversed (ABBA)."""
    if any(not isinstance(count, int) or count < 1 for count in counts.values()):
        raise LayoutError(f"each net needs a whole number of units, not {counts}")
    odd = [net for net, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise LayoutError(f"only one net may have an odd number of units, not {', '.join(odd)}")
    left, remaining, round_number = [], {net: count // 2 for net, count in counts.items()}, 0
    while any(remaining.values()):
        nets = [net for net in counts if remaining[net]]
        for net in (nets if round_number % 2 == 0 else nets[::-1]):
            left.append(net)
            remaining[net] -= 1
        round_number += 1
    return left + odd + left[::-1]


def unit_row(kind, width, length, units, drains, gate, rail, dummy_gate=None):
    """A row of two-finger units about their drains, sources on the rail shared between units, and a
    dummy finger at each end shorted to the rail, its gate on dummy_gate (the rail by default)."""
    dummy_gate = dummy_gate or rail
    terminals, gates = [rail, rail], [dummy_gate]
    for unit in units:
        terminals += [drains[unit], rail]
        gates += [gate, gate]
    terminals.append(rail)
    gates.append(dummy_gate)
    return Row(kind, width, length, terminals, gates, upper=gate)


def cascode_row(kind, width, length, groups, middles, drains, gate, rail):
    """Cascode units grouped by net, each group's units sharing their middle node, and dummy fingers
    with their gates on the rail: between groups, and at each end shorted to the end group's middle
    node, so that no dummy leaks from the rail into a branch."""
    terminals, gates = [middles[groups[0][0]]], [rail]
    for net, units in groups:
        terminals.append(middles[net])
        for _ in range(units):
            terminals += [drains[net], middles[net]]
            gates += [gate, gate]
        gates.append(rail)
    terminals.append(middles[groups[-1][0]])
    return Row(kind, width, length, terminals, gates, upper=gate)


def mirror(name, kind, width, length, outputs, style="simple", reference=1, guard_ring=True,
           cascode=None, replica=None, gate="VCMI", replica_well=False):
    """A mirror from IN to each output of outputs, a dict of output net and units; units are equal
    two-finger devices of width and length per finger, reference of them in the input branch.

    simple: the reference diode-connected. cascode: each branch under a cascode device of cascode =
    (kind, width, length) per finger with its gate on CASCODE, and the reference's bottom gate taken
    from IN above its cascode (wide swing). replica: the reference's drain, REPLICA, held by a replica
    device of replica = (kind, width, length, fingers) from REPLICA to IN with its gate on the port gate,
    so that it reaches the voltage that the device replicated gives the outputs' drains. With
    replica_well, a pfet replica sits in its own well on REPLICA, as a pair whose well is on its
    source; otherwise its bulk is the rail.
    """
    if kind not in KINDS:
        raise LayoutError(f"unknown device {kind!r}; the generator draws {', '.join(KINDS)}")
    if style not in STYLES:
        raise LayoutError(f"unknown mirror style {style!r}; use {', '.join(STYLES)}")
    if not outputs or "IN" in outputs:
        raise LayoutError("a mirror needs one output or more, none of them named IN")
    polarity = KINDS[kind]["polarity"]
    rail = RAILS[polarity]
    counts = {"IN": reference, **outputs}
    units = order(counts)
    ports = ["IN", *outputs, rail]
    own = {net: net for net in counts}

    if style == "simple":
        lower = Block(unit_row(kind, width, length, units, own, "IN", rail), rail, guard_ring)
        return assemble(name, lower, ports=ports, order=("IN", *outputs))

    if style == "cascode":
        if cascode is None:
            raise LayoutError("a cascode mirror needs cascode = (kind, width, length)")
        cascode_kind, cascode_width, cascode_length = cascode
        if KINDS.get(cascode_kind, {}).get("polarity") != polarity:
            raise LayoutError(f"the cascode {cascode_kind} is not of the mirror's polarity")
        middles = {net: f"MIDDLE_{net}" for net in counts}
        lower = Block(unit_row(kind, width, length, units, middles, "IN", rail), rail, guard_ring)
        nets = list(outputs)
        groups = [(net, outputs[net]) for net in nets[:len(nets) // 2]] + [("IN", reference)] + \
                 [(net, outputs[net]) for net in nets[len(nets) // 2:]]
        upper = Block(cascode_row(cascode_kind, cascode_width, cascode_length, groups, middles, own, "CASCODE", rail),
                      rail, guard_ring)
        return assemble(name, lower, upper, ports=[*ports, "CASCODE"], order=("IN", *outputs))

    if replica is None:
        raise LayoutError("a replica-biased mirror needs replica = (kind, width, length, fingers)")
    replica_kind, replica_width, replica_length, fingers = replica
    if KINDS.get(replica_kind, {}).get("polarity") != polarity:
        raise LayoutError(f"the replica {replica_kind} is not of the mirror's polarity")
    if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise LayoutError(f"the replica needs an even number of fingers, not {fingers!r}")
    if replica_well and polarity != "p":
        raise LayoutError("only a pfet replica can sit in a well of its own")
    bulk = "REPLICA" if replica_well else rail
    lower = Block(unit_row(kind, width, length, units, own | {"IN": "REPLICA"}, "IN", rail), rail, guard_ring)

    # Replica row: fingers about IN, dummy fingers shorted to REPLICA with their gates on the bulk
    replica_row = unit_row(replica_kind, replica_width, replica_length, ["IN"] * (fingers // 2), own, gate,
                           "REPLICA", dummy_gate=bulk)
    upper = Block(replica_row, bulk, guard_ring, bulk_to_channel=replica_well)
    return assemble(name, lower, upper, ports=[*ports, gate, "REPLICA"], order=("REPLICA", "IN", *outputs))
