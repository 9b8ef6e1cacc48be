"""Tables of placements and extracted netlists."""

from midac import placer
from midac.analysis import capacitance
from midac.datasheet.error import DatasheetError
from midac.datasheet.text import table


# Arrangements of a placement file
def arrangements(page, directive):
    if len(directive.arguments) != 1:
        raise DatasheetError(f"{page.source}: arrangements takes one placement file")
    path = page.root / directive.arguments[0]
    lines = []
    for name in placer.ARRANGEMENTS:
        try:
            matrix = placer.read_placement(path, name)
        except Exception as error:
            raise DatasheetError(f"{path}: {error}") from None
        figures = placer.figures(matrix)
        lines.append([name, " / ".join("".join(row) for row in matrix), f"{figures['correlation']:.4f}",
                      f"{figures['centroid_distance']:.4f}", f"{figures['ratio_error_per_gradient']:.4f}"])
    return table(["Arrangement", "Matrix, top row first", "Correlation", "Centroid distance",
                  "Error per gradient"], lines)


# Capacitance between net pairs of the extracted netlists
def coupling(page, directive):
    if not directive.arguments:
        raise DatasheetError(f"{page.source}: coupling names no cell")
    pairs = []
    for line in directive.body:
        heading, equals, nets = line.partition("=")
        if not equals or len(nets.split()) != 2:
            raise DatasheetError(f"{page.source}: cannot read the net pair '{line}'")
        pairs.append((heading.strip(), nets.split()))
    if not pairs:
        raise DatasheetError(f"{page.source}: coupling names no net pair")
    lines = []
    for cell in directive.arguments:
        path = page.run.folder / "netlists" / f"{cell}.spice"
        try:
            netlist = capacitance.read(path, cell)
            line = [f"``{cell}``"] + [f"{netlist.capacitance_ff(*nets):.2f}" for _, nets in pairs]
        except capacitance.CapacitanceError as error:
            raise DatasheetError(str(error)) from None
        lines.append(line)
    command = page.run.command(page.specification.config)
    sentence = f"Capacitance in fF between net pairs of the netlists extracted by ``{command}``:"
    return sentence + "\n\n" + table(["Cell"] + [heading for heading, _ in pairs], lines)


KINDS = (arrangements, coupling)
