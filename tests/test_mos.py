"""MOSFET rows, guard rings and the switch and logic cells."""

import re
from pathlib import Path

import gdstk
import pytest

from midac import guard_ring, library, logic, mos, rows, switch, tech
from midac.__main__ import main
from midac.shapes import Box, LayoutError

ROOT = Path(__file__).resolve().parent.parent


def shapes(cell, name):
    layer, datatype = tech.layer(name)
    return [polygon for polygon in cell.get_polygons() if (polygon.layer, polygon.datatype) == (layer, datatype)]


def gates(cell):
    """Poly over diffusion, merged."""
    return gdstk.boolean(shapes(cell, "poly"), shapes(cell, "diff"), "and")


def inside(box, polygon):
    (left, bottom), (right, top) = polygon.bounding_box()
    return box.left - 1e-6 <= left and right <= box.right + 1e-6 and box.bottom - 1e-6 <= bottom and top <= box.top + 1e-6


# Kit models

@pytest.mark.parametrize("kind, width, length, message", [
    ("pfet_01v8_lvt", 1.5, 0.15, r"no model of pfet_01v8_lvt with W = 1.5 um and L = 0.15 um.*least L is 0.35"),
    ("nfet_01v8_lvt", 0.3, 0.15, r"no model of nfet_01v8_lvt with W = 0.3 um.*least W 0.42"),
    ("nfet_01v8", 1.0, 25.0, r"no model of nfet_01v8 with W = 1.0 um and L = 25.0 um"),
])
def test_sizes_without_a_model_are_refused(kind, width, length, message):
    print(f"mos: refusing {kind} W = {width} L = {length}")
    with pytest.raises(LayoutError, match=message):
        mos.check_model(kind, width, length)


@pytest.mark.parametrize("kind, width, length", [
    ("pfet_01v8_lvt", 1.5, 0.35), ("nfet_01v8_lvt", 0.42, 0.15), ("nfet_01v8", 1.0, 0.15), ("pfet_01v8", 2.0, 0.15),
])
def test_sizes_with_a_model_pass(kind, width, length):
    mos.check_model(kind, width, length)


def test_unknown_device_is_refused():
    with pytest.raises(LayoutError, match="unknown device 'nfet_nokit'"):
        mos.Row("nfet_nokit", 1.0, 0.15, ["S", "D"], ["G"])


def test_models_need_the_kit(monkeypatch):
    mos.model_bins.cache_clear()
    monkeypatch.delenv("PDK_ROOT")
    try:
        with pytest.raises(LayoutError, match="PDK_ROOT is not set"):
            mos.model_bins("nfet_01v8")
    finally:
        mos.model_bins.cache_clear()


def test_missing_model_file_is_refused(monkeypatch, tmp_path):
    mos.model_bins.cache_clear()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    try:
        with pytest.raises(LayoutError, match="the kit has no MOSFET models"):
            mos.model_bins("nfet_01v8")
    finally:
        mos.model_bins.cache_clear()


# Rows

@pytest.mark.parametrize("terminals, gates, message", [
    (["S", "D"], ["G", "G"], "one terminal more than its 2 gates"),
    (["S", "D", "S", "D"], ["A", "B", "C"], "at most two gate nets"),
    (["S"], [], "one terminal more than its 0 gates"),
])
def test_bad_rows_are_refused(terminals, gates, message):
    with pytest.raises(LayoutError, match=message):
        mos.Row("nfet_01v8", 1.0, 0.15, terminals, gates)


def test_off_grid_width_is_refused():
    with pytest.raises(LayoutError, match="not on the 5 nm grid"):
        mos.Row("nfet_01v8", 1.002, 0.15, ["S", "D"], ["G"])


