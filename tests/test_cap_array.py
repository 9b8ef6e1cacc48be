"""Unit-capacitor array generator."""

import math
from pathlib import Path

import gdstk
import numpy
import pytest

from midac import cap_array, mimcap, placer, study, tech
from midac.__main__ import main
from midac.checks import guard_ring as ring_check
from midac.checks import obligations
from midac.shapes import LayoutError

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "tests/fixtures/study_matrices.txt"
SCHEMATIC = ROOT / "cells/cap_array_6_14_centroid_correlated.spice"
CASES = ROOT / "tests/cases"
ARRANGEMENTS = ("plain", "symmetric", "correlated", "centroid_correlated")

# The tap ring's rail lies 1.34 um of capm-to-met3 space and half a 0.6 um tie pad left of the corner unit's capm.
# Its tap is 0.41 um wide, and its psdm reaches 0.125 um past the tap.
RAIL_FROM_CAPM = 1.34 + 0.3
TAP_WIDTH = 0.41
PSDM_PAST_TAP = 0.125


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


def unit_grid(rows, unit):
    """Box of every unit's plates, ring units included: (left, bottom, right, top) in um."""
    columns, pitch = len(rows[0]), unit.pitch
    return (unit.bottom.left, unit.bottom.bottom,
            (columns + 1) * pitch + unit.bottom.right, (len(rows) + 1) * pitch + unit.bottom.top)


@pytest.mark.parametrize("case, rows", SHAPES)
def test_outline_is_the_grid_of_units_in_the_tap_ring(case, rows):
    rows = rows or centroid_matrix()
    print(f"cap_array: outline of {case}, {len(rows)} by {len(rows[0])}")
    unit = mimcap.Unit()
    _, top, _ = cap_array.draw(rows, "outline")
    grid = unit_grid(rows, unit)

    # Measure the ring's margin from the rail's place by hand
    rail = unit.capm.left - RAIL_FROM_CAPM
    margin = unit.bottom.left - (rail + TAP_WIDTH / 2)
    reach = margin + TAP_WIDTH + PSDM_PAST_TAP
    expected = (grid[0] - reach, grid[1] - reach, grid[2] + reach, grid[3] + reach)
    (left, bottom), (right, top_edge) = top.bounding_box()
    assert (left, bottom, right, top_edge) == pytest.approx(expected, abs=1e-6)

    # Find the plates inside it
    plates = [polygon for polygon in top.get_polygons() if (polygon.layer, polygon.datatype) == tech.layer("met3")
              and polygon.area() > 1.0]
    (left, bottom), (right, top_edge) = gdstk.Cell("plates").add(*plates).bounding_box()
    assert (left, bottom, right, top_edge) == pytest.approx(grid, abs=1e-6)


@pytest.mark.parametrize("case, rows", SHAPES)
@pytest.mark.parametrize("layer_name", ["met2", "met5"])
def test_every_row_line_meets_one_trunk_across_its_width(case, rows, layer_name):
    rows = rows or centroid_matrix()
    print(f"cap_array: {layer_name} row lines and trunks of {case}")
    _, top, _ = cap_array.draw(rows, "trunks")
    unit = mimcap.Unit()
    pitch = unit.pitch
    # The substrate tie's met2 pad lies left of the units
    boxes = [box for box in drawn_boxes(top, layer_name) if box[0] >= unit.bottom.left]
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


@pytest.mark.parametrize("case", ["5/14 plain", "spare on the left"])
def test_spare_strap_covers_the_path_to_its_neighbour(case):
    matrix = placer.place(5, 14)["arrangements"]["plain"]["matrix"] if case == "5/14 plain" else ["AAA", ".BB", "AAA"]
    print(f"cap_array: met4 straps of the spare in {case}, {' '.join(matrix)}")
    _, top, _ = cap_array.draw(matrix, "spared")
    pitch, half = mimcap.Unit().pitch, cap_array.RING_STRAP_WIDTH / 2
    met4 = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == tech.layer("met4")]

    # Sites count the ring as row and column 0, and row 0 lies at the top
    def centre(row, column):
        return column * pitch, (len(matrix) + 1 - row) * pitch

    straps = cap_array.spare_straps(matrix)
    assert straps
    for site, neighbour in straps:
        (x, y), (other_x, other_y) = centre(*site), centre(*neighbour)
        path = gdstk.rectangle((min(x, other_x) - half, min(y, other_y) - half),
                               (max(x, other_x) + half, max(y, other_y) + half))
        uncovered = gdstk.boolean(path, met4, "not")
        assert not uncovered, f"met4 leaves {sum(polygon.area() for polygon in uncovered):.3f} um2 of the strap from " \
                              f"{site} to {neighbour} open"


def flat_boxes(top, layer_name):
    """Bounding boxes of the flattened shapes on a drawn layer."""
    return [tuple(numpy.ravel(polygon.bounding_box()).tolist()) for polygon in top.get_polygons()
            if (polygon.layer, polygon.datatype) == tech.layer(layer_name)]


def spacing(first, second):
    """Least distance between two boxes, 0 where they touch or overlap."""
    across = max(0.0, second[0] - first[2], first[0] - second[2])
    along = max(0.0, second[1] - first[3], first[1] - second[3])
    return math.hypot(across, along)


