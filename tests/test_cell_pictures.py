"""Layout pictures of the library's cells."""

import importlib.util
import os
import re
import subprocess
import sys
import tomllib
import zlib
from pathlib import Path

import gdstk
import numpy
import pytest

from midac import placer
from midac.checks import centroid
from midac.mimcap import Unit

ROOT = Path(__file__).resolve().parent.parent
PICTURES = ROOT / "scripts/cell_pictures.py"
PICTURE = ROOT / "scripts/layout_picture.py"
PLACEMENT = ROOT / "cells/cap_array_6_14.placement"
PLAIN = "cap_array_6_14_plain"

# The picture script imports klayout only when it draws, so its constants load in this Python
SPEC = importlib.util.spec_from_file_location("layout_picture", PICTURE)
LAYOUT_PICTURE = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(LAYOUT_PICTURE)
COLOURS = {label: tuple(colour.to_bytes(3, "big")) for label, colour in LAYOUT_PICTURE.MARKS.items()}

# Viewed box in the Comment chunk: "over (left, bottom) to (right, top) um"
VIEWED = re.compile(r"over \((-?[0-9.]+), (-?[0-9.]+)\) to \((-?[0-9.]+), (-?[0-9.]+)\) um")


def chunks(path):
    """Type and data of each chunk of a PNG file."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is no PNG file"
    found, offset = [], 8
    while offset < len(data):
        length = int.from_bytes(data[offset:offset + 4], "big")
        kind, body = data[offset + 4:offset + 8], data[offset + 8:offset + 8 + length]
        assert zlib.crc32(kind + body) == int.from_bytes(data[offset + 8 + length:offset + 12 + length], "big")
        found.append((kind, body))
        offset += 12 + length
    return found


def comment(path):
    """Text of the PNG's Comment tEXt chunk."""
    texts = [body.split(b"\0", 1) for kind, body in chunks(path) if kind == b"tEXt"]
    comments = [text.decode("latin-1") for keyword, text in texts if keyword == b"Comment"]
    assert len(comments) == 1, f"{path} has {len(comments)} Comment chunks"
    return comments[0]


def size(path):
    kind, body = chunks(path)[0]
    assert kind == b"IHDR"
    return int.from_bytes(body[0:4], "big"), int.from_bytes(body[4:8], "big")


def pixels(path):
    """Rows of RGB pixels of an 8-bit, non-interlaced RGB or RGBA PNG."""
    found = chunks(path)
    header = found[0][1]
    width, height, depth, kind, interlace = (int.from_bytes(header[0:4], "big"), int.from_bytes(header[4:8], "big"),
                                             header[8], header[9], header[12])
    assert (depth, kind, interlace) in ((8, 2, 0), (8, 6, 0)), "only 8-bit RGB or RGBA without interlace is read"
    step = 3 if kind == 2 else 4
    stride = width * step
    raw = zlib.decompress(b"".join(body for chunk_kind, body in found if chunk_kind == b"IDAT"))
    image = numpy.zeros((height, stride), dtype=numpy.int64)
    above = numpy.zeros(stride, dtype=numpy.int64)
    for row in range(height):
        start = row * (stride + 1)
        kind_of_filter = raw[start]
        line = numpy.frombuffer(raw, numpy.uint8, stride, start + 1).astype(numpy.int64)
        if kind_of_filter == 0:
            current = line
        elif kind_of_filter == 2:
            current = (line + above) & 255
        else:
            # Sub, Average and Paeth depend on the pixel to the left, so they run byte by byte
            current = [0] * stride
            for index in range(stride):
                left = current[index - step] if index >= step else 0
                up = int(above[index])
                corner = int(above[index - step]) if index >= step else 0
                if kind_of_filter == 1:
                    guess = left
                elif kind_of_filter == 3:
                    guess = (left + up) // 2
                else:
                    estimate = left + up - corner
                    guess = min((abs(estimate - left), 0, left), (abs(estimate - up), 1, up),
                                (abs(estimate - corner), 2, corner))[2]
                current[index] = (int(line[index]) + guess) & 255
            current = numpy.array(current, dtype=numpy.int64)
        image[row] = current
        above = current
    return image.reshape(height, width, step)[:, :, :3]


