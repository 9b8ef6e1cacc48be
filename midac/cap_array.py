"""Unit-capacitor array in a dummy ring and a tap ring."""

import re
from pathlib import Path

import gdstk

from midac import guard_ring, tech
from midac.mimcap import Unit
from midac.shapes import Box, LayoutError, check_name, cut, label, rect, snap, write_file

PORTS = ("TOP_A", "BOTTOM_A", "TOP_B", "BOTTOM_B", "VSS")
SPARE = "."

# Row wiring
TOP_LINE_WIDTH = 1.6
BOTTOM_LINE_WIDTH = 0.4
BOTTOM_TRUNK_WIDTH = 1.0
RING_STRAP_WIDTH = 2.0
PORT_LENGTH = 1.6

# Met1 to met3 pads of the substrate tie's via stack
TIE_PAD = 0.6

# Both met5 lines and their via4 must fit over one unit
LEAST_SIDE = 5.0


def read_matrix(rows):
    """A matrix of A, B and spare (.) labels from row strings or lists; refuses empty, ragged and unknown entries."""
    if isinstance(rows, str) or not rows:
        raise LayoutError("the matrix is empty: give one row of A and B labels for each array row")
    matrix = []
    for number, row in enumerate(rows, 1):
        entries = list(row.replace(" ", "").replace("\t", "")) if isinstance(row, str) else list(row)
        if not entries:
            raise LayoutError(f"row {number} of the matrix is empty")
        unknown = sorted({str(entry) for entry in entries} - {"A", "B", SPARE})
        if unknown:
            raise LayoutError(f"row {number} of the matrix has unknown labels {', '.join(unknown)}; "
                              f"only A, B and {SPARE} (a spare site) are allowed")
        matrix.append(entries)
    widths = {len(row) for row in matrix}
    if len(widths) > 1:
        raise LayoutError(f"the matrix is ragged: its rows have {', '.join(str(len(row)) for row in matrix)} entries")
    counts = count(matrix)
    if not counts["A"] or not counts["B"]:
        raise LayoutError("the matrix needs at least one A and one B unit")
    return matrix


def count(matrix):
    flat = [entry for row in matrix for entry in row]
    return {"A": flat.count("A"), "B": flat.count("B")}


def dummy_count(matrix):
    """Ring units and spare sites, both drawn as dummies."""
    rows, columns = len(matrix), len(matrix[0])
    spares = sum(row.count(SPARE) for row in matrix)
    return (rows + 2) * (columns + 2) - rows * columns + spares


def spare_straps(matrix):
    """Pairs of sites (array rows and columns, ring included) that join each spare site to the ring.

    A spare is joined to a neighbour that is already tied: the ring, or a spare joined before it.
    """
    rows, columns = len(matrix), len(matrix[0])
    tied = {(row, column) for row in range(rows + 2) for column in range(columns + 2)
            if row in (0, rows + 1) or column in (0, columns + 1)}
    waiting = {(row + 1, column + 1) for row in range(rows) for column in range(columns) if matrix[row][column] == SPARE}
    straps = []
    while waiting:
        joined = sorted((site, neighbour) for site in waiting for neighbour in
                        ((site[0] - 1, site[1]), (site[0], site[1] - 1), (site[0], site[1] + 1), (site[0] + 1, site[1]))
                        if neighbour in tied)
        if not joined:
            # Sites count the ring as row and column 0, so they are the matrix's own rows and columns from 1
            stranded = "; ".join(f"row {row}, column {column}" for row, column in sorted(waiting))
            raise LayoutError(f"spare sites at {stranded} of the matrix (counted from 1 at its top left) have no "
                              "neighbour on the ring or another spare")
        site, neighbour = joined[0]
        straps.append((site, neighbour))
        tied.add(site)
        waiting.remove(site)
    return straps


