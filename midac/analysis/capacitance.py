"""Capacitance between nets of an extracted netlist."""

import re
from collections import defaultdict
from pathlib import Path

from midac.analysis.figures import text_of
from midac.mimcap import model_capacitance_ff

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_01v8(?:_lvt)?")
POLY_RESISTOR = re.compile(r"sky130_fd_pr__res_x?high_po(?:_\d+p\d+)?")

# SPICE scale suffixes; F is femto, as in ngspice
SUFFIXES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([A-Za-z]*)")


class CapacitanceError(Exception):
    """A netlist that cannot be read, or a capacitance that it does not hold."""


def number(word, where):
    """The value of a SPICE number with an optional scale suffix."""
    found = NUMBER.fullmatch(word)
    if not found:
        raise CapacitanceError(f"{where}: '{word}' is not a number")
    suffix = found[2].lower()
    if suffix not in SUFFIXES:
        raise CapacitanceError(f"{where}: '{word}' has the unknown unit suffix '{found[2]}'")
    return float(found[1]) * SUFFIXES[suffix]


class Netlist:
    """Capacitance by net pair, in fF, of one flat subcircuit."""

    def __init__(self, name, ports, pairs, resistors):
        self.name = name
        self.ports = ports
        self.pairs = pairs
        self.resistors = resistors

    def capacitance_ff(self, first, second):
        """Total capacitance between two nets; a pair with none, or a net split by resistors, is an error."""
        nets = frozenset((first.upper(), second.upper()))
        if len(nets) != 2:
            raise CapacitanceError(f"{self.name}: {first} and {second} are one net")
        split = sorted(nets & self.resistors)
        if split:
            raise CapacitanceError(f"{self.name}: {', '.join(split)} has resistors on it, so its capacitance is spread "
                                   "over pieces that this reader does not join")
        total = self.pairs.get(nets, 0.0)
        if total <= 0:
            raise CapacitanceError(f"{self.name} holds no capacitance between {first} and {second}")
        return total


def read(path, cell=None, corner="nom"):
    """Read the flat subcircuit cell (or the only one) of a netlist; MIM units by the kit's formula at a corner."""
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"the netlist {path} does not exist")
    lines = []
    for line_number, line in enumerate(text_of(path, CapacitanceError).splitlines(), 1):
        line = re.split(r"\s\$\s|;", line)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        elif line and not line.startswith("*"):
            lines.append((line_number, line))

    circuits, inside = {}, None
    for line_number, line in lines:
        where = f"{path}:{line_number}"
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if inside is not None or len(fields) < 2:
                raise CapacitanceError(f"{where}: a .subckt inside another, or without a name; give a flat netlist")
            inside = fields[1]
            circuits[inside.lower()] = {"name": inside, "ports": fields[2:], "elements": []}
        elif keyword == ".ends":
            if inside is None:
                raise CapacitanceError(f"{where}: .ends without a .subckt")
            inside = None
        elif keyword in (".end", ".global"):
            continue
        elif inside is None:
            raise CapacitanceError(f"{where}: '{line}' stands outside a .subckt")
        else:
            circuits[inside.lower()]["elements"].append((where, fields))
    if inside is not None:
        raise CapacitanceError(f"{path}: .subckt {inside} has no .ends")

    if cell is None:
        if len(circuits) != 1:
            raise CapacitanceError(f"{path} holds {len(circuits)} subcircuits; name the cell to read")
        circuit = next(iter(circuits.values()))
    elif cell.lower() in circuits:
        circuit = circuits[cell.lower()]
    else:
        raise CapacitanceError(f"{path} has no subcircuit {cell}")
    return _sum(circuit, corner)


def _sum(circuit, corner):
    pairs, resistors = defaultdict(float), set()
    for where, fields in circuit["elements"]:
        kind = fields[0][0].upper()
        nets = frozenset(net.upper() for net in fields[1:3])
        if kind == "C" and len(fields) == 4:
            pairs[nets] += number(fields[3], where) * 1e15
        elif kind == "X" and len(fields) >= 4 and fields[3].lower() == MIM_MODEL:
            pairs[nets] += _mim_ff(fields[4:], where, corner)
        elif kind == "X" and len(fields) >= 6 and MOSFET.fullmatch(fields[5].lower()):
            # The models hold a device's own capacitance; the netlist's capacitors are the wiring's
            continue
        elif kind == "X" and len(fields) >= 5 and POLY_RESISTOR.fullmatch(fields[4].lower()):
            # Its body's capacitance to the substrate is the model's too
            continue
        elif kind == "R" and len(fields) == 4:
            number(fields[3], where)
            resistors.update(nets)
        else:
            raise CapacitanceError(f"{where}: cannot read '{' '.join(fields)}'")
    return Netlist(circuit["name"], circuit["ports"], dict(pairs), resistors)