def test_row_draws_a_gate_per_finger_and_contacts_every_terminal():
    row = mos.Row("nfet_01v8_lvt", 1.5, 0.15, ["A", "A", "B", "B", "A"], ["CLKB", "CLK", "CLKB", "CLK"])
    cell = gdstk.Cell("row")
    stubs = row.draw(cell)
    found = sorted(gates(cell), key=lambda polygon: polygon.bounding_box()[0][0])
    print(f"mos: {len(found)} gates")
    assert len(found) == 4
    for polygon, index in zip(found, range(4)):
        (left, bottom), (right, top) = polygon.bounding_box()
        assert (round(right - left, 3), round(top - bottom, 3)) == (0.15, 1.5)
        assert round(left, 3) == row.gate_left(index)
    contacts = shapes(cell, "licon")
    for index in range(5):
        x = row.terminal_centre(index)
        column = [polygon for polygon in contacts if abs(polygon.bounding_box()[0][0] + 0.085 - x) < 1e-6
                  and polygon.bounding_box()[1][1] <= 1.5]
        assert len(column) == 4, f"terminal {index} has {len(column)} contacts"
    assert [stub.net for stub in stubs] == ["A", "A", "B", "B", "A", "CLK", "CLKB"]


@pytest.mark.parametrize("kind, width, length, fingers", [
    ("nfet_01v8", 1.0, 0.15, 1), ("nfet_01v8_lvt", 1.5, 0.15, 4), ("pfet_01v8_lvt", 1.5, 0.35, 2),
    ("nfet_01v8", 2.0, 0.5, 3),
])
def test_diffusion_ends_past_the_outer_gates(kind, width, length, fingers):
    row = mos.transistor(kind, width, length, fingers=fingers)
    cell = gdstk.Cell("row")
    row.draw(cell)
    (left, _), (right, _) = gdstk.boolean(shapes(cell, "diff"), [], "or")[0].bounding_box()
    edges = sorted(polygon.bounding_box()[0][0] for polygon in gates(cell))
    first, last = edges[0], edges[-1] + length
    print(f"mos: {fingers} x {width}/{length} diffusion {left:.3f} to {right:.3f} um, gates {first:.3f} to {last:.3f} um")
    assert first - left == pytest.approx(mos.END, abs=1e-6)
    assert right - last == pytest.approx(mos.END, abs=1e-6)
    assert row.right == pytest.approx(right, abs=1e-6)


MOS_CELLS = [name for name in library.CELLS if not name.startswith("cap_array")]


def bounding_box(cell, names):
    """(left, bottom, right, top) of a cell's shapes on the named layers."""
    boxes = [polygon.bounding_box() for name in names for polygon in shapes(cell, name)]
    return (min(box[0][0] for box in boxes), min(box[0][1] for box in boxes),
            max(box[1][0] for box in boxes), max(box[1][1] for box in boxes))


@pytest.mark.parametrize("name", MOS_CELLS)
def test_extent_is_the_box_of_diffusion_poly_and_pads(monkeypatch, name):
    drawn = []
    draw = mos.Row.draw

    def recorded(row, cell):
        stubs = draw(row, cell)
        drawn.append((row, cell))
        return stubs

    monkeypatch.setattr(mos.Row, "draw", recorded)
    library.draw(name)
    print(f"mos: {name} draws {len(drawn)} rows")
    assert drawn
    for row, cell in drawn:
        extent = row.extent()
        # The pads' li1 sets the ends, the poly bars the top and bottom
        found = bounding_box(cell, ("diff", "poly", "li1"))
        assert (extent.left, extent.bottom, extent.right, extent.top) == pytest.approx(found, abs=1e-6)


def test_bulk_stubs_land_on_the_nearest_ring_side():
    # Gate H's bar runs below the row and G's above, so the tied end gate takes its pad above
    row = mos.Row("nfet_01v8", 1.0, 0.5, ["VSS", "S", "D", "VSS"], ["H", "G", "VSS"], tied={"VSS"}, upper="G")
    assert row.tied_sides == {2: "up"}
    cell = gdstk.Cell("block")
    _, _, ring = rows.Block(row, "VSS").draw(cell)
    landed = {side: {round((polygon.bounding_box()[0][0] + polygon.bounding_box()[1][0]) / 2, 3)
                     for polygon in shapes(cell, "mcon") if inside(ring.lines[side], polygon)}
              for side in ("bottom", "top")}
    terminals = {row.terminal_centre(0), row.terminal_centre(3)}
    pad = round(row.gate_left(2) + row.length / 2, 3)
    print(f"rows: mcons of the bottom side at {sorted(landed['bottom'])}, of the top side at {sorted(landed['top'])}")
    assert terminals <= landed["bottom"] and not terminals & landed["top"]
    assert pad in landed["top"] and pad not in landed["bottom"]