@pytest.mark.parametrize("case, rows", SHAPES)
def test_tap_ring_holds_every_capm_and_vss_has_one_label(tmp_path, capsys, case, rows):
    print(f"cap_array: tap ring of {case}")
    out = tmp_path / "ringed.gds"
    arguments = ["--matrix", ",".join(rows)] if rows else ["--study", str(STUDY), "--pick", "6/14:d"]
    assert main(["array", *arguments, "--name", "ringed", "--out", str(out)]) == 0
    rows = rows or centroid_matrix()
    sites = (len(rows) + 2) * (len(rows[0]) + 2)

    # Check the ring as the layout check does
    result = ring_check.check_ring({"cell": "ringed", "devices": "mim", "ring": "p+", "layout": str(out)})
    print(f"cap_array: {result.message}")
    assert result.state == "pass"
    assert result.gates == sites
    assert result.message.startswith(f"{sites} capm shapes in one closed p+ ring")

    # Count the labels
    top = gdstk.read_gds(str(out)).top_level()[0]
    texts = [text.text for text in top.labels]
    assert sorted(texts) == ["BOTTOM_A", "BOTTOM_B", "TOP_A", "TOP_B", "VSS"]
    vss = next(text for text in top.labels if text.text == "VSS")
    assert (vss.layer, vss.texttype) == tech.layer("met4", tech.LABEL)
    pins = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == tech.layer("met1", tech.PIN)]
    assert not pins


def test_tie_keeps_the_mim_rules_and_stacks_on_the_rail():
    rows = centroid_matrix()
    print("cap_array: the substrate tie of study 6/14:d")
    _, top, ports = cap_array.draw(rows, "tied")
    unit = mimcap.Unit()
    corner = (0.0, (len(rows) + 1) * unit.pitch)

    # Find the tie's met3 pad, the one met3 shape off the unit cell
    pads = drawn_boxes(top, "met3")
    assert len(pads) == 1
    pad = pads[0]
    capms = flat_boxes(top, "capm")
    nearest = min(spacing(pad, capm) for capm in capms)
    print(f"cap_array: tie pad {pad} lies {nearest:.3f} um from the nearest capm")
    assert nearest == pytest.approx(tech.CAPM_TO_OTHER_MET3, abs=1e-6)
    assert all(spacing(pad, capm) >= tech.CAPM_TO_OTHER_MET3 - 1e-6 for capm in capms)
    centre = ((pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)
    assert centre == pytest.approx((corner[0] + unit.capm.left - RAIL_FROM_CAPM, corner[1]))

    # Stack each via on the pad's centre
    for via in ("via", "via2", "via3"):
        cuts = [box for box in drawn_boxes(top, via)
                if box[0] < pad[2] and pad[0] < box[2] and box[1] < pad[3] and pad[1] < box[3]]
        assert len(cuts) == 1, f"{len(cuts)} {via} cuts on the tie"
        assert ((cuts[0][0] + cuts[0][2]) / 2, (cuts[0][1] + cuts[0][3]) / 2) == pytest.approx(centre)

    # Land the stack on the ring's rail and run met4 to the corner unit, where VSS is labelled
    rails = [box for box in drawn_boxes(top, "met1") if box[3] - box[1] > pad[3] - pad[1]]
    assert len(rails) == 1 and rails[0][0] <= centre[0] <= rails[0][2] and rails[0][1] < centre[1] < rails[0][3]
    straps = [box for box in drawn_boxes(top, "met4") if box[0] <= pad[0] and pad[2] <= box[2]]
    assert len(straps) == 1 and straps[0][2] >= corner[0] + unit.top.left
    layer_name, label_box = ports["VSS"]
    assert layer_name == "met4" and label_box.centre == pytest.approx(corner)


def test_library_arrays_pass_the_mim_ring_obligation(tmp_path, capsys):
    tables = [entry for entry in obligations.read(ROOT / obligations.OBLIGATIONS).rings
              if entry["devices"] == "mim" and entry["cell"].startswith("cap_array_")]
    cells = [f"cap_array_6_14_{arrangement}" for arrangement in ARRANGEMENTS]
    assert [(entry["cell"], entry["ring"]) for entry in tables] == [(cell, "p+") for cell in cells]
    for cell in cells:
        print(f"cap_array: drawing {cell}")
        assert main(["cell", cell, "--out", str(tmp_path / f"{cell}.gds")]) == 0
    text = "".join(f'[[ring]]\ncell = "{entry["cell"]}"\ndevices = "mim"\nring = "p+"\n\n' for entry in tables)
    path = tmp_path / "obligations.toml"
    path.write_text(text)
    earlier = capsys.readouterr().out
    code = main(["check-layout", "--obligations", str(path), "--layout", str(tmp_path / "{cell}.gds")])
    output = capsys.readouterr().out
    print(earlier + output, end="")
    lines = output.splitlines()
    assert code == 0
    for cell, line in zip(cells, lines):
        assert line.startswith(f"midac: guard ring {cell} mim in p+ PASS: 42 capm shapes in one closed p+ ring")
    assert lines[-1].startswith("midac: check-layout PASS: 4 of 4 rings closed and contacted; ")
