"""Tables of results made by hand."""

import csv
from pathlib import PurePosixPath

from midac.analysis.figures import text_of
from midac.datasheet.error import DatasheetError
from midac.datasheet.text import table

FOLDER = ("doc", "results")
WRITTEN_BY = "# written by:"


# A committed results file, named with the command that wrote it
def results(page, directive):
    where = f"{page.source}:{directive.line}"
    if len(directive.arguments) != 1:
        raise DatasheetError(f"{where}: results takes one csv file, not {len(directive.arguments)} arguments")
    if directive.body:
        raise DatasheetError(f"{where}: results takes no indented lines")
    name = directive.arguments[0]
    parts = PurePosixPath(name).parts
    if parts[:2] != FOLDER or len(parts) < 3 or ".." in parts or PurePosixPath(name).suffix != ".csv":
        raise DatasheetError(f"{where}: results reads a .csv file under doc/results/, not {name}")
    path = page.root / name
    if not path.is_file():
        raise DatasheetError(f"{where}: {path} does not exist")
    command, header, rows = read_results(path)
    return f"The table below is {name}, written by ``{command}``.\n\n" + table(header, rows)


def read_results(path):
    """The command, header and rows of a results file, with every cell as written."""
    lines = text_of(path, DatasheetError).splitlines()

    # Check the written-by line
    if not lines or not lines[0].startswith(WRITTEN_BY):
        raise DatasheetError(f"{path}:1: the first line must be '{WRITTEN_BY} COMMAND'")
    command = lines[0][len(WRITTEN_BY):].strip()
    if not command:
        raise DatasheetError(f"{path}:1: '{WRITTEN_BY}' names no command")

    # Read each line on its own, so a quote left open is refused on its line
    if len(lines) < 2 or not lines[1].strip():
        raise DatasheetError(f"{path}:2: the header is missing")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            cells = next(csv.reader([line], strict=True), [])
        except csv.Error as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None
        if rows and len(cells) != len(rows[0]):
            raise DatasheetError(f"{path}:{number}: the line has {len(cells)} cells, not the header's "
                                 f"{len(rows[0])}")
        for index, cell in enumerate(cells, 1):
            if not cell.strip():
                raise DatasheetError(f"{path}:{number}: cell {index} is empty")
        rows.append(cells)
    if len(rows) < 2:
        raise DatasheetError(f"{path}:2: the header has no rows below it")
    return command, rows[0], rows[1:]


KINDS = (results,)