def test_gate_bars_take_one_net_each_side():
    row = mos.Row("nfet_01v8", 1.0, 0.15, ["VSS", "MID", "Y"], ["A", "B"], internal={"MID"})
    assert row.sides == {"A": "up", "B": "down"}
    assert row.pad_centre("up")[0] < 0 < row.right < row.pad_centre("down")[0]


def test_transistor_puts_dummies_on_the_bulk_net():
    row = mos.transistor("nfet_01v8", 1.0, 0.5, fingers=2, dummies=1, bulk="VSS")
    assert row.terminals == ["VSS", "S", "D", "S", "VSS"]
    assert row.gates == ["VSS", "G", "G", "VSS"]
    with pytest.raises(LayoutError, match="whole number of fingers"):
        mos.transistor("nfet_01v8", 1.0, 0.5, fingers=0)


# Guard rings

def test_ring_is_closed_and_contacted_on_every_side():
    cell = gdstk.Cell("ring")
    ring = guard_ring.draw(cell, Box(0, 0, 4, 3), "p+", "VSS")
    tap = gdstk.boolean(shapes(cell, "tap"), [], "or")
    outer = ring.outer
    assert abs(sum(polygon.area() for polygon in tap) - (outer.width * outer.height - 12)) < 1e-6
    middle = guard_ring.WIDTH / 2
    loop = [(x / 10, -middle) for x in range(-2, 43)] + [(x / 10, 3 + middle) for x in range(-2, 43)]
    loop += [(-middle, y / 10) for y in range(-2, 33)] + [(4 + middle, y / 10) for y in range(-2, 33)]
    assert all(gdstk.inside(loop, tap)), "the tap must run all round"
    contacts = shapes(cell, "licon")
    for side, line in ring.lines.items():
        on_side = [polygon for polygon in contacts if inside(line, polygon)]
        print(f"guard_ring: {len(on_side)} contacts on the {side} side")
        assert len(on_side) >= 5
    assert {text.text for text in cell.labels} == {"VSS"}
    assert shapes(cell, "psdm") and not shapes(cell, "nsdm") and not shapes(cell, "nwell")


@pytest.mark.parametrize("sides", [guard_ring.SIDES, ("bottom", "left", "right"), ("top", "left")])
def test_ring_li1_is_one_loop_whose_sides_overlap(sides):
    cell = gdstk.Cell("ring")
    inner = Box(0, 0, 4, 3)
    ring = guard_ring.draw(cell, inner, "p+", "VSS", sides=sides)
    merged = gdstk.boolean(shapes(cell, "li1"), [], "or")
    print(f"guard_ring: li1 of sides {', '.join(sides)} merges into {len(merged)} polygon")
    assert len(merged) == 1
    if sides == guard_ring.SIDES:
        loop, hole = ring.outer.grown(-tech.TAP_ENCLOSES_CONTACT), inner.grown(tech.TAP_ENCLOSES_CONTACT)
        assert merged[0].area() == pytest.approx(loop.width * loop.height - hole.width * hole.height, abs=1e-6)
        (left, bottom), (right, top) = merged[0].bounding_box()
        assert (left, bottom, right, top) == pytest.approx((loop.left, loop.bottom, loop.right, loop.top))

    # Overlap each side line with the lines it meets, rather than abut them, and run the rail its length
    contact = tech.CUTS["licon"]["size"]
    for side in sorted(set(sides) & {"left", "right"}):
        for end in sorted(set(sides) & {"bottom", "top"}):
            overlap = gdstk.boolean(gdstk.rectangle(*corners(ring.lines[side])),
                                    gdstk.rectangle(*corners(ring.lines[end])), "and")
            assert sum(polygon.area() for polygon in overlap) == pytest.approx(contact * contact), \
                f"the {side} line meets the {end} line without overlapping it"
    if "left" in sides:
        low = ring.lines["bottom"].bottom if "bottom" in sides else ring.lines["left"].bottom
        high = ring.lines["top"].top if "top" in sides else ring.lines["left"].top
        assert (ring.rail.bottom, ring.rail.top) == pytest.approx((low, high))