def run(script, *arguments, python=None, environment=None):
    """Run a script and print what it printed."""
    command = [python or sys.executable, str(script), *map(str, arguments)]
    print(f"pictures: running {' '.join(command[1:])}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    print(done.stdout + done.stderr, end="")
    return done


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set; these tests need a Python with KLayout's klayout module"
    return python


def draw_gds(folder, name):
    """Draw a cell's GDS into folder with midac's command line."""
    path = folder / f"{name}.gds"
    if name.startswith("cap_array_"):
        arrangement = name.removeprefix("cap_array_6_14_")
        command = ["array", "--placement", PLACEMENT, "--arrangement", arrangement, "--name", name, "--out", path]
    else:
        command = ["cell", name, "--out", path]
    print(f"pictures: drawing {name}")
    done = subprocess.run([sys.executable, "-m", "midac", *map(str, command)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return path


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """GDS of the inverter and the plain array, and their pictures."""
    klayout_python()
    folder = tmp_path_factory.mktemp("pictures")
    for name in ("inverter", PLAIN):
        draw_gds(folder, name)
    done = run(PICTURES, "inverter", PLAIN, "--layout", folder / "{cell}.gds", "--out", folder / "png")
    assert done.returncode == 0, done.stderr
    return folder


def test_picture_has_size_and_comment(drawn):
    path = drawn / "png/inverter.png"
    print(f"pictures: reading {path}")
    (left, bottom), (right, top) = gdstk.read_gds(str(drawn / "inverter.gds")).top_level()[0].bounding_box()
    extra = 2 * LAYOUT_PICTURE.MARGIN * max(right - left, top - bottom)
    # The inverter is taller than wide: its height is the fixed side
    assert size(path) == (round(800 * (right - left + extra) / (top - bottom + extra)), 800)
    text = comment(path)
    assert text.startswith("scripts/layout_picture.py (KLayout ")
    assert f"drew cell inverter of {(drawn / 'inverter.gds').resolve()}" in text
    assert "marks" not in text


def test_plain_array_marks_follow_placement(drawn):
    path = drawn / f"png/{PLAIN}.png"
    print(f"pictures: reading the marks of {path}")
    image = pixels(path)
    height, width, _ = image.shape
    left, bottom, right, top = map(float, VIEWED.search(comment(path)).groups())
    rows = placer.read_placement(PLACEMENT, "plain")
    pitch = Unit().pitch
    seen = {"A": 0, "B": 0, "dummy": 0}

    # Sample every site's centre, ring included; the array draws row r (1 at the top) at (rows + 1 - r) pitches
    for row in range(len(rows) + 2):
        for column in range(len(rows[0]) + 2):
            inside = 0 < row <= len(rows) and 0 < column <= len(rows[0])
            expected = rows[row - 1][column - 1] if inside else "dummy"
            x, y = column * pitch, (len(rows) + 1 - row) * pitch
            sample = image[int((top - y) / (top - bottom) * height), int((x - left) / (right - left) * width)]
            pixel = tuple(int(value) for value in sample)
            if expected == "dummy":
                assert pixel not in COLOURS.values(), f"ring site row {row}, column {column} is marked"
            else:
                assert pixel == COLOURS[expected], f"site row {row}, column {column} is {pixel}, not {expected}"
            seen[expected] += 1
    print(f"pictures: {seen['A']} A, {seen['B']} B and {seen['dummy']} ring sites sampled")
    assert (seen["A"], seen["B"]) == (6, 14)
    assert "marks A #d55e00 on 6 units, B #56b4e9 on 14 units" in comment(path)


def test_unit_boxes_match_placement(drawn):
    print("pictures: tracing the units of the plain array")
    entry = {"cell": PLAIN, "a": "TOP_A", "b": "TOP_B"}
    boxes = centroid.unit_boxes(entry, drawn / f"{PLAIN}.gds")
    rows = placer.read_placement(PLACEMENT, "plain")
    pitch = Unit().pitch
    for net, label in (("TOP_A", "A"), ("TOP_B", "B")):
        centres = sorted((round((left + right) / 2, 6), round((bottom + top) / 2, 6))
                         for left, bottom, right, top in boxes[net])
        sites = sorted((round(column * pitch, 6), round((len(rows) - row) * pitch, 6))
                       for row, line in enumerate(rows) for column, entry in enumerate(line, 1) if entry == label)
        assert centres == sites, f"units on {net} sit off the placement's {label} sites"
    assert (len(boxes["TOP_A"]), len(boxes["TOP_B"])) == (6, 14)


def test_missing_gds_fails(tmp_path):
    klayout_python()
    done = run(PICTURES, "inverter", "--layout", tmp_path / "{cell}.gds", "--out", tmp_path)
    assert done.returncode == 1
    assert done.stderr == f"cell_pictures: no GDS at {tmp_path / 'inverter.gds'}; run make first\n"
    assert not (tmp_path / "inverter.png").exists()


@pytest.mark.parametrize("python, message", [
    (sys.executable, f"PYTHON_EXE={sys.executable} has no klayout module"),
    (None, "PYTHON_EXE is not set; it must name a Python with KLayout's klayout module"),
])
def test_python_without_klayout_fails(tmp_path, python, message):
    environment = {name: value for name, value in os.environ.items() if name != "PYTHON_EXE"}
    if python is not None:
        environment["PYTHON_EXE"] = python
    print(f"pictures: PYTHON_EXE = {python}")
    draw_gds(tmp_path, "inverter")
    done = run(PICTURES, "inverter", "--layout", tmp_path / "{cell}.gds", "--out", tmp_path, environment=environment)
    assert done.returncode == 1
    assert done.stderr == f"cell_pictures: {message}\n"
    assert not (tmp_path / "inverter.png").exists()


@pytest.mark.parametrize("case", ["gds", "cell", "lyp"])
def test_picture_refuses_what_is_missing(drawn, tmp_path, case):
    gds, cell, lyp = drawn / "inverter.gds", "inverter", []
    message = {"gds": f"no GDS at {tmp_path / 'absent.gds'}",
               "cell": f"{gds} has no cell absent",
               "lyp": f"no layer properties file at {tmp_path / 'absent.lyp'}"}[case]
    if case == "gds":
        gds = tmp_path / "absent.gds"
    elif case == "cell":
        cell = "absent"
    else:
        lyp = ["--lyp", tmp_path / "absent.lyp"]
    done = run(PICTURE, gds, cell, tmp_path / "out.png", *lyp, python=klayout_python())
    assert done.returncode == 1
    assert done.stderr == f"layout_picture: {message}\n"
    assert not (tmp_path / "out.png").exists()


def test_every_library_cell_has_a_committed_picture():
    with (ROOT / "signoff/primitives.toml").open("rb") as file:
        cells = tomllib.load(file)["library"]["cells"]
    print(f"pictures: looking for {len(cells)} committed pictures")
    for cell in cells:
        path = ROOT / f"doc/pictures/{cell}.png"
        assert path.is_file(), f"no picture of {cell} at {path.relative_to(ROOT)}"
        assert f"drew cell {cell} of build/gds/{cell}.gds" in comment(path)
