"""Reader of the study's copied matrices."""

import re
from pathlib import Path

from midac.shapes import LayoutError


def read_blocks(path, what, header, labels):
    """Blocks of matrix rows, each under a header line; header(line) gives its block's key, or None."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"the {what} {path} does not exist")
    found, key = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            key = None if not line else key
            continue
        named = header(line)
        if named is not None:
            key = named
            found[key] = []
        elif key is not None and set(line) <= labels:
            found[key].append(line)
        else:
            raise LayoutError(f"{path}:{number}: cannot read {line!r}")
    return found


def read_matrices(path):
    """{(N_A, N_B, letter): [row strings]} from a study_matrices file."""
    def header(line):
        named = re.fullmatch(r"matrix (\d+) (\d+) ([a-d])", line)
        return (int(named[1]), int(named[2]), named[3]) if named else None

    return read_blocks(path, "matrix file", header, {"A", "B"})


def pick(path, choice):
    """The matrix named like 6/14:d."""
    named = re.fullmatch(r"(\d+)/(\d+):([a-d])", choice)
    if not named:
        raise LayoutError(f"name a study matrix as NA/NB:letter, such as 6/14:d, not {choice!r}")
    key = (int(named[1]), int(named[2]), named[3])
    matrices = read_matrices(path)
    if key not in matrices:
        raise LayoutError(f"{path} has no matrix {choice}")
    return matrices[key]
