"""Layout pictures of the library's cells."""

import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib
import zlib
from collections import Counter
from pathlib import Path

import gdstk
import numpy
import pytest

from midac import diff_pair, mirror, placer
from midac.checks import centroid
from midac.mimcap import Unit

ROOT = Path(__file__).resolve().parent.parent
PICTURES = ROOT / "scripts/cell_pictures.py"
PICTURE = ROOT / "scripts/layout_picture.py"
PLACEMENT = ROOT / "cells/cap_array_6_14.placement"
PLAIN = "cap_array_6_14_plain"
CASES = ROOT / "tests/cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# The picture script imports klayout only when it draws, so its constants load in this Python
LAYOUT_PICTURE = load("layout_picture", PICTURE)
CELL_PICTURES = load("cell_pictures", PICTURES)
COLOURS = {label: tuple(colour.to_bytes(3, "big")) for label, (colour, _) in LAYOUT_PICTURE.MARKS.items()}

# Cells marked by their drains' nets
TRACED = ("mirror_tail", "mirror_tail_simple", "mirror_sinks", "mirror_loads", "diff_pair")

# Lower rows as the generators order them: the mirrors' by midac.mirror.order of the reference and the
# outputs, the reference's drain on REPLICA where a replica holds it, and the pair's by its ABBA pattern
LOWER_ROWS = {
    "mirror_tail": [{"IN": "REPLICA"}.get(net, net) for net in mirror.order({"IN": 1, "OUT": 4})],
    "mirror_tail_simple": mirror.order({"IN": 1, "OUT": 4}),
    "mirror_sinks": [{"IN": "REPLICA"}.get(net, net) for net in mirror.order({"IN": 1, "OUTP": 4, "OUTN": 4})],
    "diff_pair": ["DP" if unit == "A" else "DN" for unit in diff_pair.pattern(4)],
}

# Upper rows: the replicas' units about IN, and the cascodes grouped by net
UPPER_ROWS = {
    "mirror_tail": ["IN", "IN"],
    "mirror_sinks": ["IN"],
    "mirror_loads": ["OUTP", "OUTP", "IN", "OUTN", "OUTN"],
}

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
    width, height = right - left + extra, top - bottom + extra
    # The inverter is over 800/480 times as tall as wide: its width is held at 480 px and its height grows
    assert height / width > 800 / 480
    assert size(path) == (480, math.ceil(480 * height / width))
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
    assert comment(path).endswith("; marks A #d55e00 square on 6 units, B #56b4e9 diamond on 14 units")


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
    cells = CELL_PICTURES.library_cells()
    assert {"ota", "cmfb"} <= set(cells) and "bias_splitter" not in cells
    print(f"pictures: looking for {len(cells)} committed pictures")
    for cell in cells:
        path = ROOT / f"doc/pictures/{cell}.png"
        assert path.is_file(), f"no picture of {cell} at {path.relative_to(ROOT)}"
        assert f"drew cell {cell} of build/gds/{cell}.gds" in comment(path)


@pytest.mark.parametrize("library, entries, expected", [
    ('layout = "build/gds/{cell}.gds"', '[[cell]]\nname = "b"\nlayout = ""\n', ["a", "c"]),
    ('layout = ""', '[[cell]]\nname = "b"\nlayout = "build/gds/b.gds"\n', ["b"]),
    ("", "", []),
])
def test_pictured_cells_have_a_layout(tmp_path, library, entries, expected):
    configuration = tmp_path / "cells.toml"
    configuration.write_text(f'[library]\ncells = ["a", "b", "c"]\n{library}\n\n{entries}')
    assert CELL_PICTURES.library_cells([configuration]) == expected


def test_pictured_cells_refuse_a_garbled_configuration(tmp_path):
    configuration = tmp_path / "cells.toml"
    configuration.write_text("[library\ncells = [")
    with pytest.raises(tomllib.TOMLDecodeError):
        CELL_PICTURES.library_cells([configuration])