def corners(box):
    return (box.left, box.bottom), (box.right, box.top)


def test_unlabelled_ring_keeps_its_rail_and_contacts():
    print("guard_ring: a p+ ring drawn without its label")
    labelled, unlabelled = gdstk.Cell("labelled"), gdstk.Cell("unlabelled")
    guard_ring.draw(labelled, Box(0, 0, 4, 3), "p+", "VSS")
    ring = guard_ring.draw(unlabelled, Box(0, 0, 4, 3), "p+", "VSS", labelled=False)
    assert not unlabelled.labels
    pin = tech.layer("met1", tech.PIN)
    pins = [polygon for polygon in unlabelled.polygons if (polygon.layer, polygon.datatype) == pin]
    assert not pins
    for name in ("tap", "psdm", "licon", "li1", "mcon", "met1"):
        assert len(shapes(unlabelled, name)) == len(shapes(labelled, name)), f"{name} differs"
    assert any(inside(ring.rail, polygon) for polygon in shapes(unlabelled, "met1"))


def test_n_ring_sits_in_its_well():
    cell = gdstk.Cell("ring")
    ring = guard_ring.draw(cell, Box(0, 0, 4, 3), "n+", "VDD")
    (left, bottom), (right, top) = shapes(cell, "nwell")[0].bounding_box()
    assert (left, bottom, right, top) == pytest.approx((ring.outer.left - 0.18, ring.outer.bottom - 0.18,
                                                        ring.outer.right + 0.18, ring.outer.top + 0.18))


def test_tie_draws_one_side():
    cell = gdstk.Cell("tie")
    ring = guard_ring.draw(cell, Box(0, 0, 4, 3), "p+", "VSS", sides=("bottom",))
    assert list(ring.lines) == ["bottom"]
    (left, bottom), (right, top) = gdstk.boolean(shapes(cell, "tap"), [], "or")[0].bounding_box()
    assert (left, bottom, right, top) == pytest.approx((ring.outer.left, ring.outer.bottom, ring.outer.right, 0))


@pytest.mark.parametrize("sides", [guard_ring.SIDES, ("bottom",), ("top",), ("left",), ("right",), ("top", "right")])
def test_rail_contacts_lie_on_the_rail_and_the_tap_line(sides):
    cell = gdstk.Cell("tie")
    ring = guard_ring.draw(cell, Box(0, 0, 4, 3), "p+", "VSS", sides=sides)
    # The kit's m1.4: met1 encloses mcon by 0.03 um
    rail = ring.rail.grown(-0.03)
    lines = gdstk.boolean(shapes(cell, "li1"), [], "or")
    mcons = shapes(cell, "mcon")
    print(f"guard_ring: {len(mcons)} rail contacts of the {'+'.join(sides)} tie")
    assert mcons
    for mcon in mcons:
        (left, bottom), (right, top) = mcon.bounding_box()
        assert rail.left - 1e-6 <= left and right <= rail.right + 1e-6
        assert rail.bottom - 1e-6 <= bottom and top <= rail.top + 1e-6
        outside = sum(part.area() for part in gdstk.boolean(mcon, lines, "not"))
        assert outside < 1e-9, f"mcon at ({left:.3f}, {bottom:.3f}) leaves li1"


@pytest.mark.parametrize("kind, sides, message", [
    ("x+", guard_ring.SIDES, "unknown ring kind 'x\\+'"),
    ("p+", ("middle",), "not middle"),
    ("p+", (), "not none"),
])
def test_bad_rings_are_refused(kind, sides, message):
    with pytest.raises(LayoutError, match=message):
        guard_ring.draw(gdstk.Cell("bad"), Box(0, 0, 4, 3), kind, "VSS", sides)


# Cells

def test_switch_below_the_least_width_is_refused():
    with pytest.raises(LayoutError, match="3.0 um of main width or more, not 2.8 um"):
        switch.complementary(width=1.4)


