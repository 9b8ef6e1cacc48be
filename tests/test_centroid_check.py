"""Common-centroid layout check."""

import subprocess
import sys
from pathlib import Path

import gdstk
import numpy
import pytest

from midac import cap_array
from midac.__main__ import main
from midac.checks import centroid

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
PITCH = 8.75


def rows(case):
    """Matrix rows of a case file, top row first; cap_array refuses any other line."""
    lines = (CASES / f"{case}.txt").read_text().splitlines()
    return [line.strip() for line in lines if line.strip() and not line.startswith("#")]


def draw(case, name, directory):
    print(f"centroid: drawing {case} as {name}")
    path = directory / f"{name}.gds"
    return path, cap_array.write(rows(case), name, path)


def obligations(directory, *arrays, text=None):
    """An obligations file of (cell, a, b) arrays, or of the given text."""
    if text is None:
        text = "".join(f'[[array]]\ncell = "{cell}"\na = "{a}"\nb = "{b}"\n\n' for cell, a, b in arrays)
    path = directory / "obligations.toml"
    path.write_text(text)
    return path


def check(capsys, directory, path):
    """Exit code and printed lines of check-layout with GDS from directory; all lines are printed again."""
    earlier = capsys.readouterr().out
    code = main(["check-layout", "--obligations", str(path), "--layout", str(directory / "{cell}.gds")])
    output = capsys.readouterr().out
    print(earlier + output, end="")
    return code, output.splitlines()


def test_committed_obligations_list_both_arrays():
    print("centroid: reading the committed obligations")
    path = ROOT / centroid.OBLIGATIONS
    assert "no generator writes this file" in path.read_text().splitlines()[0]
    arrays = centroid.read_obligations(path)
    assert [(entry["cell"], entry["a"], entry["b"]) for entry in arrays] == [
        ("cap_array_6_14_symmetric", "TOP_A", "TOP_B"),
        ("cap_array_6_14_centroid_correlated", "TOP_A", "TOP_B"),
    ]
    assert all("layout" not in entry for entry in arrays)


def test_on_centroid_array_passes(tmp_path, capsys):
    draw("centroid_on", "array_on", tmp_path)
    code, lines = check(capsys, tmp_path, obligations(tmp_path, ("array_on", "TOP_A", "TOP_B")))
    assert code == 0
    assert lines[0].startswith("midac: centroid array_on PASS: TOP_A 6 units")
    assert lines[-1].startswith("midac: check-layout PASS: 1 of 1 arrays on centroid")
    result = centroid.check_array({"cell": "array_on", "a": "TOP_A", "b": "TOP_B"}, str(tmp_path / "{cell}.gds"))
    # A sits in columns 3, 1, 4, 2, 5, 3 (mean 3) and rows 1, 2, 2, 3, 3, 4 from the top (mean 2.5); row 5 is the
    # ring's bottom row at y = 0, so the mean row is 2.5 pitches above it.
    assert result.centroid_a == pytest.approx((3 * PITCH, 2.5 * PITCH), abs=1e-6)
    assert result.centroid_b == pytest.approx((3 * PITCH, 2.5 * PITCH), abs=1e-6)
    assert (result.count_a, result.count_b) == (6, 14)
    assert result.pitch == pytest.approx(PITCH)


def test_off_by_one_pitch_fails(tmp_path, capsys):
    draw("centroid_off", "array_off", tmp_path)
    code, lines = check(capsys, tmp_path, obligations(tmp_path, ("array_off", "TOP_A", "TOP_B")))
    assert code == 1
    assert lines[0].startswith("midac: centroid array_off FAIL: TOP_A 6 units")
    assert "over the tolerance of 0.005 um" in lines[0]