def schematic_units(cell):
    """Units of the cell's schematic by drain net, two fingers a unit, and its ports; a device with its
    gate on its bulk is a dummy and left out."""
    path = ROOT / f"cells/{cell}.spice"
    ports, fingers = None, Counter()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() == ".ends":
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        assert words[0][0] in "Xx" and len(words) >= 6 and words[5].startswith("sky130_fd_pr__"), \
            f"{path}:{number}: unparsed line {line!r}"
        drain, gate, _, bulk = words[1:5]
        if gate != bulk:
            fingers[drain] += 1
    assert ports, f"{path} has no .subckt line"
    assert all(count % 2 == 0 for count in fingers.values()), f"{path}: a drain net has an odd number of fingers"
    return {net: count // 2 for net, count in fingers.items()}, ports


@pytest.fixture(scope="module")
def traced(tmp_path_factory):
    """GDS of the mirrors and the pair."""
    folder = tmp_path_factory.mktemp("traced")
    for name in TRACED:
        draw_gds(folder, name)
    return folder


@pytest.mark.parametrize("cell", TRACED)
def test_trace_counts_units_of_schematic(traced, cell):
    print(f"pictures: tracing the units of {cell}")
    rows = CELL_PICTURES.trace(cell, traced / f"{cell}.gds")
    units, ports = schematic_units(cell)
    print(f"pictures: schematic units by drain net {units}")
    found = Counter(unit.net for row in rows for unit in row)
    print(f"pictures: traced units by bus label {dict(found)}")

    # Port nets by count, the others as many unlabelled units on as many conductors
    assert {net: count for net, count in found.items() if net} == {net: units[net] for net in units if net in ports}
    internal = {net: count for net, count in units.items() if net not in ports}
    assert found[None] == sum(internal.values())
    assert len({unit.conductor for row in rows for unit in row if unit.net is None}) == len(internal)


@pytest.mark.parametrize("cell", TRACED)
def test_trace_order_follows_generator(traced, cell):
    rows = CELL_PICTURES.trace(cell, traced / f"{cell}.gds")
    nets = [[unit.net for unit in row] for row in rows]
    print(f"pictures: {cell} rows from the bottom {nets}")
    assert len(rows) == (1 if cell in ("diff_pair", "mirror_tail_simple") else 2)

    # Lower row: a palindrome of nets, or for the loads of the unlabelled middle nodes
    if cell == "mirror_loads":
        conductors = [unit.conductor for unit in rows[0]]
        expected = mirror.order({"IN": 1, "OUTP": 2, "OUTN": 2})
        assert conductors == conductors[::-1]
        assert len(set(zip(expected, conductors))) == len(set(expected)) == len(set(conductors))
        assert nets[0] == [None] * len(expected)
    else:
        assert nets[0] == LOWER_ROWS[cell]
        assert nets[0] == nets[0][::-1]
    if cell in UPPER_ROWS:
        assert nets[1] == UPPER_ROWS[cell]

    # Units side by side along each row, over its diffusion's height
    for row in rows:
        boxes = [unit.box for unit in row]
        assert all(first[2] < second[0] for first, second in zip(boxes, boxes[1:]))
        assert len({(box[1], box[3]) for box in boxes}) == 1


def test_trace_without_labelled_drains_fails(traced, tmp_path):
    library = gdstk.read_gds(str(traced / "mirror_tail_simple.gds"))
    cell = library.top_level()[0]
    vias = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (68, 44)]
    print(f"pictures: removing {len(vias)} vias from mirror_tail_simple")
    cell.remove(*vias)
    path = tmp_path / "mirror_tail_simple.gds"
    library.write_gds(str(path))
    with pytest.raises(CELL_PICTURES.PictureError) as failure:
        CELL_PICTURES.trace("mirror_tail_simple", path)
    print(f"pictures: {failure.value}")
    assert str(failure.value) == f"mirror_tail_simple: no unit's drain reaches a labelled bus in {path}"


