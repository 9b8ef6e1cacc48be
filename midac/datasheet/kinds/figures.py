"""Tables and verdicts of the run's figures."""

import math

from midac.datasheet.error import DatasheetError
from midac.datasheet.specification import limit_text, margin
from midac.datasheet.text import MARGIN_DIGITS, number_text, table


def named_rows(page, directive):
    """(name, row) of each row that the directive names, in order; a directive that names none is refused."""
    if not directive.arguments:
        raise DatasheetError(f"{page.source}: {directive.kind} names no row")
    for name in directive.arguments:
        yield name, page.specification.row(name)


# Rows and limits
def rows(page, directive):
    lines = [[name, row["figure"], limit_text(row)] for name, row in named_rows(page, directive)]
    return table(["Row", "Figure", "Limit"], lines)


# Monte Carlo rows, each at the corner and with the statistic that values.csv names
def samples(page, directive):
    lines = []
    for name, row in named_rows(page, directive):
        if "samples" not in row:
            raise DatasheetError(f"{page.source}: {name} is not a row over samples")
        for where, value in page.sampled(name):
            lines.append([name, where, f"{number_text(value)} {row['unit']}", limit_text(row),
                          number_text(margin(value, row), MARGIN_DIGITS)])
    return table(["Row", "Where", "Figure", "Limit", "Margin"], lines)


# Verdict on the rows
def verdict(page, directive):
    missed = {}
    for name, row in named_rows(page, directive):
        if "samples" in row:
            for where, value in page.sampled(name):
                if margin(value, row) < 0:
                    missed.setdefault(name, []).append(where)
            continue
        for corner in page.specification.corners:
            for value, _ in page.take(name, corner["name"]):
                if margin(value, row) < 0 and corner["name"] not in missed.get(name, []):
                    missed.setdefault(name, []).append(corner["name"])
    names = directive.arguments
    if not missed:
        every = {1: "the row is", 2: "both rows are"}.get(len(names), f"all {len(names)} rows are")
        sampled = all("samples" in page.specification.row(name) for name in names)
        return f"On these figures {every} met{'' if sampled else ' at every corner'}."
    return "On these figures " + " and ".join(
        f"{name} is missed at {', '.join(corners)}" for name, corners in missed.items()) + "."


# Figures at each corner
def corners(page, directive):
    if len(directive.arguments) != 1:
        raise DatasheetError(f"{page.source}: corners takes one bench")
    bench = directive.arguments[0]
    columns = []
    for line in directive.body:
        heading, equals, source = line.partition("=")
        if not equals or not heading.strip() or not source.split():
            raise DatasheetError(f"{page.source}: cannot read the column '{line}'")
        columns.append((heading.strip(), source.split()))
    if not columns:
        raise DatasheetError(f"{page.source}: corners names no column")
    lines = []
    for corner in page.specification.corners:
        name = corner["name"]
        line = [name, f"{corner['vdd']:g}", f"{corner['temp']:g}"]
        for _, words in columns:
            line.append(cell_text(page, bench, name, words))
        lines.append(line)
    return table(["Corner", "VDD (V)", "Temp (C)"] + [heading for heading, _ in columns], lines)


def cell_text(page, bench, corner, words):
    if words[0] == "margin":
        value, row = figure(page, bench, corner, words[1:])
        if row is None:
            raise DatasheetError(f"{page.source}: a margin needs a row, not '{' '.join(words)}'")
        return number_text(margin(value, row), MARGIN_DIGITS)
    return number_text(figure(page, bench, corner, words)[0])


def figure(page, bench, corner, words):
    """The value that a column names at one corner, and the row that judges it."""
    specification = page.specification
    if len(words) == 1 and words[0] in specification.rows:
        row = specification.row(words[0])
        return row_value(page, bench, corner, row), row
    if len(words) == 1:
        return printed_value(page, bench, corner, words[0]), None
    if len(words) == 3 and words[1] == "of":
        row = specification.row(words[2])
        value = printed_value(page, bench, corner, words[0])
        judged = [found for found, _ in page.take(row["name"], corner)]
        if not any(math.isclose(value, found, rel_tol=1e-4, abs_tol=1e-12) for found in judged):
            raise DatasheetError(f"{corner}: {words[0]} is {value:g}, which is not a value of {row['name']} "
                                 f"in values.csv")
        return value, row
    raise DatasheetError(f"{page.source}: cannot read the figure '{' '.join(words)}'")


def row_value(page, bench, corner, row):
    found = page.take(row["name"], corner)
    if len(found) != 1:
        raise DatasheetError(f"{page.run.values_path} holds {len(found)} values of {row['name']} at {corner}; "
                             "name the printed figure of each")
    value = found[0][0]
    name = row["figure"].partition(".")[2]
    printed = page.run.printed(bench, corner).get(name, [])
    for other, log in printed:
        if not math.isclose(value, other, rel_tol=1e-4, abs_tol=1e-9):
            raise DatasheetError(f"{corner}: {row['name']} is {value:g} in values.csv but {other:g} in {log}")
    return value


def printed_value(page, bench, corner, name):
    printed = page.run.printed(bench, corner).get(name)
    if not printed:
        raise DatasheetError(f"{page.run.folder / 'spec' / bench / corner} holds no {name}")
    values = {value for value, _ in printed}
    if len(values) != 1:
        raise DatasheetError(f"{corner}: {name} is printed with {len(values)} different values")
    return values.pop()


KINDS = (rows, samples, verdict, corners)