def test_off_centroid_distance_matches_hand_calculation(tmp_path):
    draw("centroid_off", "array_off", tmp_path)
    result = centroid.check_array({"cell": "array_off", "a": "TOP_A", "b": "TOP_B"}, str(tmp_path / "{cell}.gds"))
    # The swapped A moves one pitch right and the swapped B one pitch left, so the A centroid moves
    # 8.75 / 6 = 1.4583 um right and the B centroid 8.75 / 14 = 0.625 um left: 2.0833 um apart.
    shift_a, shift_b = PITCH / 6, PITCH / 14
    assert result.state == "fail"
    assert result.centroid_a == pytest.approx((3 * PITCH + shift_a, 2.5 * PITCH), abs=1e-6)
    assert result.centroid_b == pytest.approx((3 * PITCH - shift_b, 2.5 * PITCH), abs=1e-6)
    assert result.distance == pytest.approx(shift_a + shift_b, abs=1e-4)
    assert result.distance / result.pitch == pytest.approx(1 / 6 + 1 / 14, abs=1e-5)


def test_mirrored_array_passes(tmp_path, capsys):
    path, _ = draw("centroid_on", "array_on", tmp_path)
    library = gdstk.read_gds(str(path))
    inner = next(cell for cell in library.cells if cell.name == "array_on")
    top = gdstk.Cell("mirrored")
    top.add(gdstk.Reference(inner, (100, 40), x_reflection=True))
    library.add(top)
    library.write_gds(str(tmp_path / "mirrored.gds"))
    print("centroid: checking the array through a reflected reference")
    code, lines = check(capsys, tmp_path, obligations(tmp_path, ("mirrored", "TOP_A", "TOP_B")))
    assert code == 0
    result = centroid.check_array({"cell": "mirrored", "a": "TOP_A", "b": "TOP_B"}, str(tmp_path / "{cell}.gds"))
    assert result.pitch == pytest.approx(PITCH)
    assert result.centroid_a == pytest.approx((100 + 3 * PITCH, 40 - 2.5 * PITCH), abs=1e-6)


def test_array_missing_from_gds_fails(tmp_path, capsys):
    path, _ = draw("centroid_on", "array_on", tmp_path)
    text = f'[[array]]\ncell = "absent"\na = "TOP_A"\nb = "TOP_B"\nlayout = "{path}"\n'
    code, lines = check(capsys, tmp_path, obligations(tmp_path, text=text))
    assert code == 1
    assert lines[0] == f"midac: centroid absent FAIL: {path} has no cell absent"


def test_garbage_gds_fails(tmp_path, capsys):
    print("centroid: checking a GDS of garbage bytes")
    (tmp_path / "garbage.gds").write_bytes(bytes(range(256)) * 8)
    code, lines = check(capsys, tmp_path, obligations(tmp_path, ("garbage", "TOP_A", "TOP_B")))
    assert code == 2
    assert lines[0].startswith(f"midac: centroid garbage FAIL: cannot read {tmp_path / 'garbage.gds'} as GDS")


def test_missing_gds_fails(tmp_path, capsys):
    print("centroid: checking a GDS that does not exist")
    code, lines = check(capsys, tmp_path, obligations(tmp_path, ("absent", "TOP_A", "TOP_B")))
    assert code == 2
    assert lines[0] == f"midac: centroid absent FAIL: {tmp_path / 'absent.gds'} does not exist"


@pytest.mark.parametrize("text, message", [
    ('[[array]\ncell = "array_on"\n', "cannot read"),
    ('[[array]]\ncell = "array_on"\na = "TOP_A"\nb = "TOP_B"\nnets = "TOP_C"\n', "array 1 has unknown keys nets"),
    ('[[array]]\ncell = "array_on"\na = "TOP_A"\n', "array 1 lacks b"),
    ('[[array]]\ncell = 3\na = "TOP_A"\nb = "TOP_B"\n', "array 1 needs a name for cell, not 3"),
    ('[[array]]\ncell = "array_on"\na = "TOP_A"\nb = "TOP_A"\n', "array 1 names TOP_A for both a and b"),
    ('[array]\ncell = "array_on"\na = "TOP_A"\nb = "TOP_B"\n', "array is not a list of [[array]] tables"),
    ('[[ring]]\ncell = "array_on"\n', "ring 1 lacks devices, ring"),
    ("", "lists no [[array]] or [[ring]] tables"),
    (b"\xff\xfe\x00garbled", "cannot read"),
])
def test_garbled_obligations_fail(tmp_path, capsys, text, message):
    print(f"centroid: reading obligations {text[:24]!r}")
    draw("centroid_on", "array_on", tmp_path)
    path = tmp_path / "obligations.toml"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    code, lines = check(capsys, tmp_path, path)
    assert code == 2
    assert lines == [line for line in lines if line.startswith("midac: check-layout FAIL: ")] and len(lines) == 1
    assert message in lines[0]


