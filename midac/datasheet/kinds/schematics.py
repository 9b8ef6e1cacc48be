"""Tables of the hand-written schematics."""

from midac.datasheet.error import DatasheetError
from midac.datasheet.schematic import read_schematic
from midac.datasheet.text import cells_text, names_text, table


# Ports from the schematic, functions from the source
def ports(page, directive):
    arguments = directive.arguments
    if not arguments:
        raise DatasheetError(f"{page.source}: ports names no cell")
    functions = [line.split(None, 1) for line in directive.body]
    named = [words[0] for words in functions]
    for cell in arguments:
        cell_ports, _ = read_schematic(page.root, cell)
        if named != cell_ports:
            raise DatasheetError(f"{cell} has the ports {' '.join(cell_ports)}, not {' '.join(named)}")
    if any(len(words) < 2 for words in functions):
        raise DatasheetError(f"{page.source}: every port of {' '.join(arguments)} needs its function")
    return f"Ports of {cells_text(arguments)}:\n\n" + table(["Port", "Function"], functions)


# Devices and sizes from the schematics
def devices(page, directive):
    rows, kinds = [], set()
    for line in directive.body:
        words = line.split(None, 1)
        if len(words) != 2:
            raise DatasheetError(f"{page.source}: devices needs a cell and a role on each line, not '{line}'")
        cell, role = words
        for group in read_schematic(page.root, cell)[1]:
            if group["kind"] not in ("transistor", "capacitor"):
                continue
            kinds.add(group["kind"])
            shown_role = "dummy" if group["dummy"] else role
            rows.append([cell, names_text(group["names"]), group["model"], shown_role, group["net"],
                         group["w"], group["l"], str(len(group["names"]))])
    if not rows:
        raise DatasheetError(f"{page.source}: devices names no cell")
    if len(kinds) != 1:
        raise DatasheetError(f"{page.source}: one devices table takes transistors or capacitors, not both")
    net, count = ("Gate", "Fingers") if kinds == {"transistor"} else ("Top plate", "Units")
    return table(["Cell", "Devices", "Model", "Role", net, "W", "L", count], rows)


def groups(page, directive, kind, missing):
    """(cell, group) for each group of one kind in the named cells; a cell with none is refused."""
    if not directive.arguments:
        raise DatasheetError(f"{page.source}: {directive.kind} names no cell")
    found = []
    for cell in directive.arguments:
        cell_groups = [group for group in read_schematic(page.root, cell)[1] if group["kind"] == kind]
        if not cell_groups:
            raise DatasheetError(f"{page.source}: {cell} holds no {missing}")
        found += [(cell, group) for group in cell_groups]
    return found


# Instances of other cells, each port with its net
def blocks(page, directive):
    rows = []
    for cell, group in groups(page, directive, "instance", "instance of another cell"):
        block_ports, nets = read_schematic(page.root, group["model"])[0], group["net"].split()
        if len(block_ports) != len(nets):
            raise DatasheetError(f"{cell}: {names_text(group['names'])} gives {len(nets)} nets to "
                                 f"{group['model']}, which has {len(block_ports)} ports")
        connections = " ".join(f"{port}={net}" for port, net in zip(block_ports, nets))
        rows.append([cell, names_text(group["names"]), group["model"], connections])
    return table(["Cell", "Instances", "Subcircuit", "Connections"], rows)


# Resistors and their nets
def resistors(page, directive):
    rows = [[cell, names_text(group["names"]), group["model"], group["net"].replace(" ", " to "), group["w"],
             group["l"]] for cell, group in groups(page, directive, "resistor", "resistor")]
    return table(["Cell", "Devices", "Model", "Between", "W", "L"], rows)


KINDS = (ports, devices, blocks, resistors)