@pytest.mark.parametrize("cell, port", [("mirror_sinks", "OUTP"), ("mirror_loads", "IN"), ("diff_pair", "DN")])
def test_removed_port_label_fails(traced, tmp_path, cell, port):
    klayout_python()
    library = gdstk.read_gds(str(traced / f"{cell}.gds"))
    top = library.top_level()[0]
    removed = [text for text in top.labels if text.text == port]
    print(f"pictures: removing {len(removed)} labels {port} from {cell}")
    assert removed
    top.remove(*removed)
    library.write_gds(str(tmp_path / f"{cell}.gds"))
    done = run(PICTURES, cell, "--layout", tmp_path / "{cell}.gds", "--out", tmp_path / "png")
    assert done.returncode == 1
    assert done.stderr == (f"cell_pictures: {cell}: {tmp_path / f'{cell}.gds'} has no label of the port {port} of "
                           f"cells/{cell}.spice, and the marks are named by the ports' labels\n")
    assert not (tmp_path / "png" / f"{cell}.png").exists()


@pytest.fixture(scope="module")
def traced_pictures(traced):
    """Pictures of the mirrors and the pair."""
    klayout_python()
    done = run(PICTURES, *TRACED, "--layout", traced / "{cell}.gds", "--out", traced / "png")
    assert done.returncode == 0, done.stderr
    return traced / "png", done.stdout


@pytest.mark.parametrize("cell", TRACED)
def test_units_marked_by_net(traced, traced_pictures, cell):
    folder, printed = traced_pictures
    path = folder / f"{cell}.png"
    print(f"pictures: reading the marks of {path}")
    rows = CELL_PICTURES.trace(cell, traced / f"{cell}.gds")
    image = pixels(path)
    height, width, _ = image.shape
    text = comment(path)
    left, bottom, right, top = map(float, VIEWED.search(text).groups())

    # Sample each unit's centre: its net's colour, or no mark's on a bus without a label
    for row in rows:
        for unit in row:
            x, y = (unit.box[0] + unit.box[2]) / 2, (unit.box[1] + unit.box[3]) / 2
            sample = image[int((top - y) / (top - bottom) * height), int((x - left) / (right - left) * width)]
            pixel = tuple(int(value) for value in sample)
            if unit.net is None:
                assert pixel not in COLOURS.values(), f"unit at ({x:.3f}, {y:.3f}) um on no label is marked"
            else:
                assert pixel == COLOURS[unit.net], f"unit at ({x:.3f}, {y:.3f}) um is {pixel}, not {unit.net}"

    # Legend in the Comment and the progress line, in the table's order
    counts = Counter(unit.net for row in rows for unit in row if unit.net)
    legend = ", ".join(f"{net} #{colour:06x} {shape} on {counts[net]} unit{'' if counts[net] == 1 else 's'}"
                       for net, (colour, shape) in LAYOUT_PICTURE.MARKS.items() if counts[net])
    print(f"pictures: {cell} legend {legend}")
    assert text.endswith(f"; marks {legend}")
    assert f"cell_pictures: {cell}: wrote " in printed and f"), marks {legend}\n" in printed
    names = ["row"] if len(rows) == 1 else ["lower row", "upper row"]
    for name, row in zip(names, rows):
        order = " ".join(unit.net or "-" for unit in row)
        assert f"cell_pictures: {cell}: {name} {order}" in printed


