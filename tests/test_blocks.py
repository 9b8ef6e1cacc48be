"""Blocks: the side-channel router, the OTA and its common-mode feedback."""

import math
import re
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from midac import library, tech
from midac.blocks import channel, cmfb, ota
from midac.blocks.channel import Channels, Pin
from midac.shapes import Box, LayoutError, label, rect

ROOT = Path(__file__).resolve().parent.parent


def pin_cell(*ports):
    """A cell with a met2 pin for each (name, box) and a met1 pin for each (name, box, "met1")."""
    cell = gdstk.Cell("pins")
    for port in ports:
        name, box, layer = (*port, "met2")[:3]
        rect(cell, layer, box)
        label(cell, layer, name, box)
    return cell


def met2(cell):
    layer = tech.layer("met2")
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def labels(cell):
    return {text.text: text for text in cell.labels}


# Router: pins

def test_pins_prefer_the_bus_to_a_met1_pin():
    print("channel: a port with a met2 bus and a met1 pin")
    cell = pin_cell(("A", Box(0, 0, 1, 0.5), "met1"), ("A", Box(0, 2, 4, 2.26)))
    found = channel.pins(cell, {"A": "NET"}, 10, 20)
    assert len(found) == 1
    assert (found[0].net, found[0].layer) == ("NET", "met2")
    assert found[0].box.left == pytest.approx(10) and found[0].box.bottom == pytest.approx(22)


def test_pins_take_the_lowest_met1_pin_in_either_order():
    for first, second in ((0, 5), (5, 0)):
        print(f"channel: met1 pins at y = {first} and {second}")
        cell = pin_cell(("A", Box(0, first, 1, first + 0.5), "met1"), ("A", Box(0, second, 1, second + 0.5), "met1"))
        (found,) = channel.pins(cell, {"A": "A"}, 0, 0)
        assert found.box.bottom == pytest.approx(0)


def test_pins_leave_a_port_mapped_to_none():
    cell = pin_cell(("A", Box(0, 0, 4, 0.26)), ("B", Box(0, 2, 4, 2.26)))
    assert [pin.net for pin in channel.pins(cell, {"A": "A", "B": None}, 0, 0)] == ["A"]


@pytest.mark.parametrize("ports, nets, message", [
    ((("A", Box(0, 0, 4, 0.26)),), {"A": "A", "B": "B"}, "no pin for B"),
    ((("A", Box(0, 0, 4, 0.26)), ("C", Box(0, 2, 4, 2.26))), {"A": "A"}, "port C that the block does not map"),
])
def test_pins_refuse_a_cell_that_does_not_match_the_map(ports, nets, message):
    with pytest.raises(LayoutError, match=message):
        channel.pins(pin_cell(*ports), nets, 0, 0)


def test_pins_refuse_a_pin_with_two_labels():
    cell = pin_cell(("A", Box(0, 0, 4, 0.26)))
    label(cell, "met2", "B", Box(3, 0, 4, 0.26))
    with pytest.raises(LayoutError, match="carries 2 labels"):
        channel.pins(cell, {"A": "A", "B": "B"}, 0, 0)


# Router: channels

@pytest.mark.parametrize("sides, order, message", [
    ({"A": "left"}, {"left": ["A", "B"]}, "lists B, which are not on that side"),
    ({"A": "left", "B": "right"}, {"left": ["A"]}, "no channel order for B"),
])
def test_channels_refuse_an_order_that_does_not_match_the_sides(sides, order, message):
    with pytest.raises(LayoutError, match=message):
        Channels(sides, order)


def test_trunks_step_out_from_the_column():
    channels = Channels({"A": "left", "B": "left", "C": "right"}, {"left": ["A", "B"], "right": ["C"]})
    places = channels.trunk_x((-10, 10))
    assert places["A"] == pytest.approx(-10 - channel.CHANNEL_GAP - channel.TRUNK / 2)
    assert places["A"] - places["B"] == pytest.approx(channel.TRUNK_PITCH)
    assert places["C"] == pytest.approx(-places["A"])


def stub_pin(net, y):
    return Pin(net, "met2", Box(-5, y - channel.STUB / 2, 5, y + channel.STUB / 2))


@pytest.mark.parametrize("passing_y, sign", [(0.4, -1), (-0.4, 1)])
def test_landing_moves_away_from_a_stub_that_runs_past(passing_y, sign):
    print(f"channel: a stub running past at {passing_y} um")
    channels = Channels({"NEAR": "left", "FAR": "left"}, {"left": ["NEAR", "FAR"]})
    channels.add(stub_pin("NEAR", 0))
    channels.add(stub_pin("FAR", passing_y))
    places = channels.trunk_x((-5, 5))
    shift = channels.landing_offset(channels.stubs[0], places)
    assert shift == pytest.approx(sign * (channel.LANDING_ACROSS - channel.STUB) / 2)
    # The far stub ends at its own trunk beyond and keeps its landing centred
    assert channels.landing_offset(channels.stubs[1], places) == 0