@pytest.mark.parametrize("name, count, ports", [
    ("switch_complementary", 8, {"A", "B", "CLK", "CLKB", "VDD", "VSS"}),
    ("switch_complementary_bare", 4, {"A", "B", "CLK", "CLKB", "VDD", "VSS"}),
    ("switch_nfet", 8, {"A", "B", "CLK", "CLKB", "VSS"}),
    ("inverter", 4, {"A", "Y", "VDD", "VSS"}),
    ("nand2", 4, {"A", "B", "Y", "VDD", "VSS"}),
    ("phase_driver", 36, {"A", "CLK", "CLKB", "VDD", "VSS"}),
])
def test_cells_match_their_schematics_in_count_and_ports(name, count, ports):
    cell = library.draw(name)[1]
    found = gates(cell)
    text = (ROOT / f"cells/{name}.spice").read_text()
    devices = re.findall(r"^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__", text, re.M)
    header = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M)[1].split()
    print(f"cells: {name} has {len(found)} gates and ports {sorted(ports)}")
    assert len(found) == count == len(devices)
    assert {text.text for text in cell.labels} == ports == set(header)


def test_switch_without_guard_ring_keeps_its_ties():
    cell = switch.complementary(guard_ring=False)
    ties = gdstk.boolean(shapes(cell, "tap"), [], "or")
    assert len(ties) == 2, "one tie a row"
    for tie in ties:
        (left, bottom), (right, top) = tie.bounding_box()
        assert abs(tie.area() - (right - left) * (top - bottom)) < 1e-6, "a tie is one straight strip"
    assert len(gates(cell)) == 8 and {text.text for text in cell.labels} >= {"VDD", "VSS"}


def test_cell_command_writes_gds(tmp_path, capsys):
    path = tmp_path / "inverter.gds"
    assert main(["cell", "inverter", "--out", str(path)]) == 0
    library_read = gdstk.read_gds(str(path))
    assert [cell.name for cell in library_read.top_level()] == ["inverter"]
    assert "ports A Y VDD VSS" in capsys.readouterr().out


def test_unknown_cell_is_refused():
    with pytest.raises(LayoutError, match="no cell 'nokit_cell'"):
        library.write("nokit_cell", "unused.gds")


def test_nfet_switch_below_the_least_width_is_refused():
    with pytest.raises(LayoutError, match="3.0 um of main width or more, not 2.8 um"):
        switch.nfet_switch(width=0.7)


# Rows drawn for the switches

def bars(cell):
    """Poly outside the diffusion's band, merged: the bars and their pads."""
    band = gdstk.rectangle((-10, 0), (10, 1.5))
    return gdstk.boolean(shapes(cell, "poly"), band, "not")


@pytest.mark.parametrize("full_bars, spans", [(False, (-0.3, 2.43)), (True, (-0.3, 2.82))])
def test_full_bars_run_the_whole_row(full_bars, spans):
    print(f"mos: upper bar with full_bars={full_bars}")
    row = mos.Row("nfet_01v8_lvt", 1.5, 0.15, ["A", "A", "B", "B", "A"], ["CLKB", "CLK", "CLKB", "CLK"],
                  upper="CLK", full_bars=full_bars, drawn_length=0.35)
    cell = gdstk.Cell("row")
    row.draw(cell)
    upper = [polygon for polygon in bars(cell) if polygon.bounding_box()[0][1] > 1.5 - 1e-6]
    (left, _), (right, _) = upper[0].bounding_box()
    assert left < spans[0] and right == pytest.approx(spans[1], abs=0.01)


def test_rows_of_two_lengths_line_up_finger_for_finger():
    print("mos: an nfet row drawn at the pitch of 0.35 um gates")
    terminals, gates_ = ["A", "A", "B", "B", "A"], ["G", "H", "G", "H"]
    nfet = mos.Row("nfet_01v8_lvt", 1.5, 0.15, terminals, gates_, drawn_length=0.35)
    pfet = mos.Row("pfet_01v8_lvt", 1.5, 0.35, terminals, gates_)
    assert nfet.right == pfet.right
    for index in range(len(terminals)):
        assert nfet.terminal_centre(index) == pfet.terminal_centre(index)
    for index in range(len(gates_)):
        assert nfet.gate_left(index) + 0.075 == pytest.approx(pfet.gate_left(index) + 0.175)