def test_marks_differ_in_each_picture():
    print(f"pictures: {len(LAYOUT_PICTURE.MARKS)} labels in the table of marks")

    # Every label's look is its own, and within a picture no two nets share a colour or a shape
    looks = list(LAYOUT_PICTURE.MARKS.values())
    assert len(set(looks)) == len(looks)
    pictures = [("A", "B"), ("OUT", "IN", "REPLICA"), ("OUTP", "OUTN", "IN", "REPLICA"), ("DP", "DN")]
    for labels in pictures:
        colours, shapes = zip(*(LAYOUT_PICTURE.MARKS[label] for label in labels))
        assert len(set(colours)) == len(colours) and len(set(shapes)) == len(shapes), labels
    assert LAYOUT_PICTURE.MARKS["A"] == (0xD55E00, "square") and LAYOUT_PICTURE.MARKS["B"] == (0x56B4E9, "diamond")

    # Every shape of the table is drawn about the centre, which the marks test samples
    for _, shape in looks:
        points = LAYOUT_PICTURE.patch_points(shape, 0, 0, 1)
        assert len(points) >= 3 and all(max(abs(x), abs(y)) <= 1 + 1e-9 for x, y in points), shape


def test_long_thin_cell_picture_size(traced, traced_pictures):
    folder, _ = traced_pictures
    path = folder / "mirror_sinks.png"
    (left, bottom), (right, top) = gdstk.read_gds(str(traced / "mirror_sinks.gds")).top_level()[0].bounding_box()
    extra = 2 * LAYOUT_PICTURE.MARGIN * max(right - left, top - bottom)
    aspect = (right - left + extra) / (top - bottom + extra)
    print(f"pictures: mirror_sinks is {aspect:.3f} times as wide as tall, drawn {size(path)}")
    assert 800 / 480 < aspect < 2400 / 480
    assert size(path) == (math.ceil(480 * aspect), 480)


# Cells as boxes in um, and their pictures' sizes: a margin of 4 % of the longer side goes on each side
SIZES = [
    ((0, 0, 10, 10), (800, 800)),
    ((0, 0, 25, 14.2), (800, 480)),
    ((0, 0, 25, 14), (810, 480)),
    ((0, 0, 25, 7), (1440, 480)),
    ((0, 0, 7, 25), (480, 1440)),
    ((0, 0, 25, 3.4), (2400, 480)),
    ((0, 0, 25, 3.38), (2400, 478)),
    ((0, 0, 3.38, 25), (478, 2400)),
]


@pytest.mark.parametrize("box, expected", SIZES)
def test_size_rule(box, expected):
    print(f"pictures: a cell over {box} um is drawn {expected}")
    assert LAYOUT_PICTURE.size(box) == expected


@pytest.mark.parametrize("box, expected", [SIZES[0], SIZES[3], SIZES[6]])
def test_drawn_size(tmp_path, box, expected):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("plate")
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=65, datatype=20))
    library.write_gds(str(tmp_path / "plate.gds"))
    done = run(PICTURE, tmp_path / "plate.gds", "plate", tmp_path / "plate.png", python=klayout_python())
    assert done.returncode == 0, done.stderr
    assert size(tmp_path / "plate.png") == expected
    assert f" {expected[0]}x{expected[1]} px over " in comment(tmp_path / "plate.png")


@pytest.mark.parametrize("case, message", [
    ("garbled", "cannot read marks {path}: Expecting value: line 2 column 1 (char 33)"),
    ("not_a_list", "marks {path} is not a list of marks"),
    ("none", "marks {path} holds no marks"),
    ("unknown_net", "marks {path}: entry 2 has the label 'TAIL', which has no mark; the marked labels are "
                    "A, B, OUT, OUTP, OUTN, DP, DN, IN, REPLICA"),
    ("short_box", "marks {path}: entry 1 has no box of four numbers in um"),
    ("empty_box", "marks {path}: entry 1 has an empty box"),
])
def test_garbled_marks_fail(drawn, tmp_path, case, message):
    path = CASES / f"marks_{case}.json"
    done = run(PICTURE, drawn / "inverter.gds", "inverter", tmp_path / "out.png", "--marks", path,
               python=klayout_python())
    assert done.returncode == 1
    assert done.stderr == f"layout_picture: {message.format(path=path)}\n"
    assert not (tmp_path / "out.png").exists()
