"""Precision poly resistor."""

import gdstk
import pytest

from midac import tech
from midac.resistor import WIDTH, Resistor
from midac.shapes import LayoutError

ORIGIN = (3.0, -2.0)


def boxes(cell, name):
    """Bounding boxes (left, bottom, right, top) of a layer's shapes, rounded to the nm."""
    pair = tech.layer(name)
    return [tuple(round(value, 3) for corner in polygon.bounding_box() for value in corner)
            for polygon in cell.get_polygons() if (polygon.layer, polygon.datatype) == pair]


def drawn(length, vertical):
    cell = gdstk.Cell("resistor")
    device = Resistor(length, vertical)
    return cell, device, device.draw(cell, ORIGIN)


@pytest.mark.parametrize("length, vertical", [(9, False), (9, True), (4, False)])
def test_body_has_the_requested_length_and_width(length, vertical):
    cell, _, _ = drawn(length, vertical)
    [(left, bottom, right, top)] = boxes(cell, "poly_resistor")
    along, across = (top - bottom, right - left) if vertical else (right - left, top - bottom)
    assert (round(along, 3), round(across, 3)) == (length, WIDTH)


@pytest.mark.parametrize("length, message", [(0.45, "under the kit's minimum of 0.5 um"),
                                             (9.002, "not on the 5 nm grid")])
def test_short_or_off_grid_length_is_refused(length, message):
    with pytest.raises(LayoutError, match=message):
        Resistor(length)


@pytest.mark.parametrize("vertical", [False, True])
def test_terminals_are_met1_at_the_two_ends(vertical):
    cell, device, terminals = drawn(9, vertical)
    body = device.body(ORIGIN)
    start, end = (body.bottom, body.top) if vertical else (body.left, body.right)
    first, second = (terminal.centre[1 if vertical else 0] for terminal in terminals)
    assert first < start and second > end
    met1 = boxes(cell, "met1")
    for terminal in terminals:
        assert (terminal.left, terminal.bottom, terminal.right, terminal.top) in met1


@pytest.mark.parametrize("vertical", [False, True])
def test_extent_is_the_bounding_box_of_the_drawing(vertical):
    cell, device, _ = drawn(4, vertical)
    extent = device.extent(ORIGIN)
    (left, bottom), (right, top) = cell.bounding_box()
    assert (extent.left, extent.bottom, extent.right, extent.top) == tuple(
        round(value, 3) for value in (left, bottom, right, top))
    assert (extent.left, extent.bottom) == ORIGIN