def test_drawn_length_under_the_gate_is_refused():
    with pytest.raises(LayoutError, match="pitch of 0.15 um gates, which is under its length of 0.35 um"):
        mos.Row("pfet_01v8_lvt", 1.5, 0.35, ["A", "B"], ["G"], drawn_length=0.15)


def test_pad_offset_moves_the_pads():
    near = mos.Row("nfet_01v8", 1.0, 0.15, ["S", "D", "S"], ["G", "H"])
    far = mos.Row("nfet_01v8", 1.0, 0.15, ["S", "D", "S"], ["G", "H"], pad_offset=1.0)
    assert far.pad_centre("up")[0] == near.pad_centre("up")[0] - 0.7
    assert far.pad_centre("down")[0] == near.pad_centre("down")[0] + 0.7
    assert far.extent().width == pytest.approx(near.extent().width + 1.4)


def test_block_of_rows_shares_one_ring():
    print("rows: three nfet rows in one p+ ring")
    parts = [mos.Row("nfet_01v8", width, 0.15, ["VSS", "Y", "VSS"], [gate, gate])
             for width, gate in ((1.0, "A"), (2.0, "B"), (0.5, "C"))]
    cell = rows.assemble("block", rows.Block(parts, "VSS"), ports=("A", "B", "C", "Y", "VSS"))
    assert len(gates(cell)) == 6
    assert len(gdstk.boolean(shapes(cell, "tap"), [], "or")) == 1
    diffusions = sorted(polygon.bounding_box() for polygon in shapes(cell, "diff"))
    assert len(diffusions) == 3
    assert len({round(box[0][1], 3) for box in diffusions}) == 1, "diffusions share their bottom edge"
    for first, second in zip(diffusions, diffusions[1:]):
        assert second[0][0] - first[1][0] >= rows.ROW_SPACE


def test_block_of_two_polarities_is_refused():
    nfet = mos.Row("nfet_01v8", 1.0, 0.15, ["S", "D"], ["G"])
    pfet = mos.Row("pfet_01v8", 1.0, 0.15, ["S", "D"], ["G"])
    with pytest.raises(LayoutError, match="one polarity"):
        rows.Block([nfet, pfet], "VSS")
    with pytest.raises(LayoutError, match="one polarity"):
        rows.Block([], "VSS")


def test_switch_halves_mirror_their_bus_order():
    print("rows: bus order of the complementary switch, each half from its row towards the middle")
    cell = switch.complementary()
    met2 = sorted((polygon.bounding_box() for polygon in shapes(cell, "met2")), key=lambda box: box[0][1])
    labels = {text.text: text.origin for text in cell.labels if text.layer == tech.LAYERS["met2"]}
    assert set(labels) == {"A", "B", "CLK", "CLKB"}
    heights = sorted(round((box[0][1] + box[1][1]) / 2, 3) for box in met2)
    assert len(heights) == 8
    assert [labels[net][1] for net in ("A", "B", "CLK", "CLKB")] == pytest.approx(heights[:4])


def test_clock_jumpers_pass_the_left_end():
    for cell in (switch.complementary(), switch.nfet_switch()):
        left = min(polygon.bounding_box()[0][0] for polygon in shapes(cell, "tap"))
        vias = [polygon.bounding_box() for polygon in shapes(cell, "via")]
        outside = [box for box in vias if box[1][0] < left]
        print(f"rows: {cell.name} has {len(outside)} jumper vias left of its rings")
        assert len(outside) == 4, "CLK and CLKB, each joined at its two buses"


def test_phase_driver_holds_every_stage_in_two_rings():
    cell = logic.phase_driver()
    taps = gdstk.boolean(shapes(cell, "tap"), [], "or")
    assert len(taps) == 2
    widths = sorted(round(polygon.bounding_box()[1][1] - polygon.bounding_box()[0][1], 3)
                    for polygon in gates(cell))
    print(f"logic: phase driver gate widths {sorted(set(widths))}")
    assert set(widths) == {0.5, 0.7, 1.0, 1.4, 1.5, 2.0, 3.0, 4.0}
