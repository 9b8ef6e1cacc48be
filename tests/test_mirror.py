"""Mirror and differential-pair generators."""

import itertools

import gdstk
import pytest

from midac import diff_pair, library, mirror, tech
from midac.mos import Row
from midac.shapes import LayoutError


def centroid(units, net):
    places = [index for index, unit in enumerate(units) if unit == net]
    return sum(places) / len(places)


@pytest.mark.parametrize("counts, expected", [
    ({"IN": 1, "OUT": 4}, ["OUT", "OUT", "IN", "OUT", "OUT"]),
    ({"IN": 1, "OUTP": 4, "OUTN": 4}, ["OUTP", "OUTN", "OUTN", "OUTP", "IN", "OUTP", "OUTN", "OUTN", "OUTP"]),
    ({"IN": 1, "OUTP": 2, "OUTN": 2}, ["OUTP", "OUTN", "IN", "OUTN", "OUTP"]),
    ({"IN": 2, "OUT": 2}, ["IN", "OUT", "OUT", "IN"]),
])
def test_order_is_a_palindrome_with_equal_centroids(counts, expected):
    print(f"mirror: order of {counts}")
    units = mirror.order(counts)
    assert units == expected
    assert units == units[::-1]
    assert {net: units.count(net) for net in counts} == counts
    assert len({centroid(units, net) for net in counts}) == 1


@pytest.mark.parametrize("counts, message", [
    ({"IN": 1, "OUT": 1}, "only one net may have an odd number of units, not IN, OUT"),
    ({"IN": 0, "OUT": 4}, "whole number of units"),
    ({"IN": 1.5, "OUT": 4}, "whole number of units"),
])
def test_order_refuses_counts_without_a_common_centroid(counts, message):
    with pytest.raises(LayoutError, match=message):
        mirror.order(counts)


def test_unit_row_shares_the_rail_between_units():
    row = mirror.unit_row("nfet_01v8", 2.0, 2.0, ["OUT", "IN", "OUT"], {"IN": "IN", "OUT": "OUT"}, "IN", "VSS")
    assert row.terminals == ["VSS", "VSS", "OUT", "VSS", "IN", "VSS", "OUT", "VSS", "VSS"]
    assert row.gates == ["VSS", "IN", "IN", "IN", "IN", "IN", "IN", "VSS"]


def test_cascode_row_shorts_its_end_dummies_to_the_end_groups():
    middles = {"IN": "MIDDLE_IN", "OUT": "MIDDLE_OUT"}
    row = mirror.cascode_row("pfet_01v8_lvt", 4.0, 0.5, [("OUT", 1), ("IN", 1)], middles,
                             {"IN": "IN", "OUT": "OUT"}, "CASCODE", "VDD")
    assert row.terminals == ["MIDDLE_OUT", "MIDDLE_OUT", "OUT", "MIDDLE_OUT", "MIDDLE_IN", "IN", "MIDDLE_IN",
                             "MIDDLE_IN"]
    assert row.gates == ["VDD", "CASCODE", "CASCODE", "VDD", "CASCODE", "CASCODE", "VDD"]


@pytest.mark.parametrize("arguments, message", [
    (dict(kind="nfet_5v0", outputs={"OUT": 4}), "unknown device"),
    (dict(style="wilson"), "unknown mirror style"),
    (dict(outputs={}), "one output or more"),
    (dict(outputs={"IN": 4}), "none of them named IN"),
    (dict(style="cascode"), "needs cascode"),
    (dict(style="cascode", cascode=("nfet_01v8", 4.0, 0.5)), "not of the mirror's polarity"),
    (dict(style="replica"), "needs replica"),
    (dict(style="replica", replica=("pfet_01v8_lvt", 25.0, 1.0, 3)), "even number of fingers"),
    (dict(style="replica", replica=("nfet_01v8", 4.0, 0.5, 2)), "not of the mirror's polarity"),
])
def test_mirror_refuses_bad_arguments(arguments, message):
    given = dict(name="refused", kind="pfet_01v8", width=4.0, length=2.0, outputs={"OUT": 4}) | arguments
    with pytest.raises(LayoutError, match=message):
        mirror.mirror(**given)


def test_nfet_replica_has_no_well_of_its_own():
    with pytest.raises(LayoutError, match="only a pfet replica"):
        mirror.mirror("refused", "nfet_01v8", 2.0, 2.0, {"OUT": 4}, style="replica",
                      replica=("nfet_01v8", 4.0, 0.5, 2), replica_well=True)


def test_pair_pattern_is_common_centroid():
    units = diff_pair.pattern(4)
    assert units == "ABBAABBA"
    assert centroid(units, "A") == centroid(units, "B")
    for bad in (3, 0, 2.0):
        with pytest.raises(LayoutError, match="even number of units"):
            diff_pair.pattern(bad)