def test_landing_refuses_stubs_running_past_on_both_sides():
    channels = Channels({"NEAR": "left", "FAR": "left", "FARTHER": "left"}, {"left": ["NEAR", "FAR", "FARTHER"]})
    for net, y in (("NEAR", 0), ("FAR", 0.4), ("FARTHER", -0.4)):
        channels.add(stub_pin(net, y))
    with pytest.raises(LayoutError, match="stubs running past its landing on both sides"):
        channels.landing_offset(channels.stubs[0], channels.trunk_x((-5, 5)))


def test_draw_refuses_a_port_that_no_pin_reaches():
    channels = Channels({"A": "left", "B": "right"}, {"left": ["A"], "right": ["B"]})
    channels.add(stub_pin("A", 0))
    with pytest.raises(LayoutError, match="no pin reaches the ports B"):
        channels.draw(gdstk.Cell("block"), (-5, 5), 10, ("A", "B"))


def test_draw_labels_a_port_at_the_top_of_its_trunk():
    channels = Channels({"A": "left"}, {"left": ["A"]})
    channels.add(stub_pin("A", 0))
    cell = gdstk.Cell("block")
    channels.draw(cell, (-5, 5), 10, ("A",))
    x, y = labels(cell)["A"].origin
    assert x == pytest.approx(channels.trunk_x((-5, 5))["A"])
    assert 10 - channel.PORT_LENGTH < y <= 10 + channel.TRUNK


# OTA

@pytest.fixture(scope="module")
def ota_drawing():
    print("ota: drawing the OTA")
    return ota.draw()


def test_ota_labels_the_ports_of_its_schematic(ota_drawing):
    _, top = ota_drawing
    assert set(labels(top)) == set(library.schematic_ports("ota"))


def test_ota_halves_have_their_trunks_at_equal_distances(ota_drawing):
    _, top = ota_drawing
    channels = Channels({net: "left" for net in ota.LEFT} | {net: "right" for net in ota.RIGHT},
                        {"left": ota.LEFT, "right": ota.RIGHT})
    places = channels.trunk_x((-1, 1))
    for left, right in (("FOLDN", "FOLDP"), ("OUTN", "OUTP"), ("INP", "INN")):
        print(f"ota: trunks of {left} and {right}")
        assert places[left] == pytest.approx(-places[right])
    # The drawn port labels sit on the same mirrored pairs
    found = labels(top)
    assert found["INP"].origin[0] == pytest.approx(-found["INN"].origin[0])
    assert found["OUTN"].origin[0] == pytest.approx(-found["OUTP"].origin[0])


def test_ota_column_is_centred_on_the_pair(ota_drawing):
    _, top = ota_drawing
    references = {reference.cell.name: reference for reference in top.references}
    assert set(references) == {"ota_resistor", "ota_bias", "mirror_sinks", "ota_folding", "mirror_loads",
                               "diff_pair", "mirror_tail"}
    for name, reference in references.items():
        (left, _), (right, _) = reference.bounding_box()
        assert (left + right) / 2 == pytest.approx(0, abs=0.01), name
    bottoms = [references[name].bounding_box()[0][1] for name in ("ota_resistor", "mirror_sinks", "diff_pair")]
    assert bottoms == sorted(bottoms)


def test_ota_without_the_pair_ring_keeps_its_ports():
    _, top = ota.draw(pair_guard_ring=False)
    assert set(labels(top)) == set(ota.PORTS)


# CMFB

@pytest.fixture(scope="module")
def cmfb_top():
    print("cmfb: drawing the common-mode feedback")
    drawing = cmfb.draw()
    return next(cell for cell in drawing.top_level() if cell.name == "cmfb")


def test_cmfb_labels_the_ports_of_its_schematic(cmfb_top):
    assert set(labels(cmfb_top)) == set(library.schematic_ports("cmfb"))


def test_cmfb_has_a_unit_and_a_switch_for_each_of_its_capacitors(cmfb_top):
    names = [reference.cell.name for reference in cmfb_top.references]
    assert names.count("cmfb_unit") == 8
    assert names.count("switch_complementary") == 8