def _mim_ff(words, where, corner):
    """One MIM instance: w and l in um, as the kit's scale of 1e-6 reads them, times its instance multiplier m."""
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in ("w", "l", "m") or key in values:
            raise CapacitanceError(f"{where}: cannot read the MIM parameter '{word}'; only w, l and m are read")
        values[key] = value
    if "w" not in values or "l" not in values:
        raise CapacitanceError(f"{where}: the MIM unit needs both w and l")
    sides = []
    for key in ("w", "l"):
        found = NUMBER.fullmatch(values[key])
        if not found or found[2]:
            raise CapacitanceError(f"{where}: give the MIM's {key} in um without a suffix, not '{values[key]}'")
        sides.append(float(found[1]))
    count = number(values.get("m", "1"), where)
    if count != int(count) or count < 1:
        raise CapacitanceError(f"{where}: the MIM multiplier must be a whole number of units, not {values['m']}")
    return count * model_capacitance_ff(*sides, corner)


def array_ratio(netlist, units_a, units_b):
    """C_A, C_B and 100 ((C_A/C_B)/(N_A/N_B) - 1) of an array netlist with the ports TOP_A BOTTOM_A TOP_B BOTTOM_B."""
    capacitance_a = netlist.capacitance_ff("TOP_A", "BOTTOM_A")
    capacitance_b = netlist.capacitance_ff("TOP_B", "BOTTOM_B")
    return capacitance_a, capacitance_b, 100 * ((capacitance_a / capacitance_b) / (units_a / units_b) - 1)


# Greatest difference of a held terminal's coupling to CLK and to CLKB, fF
CLOCK_BALANCE_FF = 0.03


def clock_coupling(netlist, terminal, clocks=("CLK", "CLKB")):
    """A terminal's capacitance to each of two clocks and their difference, in fF."""
    first, second = (netlist.capacitance_ff(terminal, clock) for clock in clocks)
    return first, second, first - second


def unbalanced(netlist, terminals=("A", "B"), limit=CLOCK_BALANCE_FF):
    """The terminals whose couplings to the two clocks differ by more than limit, each with its difference."""
    found = []
    for terminal in terminals:
        difference = clock_coupling(netlist, terminal)[2]
        if abs(difference) > limit:
            found.append((terminal, difference))
    return found


# Greatest difference between a net's coupling to another and its image's coupling to that net's image, fF
IMAGE_BALANCE_FF = 0.1


def unmatched_images(netlist, images, limit=IMAGE_BALANCE_FF):
    """Couplings of a net that its image about the axis does not repeat within limit: each as the net, the
    other net, and the two capacitances in fF, greatest difference first. images maps each net of one half
    to its image in the other; a net not in it is its own image."""
    mirror = {first.upper(): second.upper() for first, second in images.items()}
    mirror |= {second: first for first, second in mirror.items()}
    nets = set().union(*netlist.pairs) if netlist.pairs else set()
    missing = sorted(net for net in mirror if net not in nets)
    if missing:
        raise CapacitanceError(f"{netlist.name} holds no capacitance on {', '.join(missing)}")
    found, seen = [], set()
    for first in sorted({first.upper() for first in images}):
        image = mirror[first]
        for other in sorted(nets - {first}):
            # Judge a pair and its image once
            pair, imaged = frozenset((first, other)), frozenset((image, mirror.get(other, other)))
            if frozenset((pair, imaged)) in seen:
                continue
            seen.add(frozenset((pair, imaged)))
            here, there = netlist.pairs.get(pair, 0.0), netlist.pairs.get(imaged, 0.0)
            if abs(here - there) > limit:
                found.append((first, other, here, there))
    return sorted(found, key=lambda item: -abs(item[2] - item[3]))
