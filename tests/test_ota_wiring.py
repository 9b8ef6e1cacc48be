"""Wiring of the OTA's two halves."""

from pathlib import Path

import pytest

from midac.analysis import capacitance
from signoff_sim import signoff

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sc_filter_6_14.toml"

# Each net of the OTA's INP half and its image in the INN half
IMAGES = {"INP": "INN", "FOLDN": "FOLDP", "OUTN": "OUTP", "XLOADS_MIDDLE_OUTN": "XLOADS_MIDDLE_OUTP"}


def netlist_of(directory, *capacitors):
    """A flat netlist of the (first, second, fF) capacitors."""
    lines = [f"C{number} {first} {second} {value}f" for number, (first, second, value) in enumerate(capacitors)]
    path = directory / "halves.spice"
    path.write_text(".subckt halves A B X Y\n" + "\n".join(lines) + "\n.ends\n")
    return capacitance.read(path)


# Image check

@pytest.mark.parametrize("here, there, past", [
    (1.0, 1.099, False), (1.099, 1.0, False), (1.0, 1.101, True), (1.101, 1.0, True)])
def test_difference_just_past_the_limit_is_found_in_either_order(tmp_path, here, there, past):
    print(f"image check: A to X {here} fF, B to X {there} fF")
    found = capacitance.unmatched_images(netlist_of(tmp_path, ("A", "X", here), ("B", "X", there)), {"A": "B"})
    assert bool(found) == past
    if past:
        assert found[0][:2] == ("A", "X") and found[0][2:] == pytest.approx((here, there))


def test_other_net_is_compared_with_its_image(tmp_path):
    print("image check: A to X against B to Y, X and Y images of each other")
    netlist = netlist_of(tmp_path, ("A", "X", 2.0), ("B", "Y", 2.0), ("A", "Y", 0.5))
    assert capacitance.unmatched_images(netlist, {"A": "B", "X": "Y"}) == [("A", "Y", 0.5, 0.0)]


@pytest.mark.parametrize("first, second", [(0.5, 2.0), (2.0, 0.5)])
def test_greatest_difference_comes_first(tmp_path, first, second):
    print(f"image check: A to X {first} fF, A to Y {second} fF, none from B")
    netlist = netlist_of(tmp_path, ("A", "X", first), ("A", "Y", second), ("B", "VSS", 1.0), ("A", "VSS", 1.0))
    found = capacitance.unmatched_images(netlist, {"A": "B"})
    assert [other for _, other, _, _ in found] == (["Y", "X"] if second > first else ["X", "Y"])


def test_net_without_capacitance_fails(tmp_path):
    netlist = netlist_of(tmp_path, ("A", "X", 1.0))
    with pytest.raises(capacitance.CapacitanceError, match="holds no capacitance on B"):
        capacitance.unmatched_images(netlist, {"A": "B"})


# Drawn OTA

@pytest.mark.xfail(strict=True, reason="listed miss: miss:ota_wiring_images in signoff/pending")
def test_drawn_ota_halves_see_the_same_wiring():
    signoff("extract", CONFIG, "ota")
    netlist = capacitance.read(ROOT / "build/extracted/ota.spice", "ota")
    found = capacitance.unmatched_images(netlist, IMAGES)
    for net, other, here, there in found:
        print(f"ota wiring: {net} to {other} {here:.3f} fF, its image {there:.3f} fF")
    assert found == []


# Drawn CMFB, whose OUTN half is the image of its OUTP half

def test_drawn_cmfb_halves_see_the_same_wiring():
    signoff("extract", CONFIG, "cmfb")
    netlist = capacitance.read(ROOT / "build/extracted/cmfb.spice", "cmfb")
    found = capacitance.unmatched_images(netlist, {"OUTP": "OUTN", "TOP_P": "TOP_N", "BOTTOM_P": "BOTTOM_N"})
    for net, other, here, there in found:
        print(f"cmfb wiring: {net} to {other} {here:.3f} fF, its image {there:.3f} fF")
    print(f"cmfb wiring: {len(found)} couplings differ from their images by more than "
          f"{capacitance.IMAGE_BALANCE_FF} fF")
    assert found == []