def test_pair_row_ties_its_end_dummies_to_the_well():
    row = diff_pair.row(units=2)
    assert row.terminals == ["WELL", "TAIL", "DP", "TAIL", "DN", "TAIL", "DN", "TAIL", "DP", "TAIL", "WELL"]
    assert row.gates == ["WELL"] + ["INP"] * 2 + ["INN"] * 4 + ["INP"] * 2 + ["WELL"]
    # The left dummy lies left of the lower bar, the right dummy right of the upper bar
    assert row.tied_sides == {0: "down", 9: "up"}


def test_tied_gate_needs_a_free_side_and_room_for_its_contact():
    with pytest.raises(LayoutError, match="has a bar passing it on both sides"):
        Row("nfet_01v8", 1.0, 0.5, ["S", "D", "S", "D", "S"], ["B", "T", "A", "B"], tied={"T"}, upper="A")
    with pytest.raises(LayoutError, match="needs L of 0.27 um or more"):
        Row("nfet_01v8", 1.0, 0.15, ["S", "S", "D", "S"], ["T", "A", "A"], tied={"T"})


def polygons(cell, name):
    layer, datatype = tech.layer(name)
    return [polygon for polygon in cell.get_polygons() if polygon.layer == layer and polygon.datatype == datatype]


@pytest.mark.parametrize("name", ["mirror_tail", "mirror_loads"])
def test_two_wells_keep_their_spacing(name):
    print(f"mirror: n-well spacing of {name}")
    _, top = library.draw(name)
    wells = gdstk.boolean(polygons(top, "nwell"), [], "or")
    assert len(wells) == 2
    (_, first_bottom), (_, first_top) = wells[0].bounding_box()
    (_, second_bottom), (_, second_top) = wells[1].bounding_box()
    gap = max(second_bottom - first_top, first_bottom - second_top)
    assert gap >= tech.NWELL_SPACE - 1e-9


@pytest.mark.parametrize("name, ports", [
    ("diff_pair", {"INP", "INN", "DP", "DN", "TAIL", "WELL"}),
    ("mirror_tail", {"IN", "OUT", "VCMI", "REPLICA", "VDD"}),
    ("mirror_tail_simple", {"IN", "OUT", "VDD"}),
    ("mirror_sinks", {"IN", "OUTP", "OUTN", "CASCODE", "REPLICA", "VSS"}),
    ("mirror_loads", {"IN", "OUTP", "OUTN", "CASCODE", "VDD"}),
])
def test_cells_label_their_ports(name, ports):
    _, top = library.draw(name)
    assert {text.text for text in top.labels} == ports


def test_rails_of_one_net_are_joined():
    # Both rings of the loads are on VDD; their labelled rails must be one shape on met1
    _, top = library.draw("mirror_loads")
    rails = [text.origin for text in top.labels if text.text == "VDD"]
    assert len(rails) == 2
    metal = gdstk.boolean(polygons(top, "met1"), [], "or")
    holding = [[polygon.contain(point) for point in rails] for polygon in metal]
    assert any(all(pair) for pair in holding)
    assert not any(itertools.chain.from_iterable(pair for pair in holding if not all(pair)))


def test_ties_without_rings_are_not_joined():
    # With the rings off, each row keeps a bulk tie whose rail lies across the row's end, where a strap between
    # the two would cross the gate contacts
    cell = mirror.mirror("tied_loads", "pfet_01v8", 4.0, 2.0, {"OUTP": 2, "OUTN": 2}, style="cascode",
                         cascode=("pfet_01v8_lvt", 4.0, 0.5), guard_ring=False)
    rails = [text.origin for text in cell.labels if text.text == "VDD"]
    assert len(rails) == 2
    metal = gdstk.boolean(polygons(cell, "met1"), [], "or")
    assert not any(all(polygon.contain(point) for point in rails) for polygon in metal)


@pytest.mark.parametrize("style, extra", [
    ("simple", {}),
    ("cascode", {"cascode": ("{kind}", 4.0, 0.5)}),
    ("replica", {"replica": ("{kind}", 4.0, 0.5, 2), "gate": "BIAS"}),
])
@pytest.mark.parametrize("kind", ["nfet_01v8", "pfet_01v8"])
def test_every_style_draws_in_both_polarities(style, extra, kind):
    print(f"mirror: {style} of {kind}")
    arguments = {key: (tuple(part.format(kind=kind) if isinstance(part, str) else part for part in value)
                       if isinstance(value, tuple) else value) for key, value in extra.items()}
    cell = mirror.mirror(f"{style}_{kind}", kind, 2.0, 1.0, {"OUTP": 2, "OUTN": 2}, style=style, **arguments)
    rail = mirror.RAILS[kind[0]]
    expected = {"IN", "OUTP", "OUTN", rail} | {"cascode": {"CASCODE"}, "replica": {"BIAS", "REPLICA"}}.get(style, set())
    assert {text.text for text in cell.labels} == expected