def schematic_counts(path):
    """Units of the schematic by role: A (TOP_A to BOTTOM_A), B (TOP_B to BOTTOM_B) and dummies (VSS to VSS)."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"the schematic {path} does not exist")
    roles = {("TOP_A", "BOTTOM_A"): "A", ("TOP_B", "BOTTOM_B"): "B", ("VSS", "VSS"): "dummy"}
    counts = {"A": 0, "B": 0, "dummy": 0}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "sky130_fd_pr__cap_mim_m3_1" not in fields:
            continue
        nets = tuple(fields[1:3])
        if nets not in roles:
            raise LayoutError(f"{path}: {fields[0]} joins {' and '.join(nets)}, which is no unit role of the array")
        if re.search(r"\bm\s*=", line, re.I):
            raise LayoutError(f"{path}: {fields[0]} has a multiplier; give one instance for each unit")
        counts[roles[nets]] += 1
    return counts


def check_against_schematic(matrix, path):
    drawn = count(matrix) | {"dummy": dummy_count(matrix)}
    written = schematic_counts(path)
    if drawn != written:
        differ = ", ".join(f"{role}: {drawn[role]} drawn, {written[role]} in the schematic"
                           for role in ("A", "B", "dummy") if drawn[role] != written[role])
        raise LayoutError(f"the matrix does not match {path} ({differ})")


def draw(rows, name, schematic=None, unit=None):
    """Draw the array of matrix rows (top row first) in a dummy ring; returns the library, its top cell and the ports."""
    check_name(name)
    matrix = read_matrix(rows)
    if schematic is not None:
        check_against_schematic(matrix, schematic)
    unit = unit or Unit()
    if min(unit.width, unit.length) < LEAST_SIDE:
        raise LayoutError(f"the array's row wiring needs units of at least {LEAST_SIDE} um a side, not "
                          f"{unit.width} by {unit.length} um")
    top_offset, bottom_offset = unit.top_feed_y[0], unit.bottom_feed_offset
    unit_cell, _ = unit.draw(f"{name}_unit")
    top = gdstk.Cell(name)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(unit_cell, top)

    rows_count, columns = len(matrix), len(matrix[0])
    pitch = unit.pitch

    def centre(row, column):
        return column * pitch, (rows_count + 1 - row) * pitch

    # Place every site, ring included; tie ring and spare sites as dummies
    ring = set()
    for row in range(rows_count + 2):
        for column in range(columns + 2):
            x, y = centre(row, column)
            top.add(gdstk.Reference(unit_cell, (x, y)))
            if row in (0, rows_count + 1) or column in (0, columns + 1):
                ring.add((row, column))
            if (row, column) in ring or matrix[row - 1][column - 1] == SPARE:
                cut(top, "via3", x + unit.tie_x, y)

    # Feed each active unit from the lines of its net
    for row in range(1, rows_count + 1):
        for column in range(1, columns + 1):
            x, y = centre(row, column)
            if matrix[row - 1][column - 1] == SPARE:
                continue
            sign = 1 if matrix[row - 1][column - 1] == "A" else -1
            cut(top, "via4", x, y + sign * top_offset)
            cut(top, "via2", x + unit.feed_x, y + sign * bottom_offset)

    # Draw row lines and trunks; A runs from the left column, B from the right
    left, right = centre(0, 0)[0], centre(0, columns + 1)[0]
    first_left = centre(1, 1)[0] + unit.bottom.left
    last_right = centre(1, columns)[0] + unit.bottom.right
    lowest, highest = centre(rows_count, 0)[1], centre(1, 0)[1]
    half_top, half_line, half_trunk = TOP_LINE_WIDTH / 2, BOTTOM_LINE_WIDTH / 2, BOTTOM_TRUNK_WIDTH / 2
    for row in range(1, rows_count + 1):
        y = centre(row, 0)[1]
        rect(top, "met5", Box(left - half_top, y + top_offset - half_top, last_right, y + top_offset + half_top))
        rect(top, "met5", Box(first_left, y - top_offset - half_top, right + half_top, y - top_offset + half_top))
        rect(top, "met2", Box(left - half_trunk, y + bottom_offset - half_line, last_right, y + bottom_offset + half_line))
        rect(top, "met2", Box(first_left, y - bottom_offset - half_line, right + half_trunk, y - bottom_offset + half_line))
    trunks = {
        "TOP_A": ("met5", Box(left - half_top, lowest + top_offset - half_top, left + half_top, highest + top_offset + half_top)),
        "TOP_B": ("met5", Box(right - half_top, lowest - top_offset - half_top, right + half_top, highest - top_offset + half_top)),
        "BOTTOM_A": ("met2", Box(left - half_trunk, lowest + bottom_offset - half_line, left + half_trunk, highest + bottom_offset + half_line)),
        "BOTTOM_B": ("met2", Box(right - half_trunk, lowest - bottom_offset - half_line, right + half_trunk, highest - bottom_offset + half_line)),
    }
    for layer_name, box in trunks.values():
        rect(top, layer_name, box)

    # Join the dummy ring on met4
    half_strap = RING_STRAP_WIDTH / 2
    for row, column in ring:
        x, y = centre(row, column)
        if (row, column + 1) in ring and row in (0, rows_count + 1):
            rect(top, "met4", Box(x, y - half_strap, x + pitch, y + half_strap))
        if (row + 1, column) in ring and column in (0, columns + 1):
            rect(top, "met4", Box(x - half_strap, y - pitch, x + half_strap, y))

    # Join spare sites to the ring on met4
    for site, neighbour in spare_straps(matrix):
        (x, y), (other_x, other_y) = centre(*site), centre(*neighbour)
        rect(top, "met4", Box(min(x, other_x) - half_strap, min(y, other_y) - half_strap,
                              max(x, other_x) + half_strap, max(y, other_y) + half_strap))

    # Ring the array with p+ tap on VSS
    tie_substrate(top, unit, centre(0, 0))

    # Label the ports at the top end of each trunk and on the ring's corner
    ports = {}
    for port, (layer_name, box) in trunks.items():
        end = Box(box.left, box.top - min(box.height, PORT_LENGTH), box.right, box.top)
        label(top, layer_name, port, end)
        ports[port] = (layer_name, end)
    corner = Box.centred(*centre(0, 0), 1.0, 1.0)
    label(top, "met4", "VSS", corner)
    ports["VSS"] = ("met4", corner)
    return library, top, {port: ports[port] for port in PORTS}


def tie_substrate(top, unit, corner):
    """A p+ tap ring around everything drawn so far, tied to the top plate of the dummy unit centred at corner.

    The tie stacks via, via2 and via3 on the ring's left rail, whose mcons reach the tap, level with the corner
    unit. Its met3 pad must keep the kit's distance from capm to other met3, which sets the rail's place; the
    ring keeps the same margin from the array on every side. The ring's rail carries no label, so that VSS keeps
    its one label on met4.
    """
    (left, bottom), (right, top_edge) = top.bounding_box()
    outline = Box(left, bottom, right, top_edge)
    x, y = snap(corner[0] + unit.capm.left - tech.CAPM_TO_OTHER_MET3 - TIE_PAD / 2), corner[1]
    margin = snap(outline.left - x - guard_ring.WIDTH / 2)
    guard_ring.draw(top, outline.grown(margin), "p+", "VSS", labelled=False)

    # Stack the vias on the rail
    pad = Box.centred(x, y, TIE_PAD, TIE_PAD)
    for layer_name in ("met1", "met2", "met3"):
        rect(top, layer_name, pad)
    for via in ("via", "via2", "via3"):
        cut(top, via, x, y)

    # Run met4 from the stack to the corner unit
    half_strap = RING_STRAP_WIDTH / 2
    rect(top, "met4", Box(pad.left, y - half_strap, corner[0], y + half_strap))


def write(rows, name, path, schematic=None, unit=None):
    """Draw the array and write its GDS; nothing is written when the drawing is refused."""
    library, _, ports = draw(rows, name, schematic, unit)
    write_file(path, lambda file: library.write_gds(str(file)))
    return ports