def test_cmfb_halves_are_images_about_the_axis(cmfb_top):
    """Each reference and each met2 shape has its image in x = 0, the axis shapes being their own."""
    places = sorted((reference.cell.name, round(reference.origin[0], 3), round(reference.origin[1], 3))
                    for reference in cmfb_top.references)
    images = sorted((name, round(-x, 3) + 0.0, y) for name, x, y in places)
    assert places == images
    boxes = {tuple(round(value, 3) for value in (*polygon.bounding_box()[0], *polygon.bounding_box()[1]))
             for polygon in met2(cmfb_top)}
    for left, bottom, right, top in boxes:
        assert (round(-right, 3) + 0.0, bottom, round(-left, 3) + 0.0, top) in boxes
    assert labels(cmfb_top)["OUTP"].origin[0] == pytest.approx(-labels(cmfb_top)["OUTN"].origin[0])


def test_cmfb_refuses_a_bad_name():
    with pytest.raises(LayoutError):
        cmfb.draw("cmfb feedback")


# Floorplan of the OTA's datasheet

FLOORPLAN_PARTS = ("ota", "cmfb", "cap_array_6_14_centroid_correlated", "switch_complementary", "switch_nfet")


def drawn_size(cell):
    path = ROOT / f"build/gds/{cell}.gds"
    assert path.is_file(), f"no GDS at {path}; run make first"
    top = [each for each in gdstk.read_gds(str(path)).top_level() if each.name == cell]
    assert len(top) == 1, f"{path} holds no top cell {cell}"
    (left, bottom), (right, upper) = top[0].bounding_box()
    return round(right - left, 2), round(upper - bottom, 2)


def floorplan_rows(text):
    """Rows of the floorplan table: part, count, cell size and area as printed."""
    section = text.split("Floorplan\n---------\n", 1)
    assert len(section) == 2, "the OTA's datasheet has no Floorplan section"
    rows = {}
    for line in section[1].splitlines():
        found = re.fullmatch(r"``(\w+)``\s+(\d+)\s+([\d.]+) x ([\d.]+)\s+([\d,]+)", line.strip())
        if found:
            rows[found[1]] = (int(found[2]), float(found[3]), float(found[4]), int(found[5].replace(",", "")))
        total = re.fullmatch(r"Total\s+([\d,]+)", line.strip())
        if total:
            rows["Total"] = int(total[1].replace(",", ""))
    return rows


def filter_instances():
    """Instances of each subcircuit in the filter's schematic."""
    lines = (ROOT / "cells/sc_filter_6_14.spice").read_text().splitlines()
    return Counter(line.split()[-1] for line in lines if line.startswith(("X", "x")) and "=" not in line.split()[-1])


def test_floorplan_table_matches_the_drawn_cells():
    rows = floorplan_rows((ROOT / "doc/source/ota.rst").read_text())
    instances = filter_instances()
    total = 0.0
    for part in FLOORPLAN_PARTS:
        width, height = drawn_size(part)
        area = instances[part] * width * height
        print(f"floorplan: {part} {instances[part]} x {width} x {height} um = {area:.0f} um2")
        assert rows[part] == (instances[part], width, height, round(area))
        total += area
    assert rows["Total"] == round(total)


def test_floorplan_sketch_matches_the_drawn_cells():
    text = (ROOT / "doc/source/ota.rst").read_text()
    sizes = {part: drawn_size(part) for part in FLOORPLAN_PARTS}
    width = 3 * max(sizes["ota"][0], sizes["cmfb"][0])
    height = sizes["ota"][1] + sizes["cmfb"][1] + sizes["cap_array_6_14_centroid_correlated"][1]
    assert 2 * sizes["cap_array_6_14_centroid_correlated"][0] <= width
    instances = filter_instances()
    for part in ("switch_complementary", "switch_nfet"):
        count = instances[part]
        across = math.floor(width / sizes[part][0])
        rows = math.ceil(count / across)
        height += rows * sizes[part][1]
        print(f"floorplan: {part} in {rows} rows of up to {across}, {rows * sizes[part][1]:.2f} um")
        assert f"{part}, {rows} rows of up to {across}" in text
        assert f"{rows * sizes[part][1]:.2f} um" in text
    print(f"floorplan: {width:.2f} x {height:.2f} um")
    assert f"{width:.2f} x {height:.2f} um ({round(width * height):,} um2)" in text


def test_floorplan_table_refuses_a_stale_row():
    text = (ROOT / "doc/source/ota.rst").read_text()
    rows = floorplan_rows(text.replace("61.87 x 155.09", "61.87 x 150.09", 1))
    assert rows["ota"][2] == 150.09 and rows["ota"][2] != drawn_size("ota")[1]
    with pytest.raises(AssertionError, match="no Floorplan section"):
        floorplan_rows(text.replace("Floorplan\n---------\n", "Plan\n----\n"))
