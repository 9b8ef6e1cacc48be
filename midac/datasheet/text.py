"""Datasheet text helpers."""

import re

# Figures of a corner table: value and margin digits
DIGITS, MARGIN_DIGITS = 4, 3


def table(header, rows):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def number_text(value, digits=DIGITS):
    return f"{value:.{digits}g}"


def names_text(names):
    """Instance names, with runs of three or more numbers written as a range (XB1 to XB14)."""
    parsed = [re.fullmatch(r"(.*?)(\d+)", name) for name in names]
    if not all(parsed):
        return ", ".join(names)
    groups = []
    for match in parsed:
        stem, index = match.group(1), int(match.group(2))
        if groups and groups[-1][0] == stem and groups[-1][2] == index - 1:
            groups[-1][2] = index
        else:
            groups.append([stem, index, index])
    parts = []
    for stem, first, last in groups:
        if last - first >= 2:
            parts.append(f"{stem}{first} to {stem}{last}")
        else:
            parts += [f"{stem}{index}" for index in range(first, last + 1)]
    return ", ".join(parts)


def cells_text(cells):
    """Cell names in running text: a, b and c."""
    names = [f"``{cell}``" for cell in cells]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