def test_missing_obligations_are_a_usage_error(tmp_path, capsys):
    print("centroid: reading obligations that do not exist")
    capsys.readouterr()
    code = main(["check-layout", "--obligations", str(tmp_path / "absent.toml")])
    printed = capsys.readouterr()
    assert code == 2
    assert printed.out == ""
    assert printed.err == f"midac: no obligations list at {tmp_path / 'absent.toml'}\n"
    print(printed.err, end="")


def test_default_obligations_outside_the_root_are_a_usage_error(tmp_path):
    print(f"centroid: check-layout started in {tmp_path}")
    done = subprocess.run([sys.executable, "-m", "midac", "check-layout"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr == (f"midac: no obligations list at {tmp_path.resolve() / 'midac/checks/obligations.toml'}; "
                           "run check-layout from the repository's root, or give --obligations\n")


@pytest.mark.parametrize("order", [("array_on", "array_off"), ("array_off", "array_on")])
def test_worst_array_is_named_in_either_order(tmp_path, capsys, order):
    print(f"centroid: checking {' then '.join(order)}")
    draw("centroid_on", "array_on", tmp_path)
    draw("centroid_off", "array_off", tmp_path)
    code, lines = check(capsys, tmp_path, obligations(tmp_path, *((cell, "TOP_A", "TOP_B") for cell in order)))
    assert code == 1
    assert len(lines) == 3
    assert lines[-1].startswith("midac: check-layout FAIL: 1 of 2 arrays fail; worst array_off: TOP_A 6 units")


@pytest.mark.parametrize("net_a, message", [
    ("TOP_C", "no label TOP_C on a traced metal"),
    ("BOTTOM_A", "no unit has its top plate on BOTTOM_A"),
])
def test_net_without_label_or_units_fails(tmp_path, capsys, net_a, message):
    print(f"centroid: checking with a = {net_a}")
    draw("centroid_on", "array_on", tmp_path)
    code, lines = check(capsys, tmp_path, obligations(tmp_path, ("array_on", net_a, "TOP_B")))
    assert code == 1
    assert lines[0] == f"midac: centroid array_on FAIL: {message}"


def test_joined_top_plates_fail(tmp_path, capsys):
    print("centroid: checking an array whose top-plate trunks are joined on met5")
    path, ports = draw("centroid_on", "array_on", tmp_path)
    (_, port_a), (_, port_b) = ports["TOP_A"], ports["TOP_B"]
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.cells if cell.name == "array_on")
    top.add(gdstk.rectangle((port_a.left, port_b.bottom), (port_b.right, port_a.top), layer=72, datatype=20))
    library.write_gds(str(path))
    code, lines = check(capsys, tmp_path, obligations(tmp_path, ("array_on", "TOP_A", "TOP_B")))
    assert code == 1
    assert lines[0] == "midac: centroid array_on FAIL: TOP_A and TOP_B are one net"


def test_polygons_touch_at_edges_and_corners():
    print("centroid: touching polygons")

    def shape(*points):
        return centroid.Shape("met4", numpy.array(points, dtype=numpy.int64))

    triangle = shape((0, 0), (10, 0), (0, 10))
    assert not triangle.is_box
    assert centroid.touch(triangle, shape((5, 5), (10, 5), (10, 10), (5, 10)))
    assert not centroid.touch(triangle, shape((6, 6), (10, 6), (10, 10), (6, 10)))
    assert centroid.touch(triangle, shape((1, 1), (2, 1), (2, 2), (1, 2)))
    assert centroid.touch(shape((1, 1), (2, 1), (2, 2), (1, 2)), triangle)
    assert centroid.touch(triangle, shape((-5, 2), (0, 2), (0, 4), (-5, 4)))
    assert not centroid.touch(triangle, shape((-5, 2), (-1, 2), (-1, 4), (-5, 4)))


@pytest.mark.parametrize("shift, state", [(0.025, "pass"), (0.035, "fail")])
def test_tolerance_edge(tmp_path, shift, state):
    # Moving one A plate by 0.025 um moves the A centroid 0.0042 um, inside the 0.005 um tolerance; 0.035 um
    # moves it 0.0058 um, just past it
    path, _ = draw("centroid_on", "array_on", tmp_path)
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.cells if cell.name == "array_on")
    top.flatten()
    site = (3 * PITCH, 4 * PITCH)
    plates = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (89, 44)
              and numpy.allclose(numpy.add(*polygon.bounding_box()), 2 * numpy.array(site))]
    assert len(plates) == 1, "the A unit at row 1, column 3 has one capm plate"
    plates[0].translate(shift, 0)
    moved = tmp_path / "moved.gds"
    library.write_gds(str(moved))
    print(f"centroid: one A plate moved by {shift} um")
    result = centroid.check_array({"cell": "array_on", "a": "TOP_A", "b": "TOP_B"}, str(moved))
    assert result.distance == pytest.approx(shift / 6, abs=1e-6)
    assert result.state == state


