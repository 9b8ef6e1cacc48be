"""Layout pictures of the library's cells."""

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from midac.checks import centroid

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff/primitives.toml"
PICTURE = ROOT / "scripts/layout_picture.py"
LAYOUT = "build/gds/{cell}.gds"
PICTURES = "doc/pictures"

# Arrays are the cells of this prefix; their top plates are these nets
ARRAY_PREFIX = "cap_array_"
NETS = {"A": "TOP_A", "B": "TOP_B"}


class PictureError(Exception):
    """A picture that cannot be made."""


def library_cells():
    """The [library] cells of the signoff configuration."""
    with SIGNOFF.open("rb") as file:
        return tomllib.load(file)["library"]["cells"]


def klayout_python():
    """$PYTHON_EXE, checked for KLayout's klayout module."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise PictureError("PYTHON_EXE is not set; it must name a Python with KLayout's klayout module")
    try:
        done = subprocess.run([python, "-c", "import klayout.db, klayout.lay"], capture_output=True, text=True)
    except OSError as error:
        raise PictureError(f"PYTHON_EXE={python} cannot run: {error}") from error
    if done.returncode != 0:
        raise PictureError(f"PYTHON_EXE={python} has no klayout module")
    return python


def shown(path):
    """A path relative to the repository when it lies inside it, for the picture's comment."""
    path = path.resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def marks(cell, gds):
    """The marks of an array: the boxes of its units on TOP_A and TOP_B, in um."""
    entry = {"cell": cell, "a": NETS["A"], "b": NETS["B"]}
    try:
        boxes = centroid.unit_boxes(entry, gds)
    except centroid.Failure as failure:
        raise PictureError(f"cannot trace the units of {cell}: {failure}") from failure
    return [{"label": label, "box": list(box)} for label, net in NETS.items() for box in boxes[net]]


def draw(python, cell, gds, out):
    """Render one cell to out with its marks; returns the counts of marked A and B units."""
    found = marks(cell, gds) if cell.startswith(ARRAY_PREFIX) else []
    # Render into a scratch folder, so that a failed run leaves no partial picture
    with tempfile.TemporaryDirectory(prefix="cell_pictures_") as folder:
        drawn = Path(folder) / f"{cell}.png"
        command = [python, str(PICTURE), str(shown(gds)), cell, str(drawn)]
        if found:
            listed = Path(folder) / f"{cell}.marks.json"
            listed.write_text(json.dumps(found, indent=1))
            command += ["--marks", str(listed)]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0 or not drawn.is_file():
            said = (done.stderr.strip() or done.stdout.strip() or f"exit status {done.returncode}").splitlines()[-1]
            raise PictureError(f"rendering {cell} failed: {said}")
        shutil.move(drawn, out)
    return [sum(mark["label"] == label for mark in found) for label in NETS]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw doc/pictures/{cell}.png for the library's cells with KLayout")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: the [library] cells of the signoff file)")
    parser.add_argument("--layout", help=f"GDS of each cell, with {{cell}} (default {LAYOUT} in the repository)")
    parser.add_argument("--out", help=f"folder of the pictures (default {PICTURES} in the repository)")
    arguments = parser.parse_args(argv)
    try:
        # Check the renderer and every GDS before drawing any
        cells = arguments.cells or library_cells()
        python = klayout_python()
        pattern = arguments.layout or str(ROOT / LAYOUT)
        layouts = {cell: Path(pattern.format(cell=cell)) for cell in cells}
        missing = [str(path) for path in layouts.values() if not path.is_file()]
        if missing:
            raise PictureError(f"no GDS at {', '.join(missing)}; run make first")

        # Draw each cell
        folder = Path(arguments.out) if arguments.out else ROOT / PICTURES
        folder.mkdir(parents=True, exist_ok=True)
        for cell, gds in layouts.items():
            out = folder / f"{cell}.png"
            count_a, count_b = draw(python, cell, gds, out)
            marked = f", {count_a} A and {count_b} B units marked" if count_a + count_b else ""
            print(f"cell_pictures: {cell}: wrote {shown(out)} ({out.stat().st_size / 1000:.1f} kB){marked}", flush=True)
    except PictureError as error:
        print(f"cell_pictures: {error}", file=sys.stderr)
        return 1
    print(f"cell_pictures: {len(cells)} pictures in {shown(folder)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
