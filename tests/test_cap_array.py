"""Unit-capacitor array generator."""

from pathlib import Path

import gdstk
import pytest

from midac import cap_array, mimcap, study, tech
from midac.__main__ import main
from midac.shapes import LayoutError

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "tests/fixtures/study_matrices.txt"
SCHEMATIC = ROOT / "cells/cap_array_6_14_centroid_correlated.spice"
CASES = ROOT / "tests/cases"


def centroid_matrix():
    return study.pick(STUDY, "6/14:d")


@pytest.mark.parametrize("rows, message", [
    ([], "the matrix is empty"),
    (["ABB", "AB"], "ragged"),
    (["ABB", "ACB"], "unknown labels C"),
    (["AAA", "AAA"], "at least one A and one B"),
])
def test_bad_matrix_is_refused(rows, message):
    print(f"cap_array: refusing {rows}")
    with pytest.raises(LayoutError, match=message):
        cap_array.draw(rows, "refused")


def test_counts_that_differ_from_schematic_are_refused():
    with pytest.raises(LayoutError, match=r"A: 6 drawn, 5 in the schematic"):
        cap_array.draw(centroid_matrix(), "refused", CASES / "cap_array_6_14_five_a.spice")


def test_multiplied_instance_is_refused():
    with pytest.raises(LayoutError, match="has a multiplier"):
        cap_array.draw(centroid_matrix(), "refused", CASES / "cap_array_6_14_multiplied.spice")


def test_missing_schematic_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="does not exist"):
        cap_array.draw(centroid_matrix(), "refused", tmp_path / "absent.spice")


def test_refused_drawing_writes_no_gds(tmp_path, capsys):
    out = tmp_path / "refused.gds"
    code = main(["array", "--matrix", "ABB,AB", "--name", "refused", "--out", str(out)])
    assert code == 2
    assert not out.exists()
    assert "ragged" in capsys.readouterr().err


def test_schematic_counts_match_the_study_matrix():
    assert cap_array.schematic_counts(SCHEMATIC) == {"A": 6, "B": 14, "dummy": 22}


def drawn_boxes(top, layer_name):
    """Bounding boxes of the top cell's own shapes on a drawn layer."""
    boxes = []
    for polygon in top.polygons:
        if (polygon.layer, polygon.datatype) == tech.layer(layer_name):
            (left, bottom), (right, top_edge) = polygon.bounding_box()
            boxes.append((left, bottom, right, top_edge))
    return boxes


def test_drawn_feeds_follow_the_matrix(tmp_path):
    print("cap_array: reading feeds back from the GDS")
    rows = centroid_matrix()
    out = tmp_path / "array.gds"
    main(["array", "--study", str(STUDY), "--pick", "6/14:d", "--name", "array",
          "--schematic", str(SCHEMATIC), "--out", str(out)])
    library = gdstk.read_gds(str(out))
    top = next(cell for cell in library.top_level() if cell.name == "array")
    pitch = 8.75
    found = {}
    for left, bottom, right, top_edge in drawn_boxes(top, "via4"):
        x, y = (left + right) / 2, (bottom + top_edge) / 2
        column, row_from_bottom = round(x / pitch), round(y / pitch)
        offset = y - row_from_bottom * pitch
        found[(len(rows) + 1 - row_from_bottom, column)] = "A" if offset > 0 else "B"
    drawn = ["".join(found[(row, column)] for column in range(1, len(rows[0]) + 1)) for row in range(1, len(rows) + 1)]
    assert drawn == rows
    capm = [polygon for cell in library.cells for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == tech.layer("capm")]
    assert len(capm) == 1 and len(top.references) == 42


def test_unit_between_foreign_nets_is_refused():
    with pytest.raises(LayoutError, match="XB14 joins TOP_A and BOTTOM_B"):
        cap_array.draw(centroid_matrix(), "refused", CASES / "cap_array_6_14_crossed_unit.spice")


@pytest.mark.parametrize("side, message", [("6.923", "not on the 5 nm grid"), ("4.995", "at least 5.0 um a side")])
def test_refused_unit_writes_no_gds(tmp_path, capsys, side, message):
    out = tmp_path / "refused.gds"
    code = main(["array", "--matrix", "AB,BA", "--side", side, "--name", "refused", "--out", str(out)])
    assert code == 2
    assert not out.exists()
    assert message in capsys.readouterr().err


SHAPES = [("study 6/14:d", None), ("two rows", ["ABA", "BAB"]), ("one row", ["AB"]), ("one column", ["A", "B", "B"])]


@pytest.mark.parametrize("case, rows", SHAPES)
def test_outline_is_the_grid_of_units(case, rows):
    rows = rows or centroid_matrix()
    print(f"cap_array: outline of {case}, {len(rows)} by {len(rows[0])}")
    unit = mimcap.Unit()
    _, top, _ = cap_array.draw(rows, "outline")
    columns, pitch = len(rows[0]), unit.pitch
    expected = (unit.bottom.left, unit.bottom.bottom,
                (columns + 1) * pitch + unit.bottom.right, (len(rows) + 1) * pitch + unit.bottom.top)
    (left, bottom), (right, top_edge) = top.bounding_box()
    assert (left, bottom, right, top_edge) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("case, rows", SHAPES)
@pytest.mark.parametrize("layer_name", ["met2", "met5"])
def test_every_row_line_meets_one_trunk_across_its_width(case, rows, layer_name):
    rows = rows or centroid_matrix()
    print(f"cap_array: {layer_name} row lines and trunks of {case}")
    _, top, _ = cap_array.draw(rows, "trunks")
    pitch = mimcap.Unit().pitch
    boxes = drawn_boxes(top, layer_name)
    trunks = [box for box in boxes if box[2] - box[0] < pitch]
    lines = [box for box in boxes if box[2] - box[0] >= pitch]
    assert len(trunks) == 2 and len(lines) == 2 * len(rows)
    for line in lines:
        meeting = [trunk for trunk in trunks if trunk[0] < line[2] and trunk[2] > line[0]
                   and trunk[1] < line[3] and trunk[3] > line[1]]
        assert len(meeting) == 1, f"{layer_name} line {line} meets {len(meeting)} trunks"
        trunk = meeting[0]
        assert trunk[1] <= line[1] + 1e-9 and trunk[3] >= line[3] - 1e-9, \
            f"{layer_name} trunk {trunk} covers only part of line {line}"


# Sites count the ring as row and column 0
@pytest.mark.parametrize("matrix, straps", [
    # Ring on the left only
    (["AAA", ".BB", "AAA"], [((2, 1), (2, 0))]),
    # Tied spare on the left only, that spare tied through the one above it
    (["A.AA", "B..B", "AAAA"], [((1, 2), (0, 2)), ((2, 2), (1, 2)), ((2, 3), (2, 2))]),
])
def test_spare_is_strapped_to_its_left_neighbour(matrix, straps):
    print(f"cap_array: straps of the spares in {matrix}")
    assert cap_array.spare_straps(matrix) == straps