@pytest.mark.parametrize("via, joined", [((4.0, 4.0), False), ((8.9, 4.0), True), ((4.0, 8.9), True)])
def test_via3_past_the_plate_edge_lands_on_the_bottom_plate(via, joined):
    # The capm plate spans 1 to 9 um; a via3 of 0.2 um at x or y = 8.9 um hangs 0.1 um past its edge
    print(f"centroid: via3 at ({via[0]}, {via[1]}) um on a plate from 1 to 9 um")
    cell = gdstk.Cell("plate")
    cell.add(gdstk.rectangle((0, 0), (10, 10), layer=70, datatype=20))
    cell.add(gdstk.rectangle((1, 1), (9, 9), layer=89, datatype=44))
    cell.add(gdstk.rectangle(via, (via[0] + 0.2, via[1] + 0.2), layer=70, datatype=44))
    cell.add(gdstk.rectangle((via[0] - 0.5, via[1] - 0.5), (via[0] + 0.7, via[1] + 0.7), layer=71, datatype=20))
    cell.add(gdstk.Label("BOTTOM", (0.5, 0.5), layer=70, texttype=5))
    cell.add(gdstk.Label("TOP", (via[0] + 0.6, via[1] + 0.6), layer=71, texttype=5))
    nets = centroid.Nets(cell.get_polygons(), cell.get_labels(), 0.001)
    assert len(nets.units) == 1
    assert (nets.net("TOP") == nets.net("BOTTOM")) == joined
    assert centroid.find(nets.parent, nets.units[0][0]) == nets.net("TOP")


@pytest.mark.parametrize("left, meet", [(3, False), (2, True), (1, True)])
@pytest.mark.parametrize("reverse", [False, True])
def test_collinear_edges_meet_only_where_they_overlap(left, meet, reverse):
    # Two 2 x 2 squares side by side, bottom edges collinear and top edges collinear: a gap of 1 with the
    # second at x = 3, a shared side at 2, an overlap at 1
    print(f"centroid: squares at x = 0 and x = {left}, {'reversed' if reverse else 'in order'}")
    first = numpy.array([(0, 0), (2, 0), (2, 2), (0, 2)], dtype=numpy.int64)
    second = first + numpy.array([left, 0], dtype=numpy.int64)
    pair = (second, first) if reverse else (first, second)
    assert centroid.edges_meet(*pair) == meet
