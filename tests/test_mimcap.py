"""MIM unit."""

import pytest

from midac import mimcap, tech
from midac.shapes import LayoutError


def test_unit_capacitance_against_hand_calculation():
    print("mimcap: kit formula against 2 fF/um2 (W + 0.15 um)^2")
    hand = 2.0 * (6.92 + 0.15) ** 2
    assert hand == pytest.approx(99.9698, abs=1e-4)
    assert mimcap.model_capacitance_ff(6.92, 6.92) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("corner, per_um2, dw", [("high", 2.23, 0.245), ("low", 1.78, 0.055)])
def test_unit_capacitance_takes_the_corner_offsets(corner, per_um2, dw):
    print(f"mimcap: kit formula at cap {corner} against {per_um2} fF/um2 (W + {dw} um)^2")
    hand = per_um2 * (6.92 + dw) ** 2
    assert mimcap.model_capacitance_ff(6.92, 6.92, corner) == pytest.approx(hand, rel=1e-9)


def test_unit_drawn_at_its_size():
    unit = mimcap.Unit()
    cell, ports = unit.draw()
    capm = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == tech.layer("capm")]
    assert len(capm) == 1
    (left, bottom), (right, top) = capm[0].bounding_box()
    assert (round(right - left, 3), round(top - bottom, 3)) == (6.92, 6.92)
    assert set(ports) == {"top", "bottom"}


def test_unit_pitch_keeps_plate_spacing():
    unit = mimcap.Unit()
    assert unit.pitch - unit.width - mimcap.FEED_MARGIN >= tech.CAPM_TO_OTHER_MET3
    assert unit.pitch - unit.bottom.height >= tech.BOTTOM_PLATE_SPACE


@pytest.mark.parametrize("width, message", [
    (6.923, "not on the 5 nm grid"),
    (1.995, "under the kit's minimum"),
    (30.005, "over the kit's maximum"),
])
def test_unit_refuses_bad_sizes(width, message):
    with pytest.raises(LayoutError, match=message):
        mimcap.Unit(width, 6.92)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayoutError, match="PDK_ROOT is not set"):
        mimcap.model_capacitance_ff(6.92, 6.92)


def test_garbled_kit_file_fails(monkeypatch, tmp_path):
    folder = tmp_path / "sky130A/libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_cap_nom.spice").write_text(".param sw_cap_mim_ca = garbled\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LayoutError, match="has no sw_cap_mim_ca"):
        mimcap.model_capacitance_ff(6.92, 6.92)


@pytest.mark.parametrize("width, length, governed_by", [(6.92, 10.0, "along"), (10.0, 6.92, "across")])
def test_pitch_takes_the_larger_need(width, length, governed_by):
    unit = mimcap.Unit(width, length)
    across = width + mimcap.FEED_MARGIN + tech.CAPM_TO_OTHER_MET3
    along = length + 2 * tech.MET3_ENCLOSES_CAPM + tech.BOTTOM_PLATE_SPACE
    expected = across if governed_by == "across" else along
    assert unit.pitch == pytest.approx(max(across, along) + 0.05)
    assert unit.pitch == pytest.approx(expected + 0.05)


@pytest.mark.parametrize("side", [5.0, 6.92, 10.0])
def test_via3_keeps_clear_of_both_top_feeds(side):
    unit = mimcap.Unit(side, side)
    half = tech.CUTS["via4"]["size"] / 2 + mimcap.TOP_FEED_CLEARANCE
    bands = unit.via3_bands()
    assert bands
    for band in bands:
        assert band.bottom >= unit.capm.bottom + tech.CAPM_ENCLOSES_VIA3
        assert band.top <= unit.capm.top - tech.CAPM_ENCLOSES_VIA3
        for offset in unit.top_feed_y:
            assert band.top <= offset - half + 1e-9 or band.bottom >= offset + half - 1e-9
