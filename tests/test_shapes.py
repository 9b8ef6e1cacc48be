"""Geometry helpers."""

import math

import gdstk
import pytest

from midac import tech
from midac.shapes import Box, LayoutError, check_size, cut_array, label, rect, snap, write_file


def test_snap_rounds_to_grid():
    print("shapes: snapping")
    assert snap(1.0000001) == 1.0
    assert snap(1.0026) == 1.005
    assert snap(-0.0024) == 0.0
    box = Box(0.0011, 0.0, 1.0024, 0.5)
    assert (box.left, box.right) == (0.0, 1.0)


def test_size_off_grid_is_refused():
    with pytest.raises(LayoutError, match="not on the 5 nm grid"):
        check_size("MIM width", 6.923, 2.0)


def test_size_under_minimum_is_refused():
    with pytest.raises(LayoutError, match="under the kit's minimum of 2.0 um"):
        check_size("MIM width", 1.995, 2.0)
    assert check_size("MIM width", 2.0, 2.0) == 2.0


def test_size_that_is_no_number_is_refused():
    with pytest.raises(LayoutError, match="must be a number"):
        check_size("MIM width", "7", 2.0)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_size_that_is_not_finite_is_refused(value):
    with pytest.raises(LayoutError, match=f"^MIM width must be a number of um, not {value!r}$"):
        check_size("MIM width", value, 2.0)


def test_file_in_folders_not_made_yet_is_written(tmp_path):
    path = tmp_path / "first" / "second" / "written.txt"
    assert write_file(path, lambda file: file.write_text("written\n")) == path
    assert path.read_text() == "written\n"


def test_narrow_shape_is_refused():
    cell = gdstk.Cell("narrow")
    with pytest.raises(LayoutError, match="met5 shape .* narrower than the kit's minimum of 1.6 um"):
        rect(cell, "met5", Box(0, 0, 1.595, 5))
    rect(cell, "met5", Box(0, 0, 1.6, 5))
    assert len(cell.polygons) == 1


def test_cut_array_keeps_least_spacing():
    cell = gdstk.Cell("cuts")
    cut_array(cell, "via3", Box(0, 0, 1.0, 0.6))
    rule = tech.CUTS["via3"]
    xs = sorted({round(polygon.bounding_box()[0][0], 3) for polygon in cell.polygons})
    assert len(cell.polygons) == 3 * 2
    assert xs[1] - xs[0] == pytest.approx(rule["size"] + rule["space"])


def test_cut_array_too_small_is_refused():
    with pytest.raises(LayoutError, match="cannot hold a via4 cut"):
        cut_array(gdstk.Cell("small"), "via4", Box(0, 0, 0.5, 0.5))


@pytest.mark.parametrize("name", [name for name, entry in tech.LAYERS.items() if isinstance(entry, tuple)])
def test_label_on_a_layer_without_pin_purpose_is_refused(name):
    # A label there would otherwise land on the drawn layer itself, a cut or an implant where none was meant
    cell = gdstk.Cell("labelled")
    with pytest.raises(KeyError, match=f"{name} has no pin or label purpose"):
        label(cell, name, "PORT", Box(0, 0, 1, 1))
    assert not cell.polygons and not cell.labels


def test_label_on_a_metal_takes_its_pin_and_label_purposes():
    cell = gdstk.Cell("labelled")
    label(cell, "met2", "PORT", Box(0, 0, 1, 1))
    assert [(polygon.layer, polygon.datatype) for polygon in cell.polygons] == [(69, tech.PIN)]
    assert [(text.text, text.layer, text.texttype) for text in cell.labels] == [("PORT", 69, tech.LABEL)]
