"""Splitter bench against the drawn finger counts and a DC sweep of an output."""

import re

import pytest

from signoff_sim import ROOT, kit_header, ngspice, printed_at_tt

CONFIG = "signoff/sc_filter_6_14.toml"
VDD = 1.8
REFERENCE = 10e-6
OUTPUTS = ("out0", "out1", "out2")


@pytest.fixture(scope="module")
def bench():
    return printed_at_tt("splitter", "--schematic", config=CONFIG)


def number(printed, name):
    assert name in printed, f"the splitter bench printed no {name}"
    return float(printed[name].split("..")[0])


def test_each_output_within_two_percent(bench):
    for output in OUTPUTS:
        error = number(bench, f"{output}_error_pct")
        print(f"splitter bench: {output} {number(bench, f'{output}_ua'):.4f} uA at "
              f"{number(bench, f'{output}_v'):.4f} V, {error:+.3f} %")
        assert abs(error) < 2
    low, high = (float(word) for word in bench["error_pct"].split(".."))
    errors = [number(bench, f"{output}_error_pct") for output in OUTPUTS]
    assert (low, high) == pytest.approx((min(errors), max(errors)), abs=1e-3)


def pfet_fingers():
    """{drain: count} of the splitter's pfet fingers whose gate is IREF."""
    counts = {}
    for line in (ROOT / "cells/bias_splitter.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "pfet" in line and words[2] == "IREF":
            counts[words[1]] = counts.get(words[1], 0) + 1
    return counts


def test_supply_current_against_finger_count(bench):
    # The sink's current flows through the diode fingers at IREF; each other branch off IREF carries it in
    # the ratio of its fingers to the diode's
    fingers = pfet_fingers()
    diode = fingers.pop("IREF")
    hand = REFERENCE * (1 + sum(fingers.values()) / diode) * 1e6
    idd = number(bench, "idd_ua")
    print(f"splitter bench: VDD current {idd:.3f} uA, by finger count {hand:.3f} uA "
          f"({diode} diode fingers, branches {fingers})")
    assert idd == pytest.approx(hand, rel=0.03)


def test_output_against_dc_sweep(tmp_path, bench):
    # OUT0 and OUT1 held by sources at the OTA pins' voltage that the bench printed, OUT2 swept; the sweep
    # must give the bench's currents where it crosses their voltages, and stay within 2 % between
    pin = number(bench, "out0_v")
    lines = kit_header("splitter output sweep", ["bias_splitter"], VDD)
    lines += [f"Iref iref 0 {REFERENCE}", "Xsplitter iref out0 out1 out2 vdd 0 bias_splitter",
              f"Vout0 out0 0 {pin:.6f}", f"Vout1 out1 0 {pin:.6f}", "Vout2 out2 0 0.25",
              f".nodeset v(iref)={VDD - 1} v(xsplitter.gate)=0.7 v(xsplitter.reference)=0.4",
              ".control", "dc Vout2 0.2 1.0 0.01", "let current = -i(Vout2)",
              "meas dc at_low find current at=0.25", f"meas dc at_pin find current at={pin:.6f}",
              "meas dc lowest min current from=0.25 to=0.83", "meas dc highest max current from=0.25 to=0.83",
              ".endc"]
    print(f"splitter bench: ngspice with OUT2 swept from 0.2 to 1.0 V, OUT0 and OUT1 at {pin:.4f} V, tt")
    output = ngspice(tmp_path, "sweep.sp", lines)
    swept = {}
    for name in ("at_low", "at_pin", "lowest", "highest"):
        found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", output)
        assert found, f"ngspice printed no {name}"
        swept[name] = float(found[1]) * 1e6
    print(f"splitter bench: swept {swept['at_low']:.4f} uA at 0.25 V against the bench's "
          f"{number(bench, 'out2_ua'):.4f} uA, {swept['at_pin']:.4f} uA at the pin against "
          f"{number(bench, 'out0_ua'):.4f} uA, {swept['lowest']:.4f} to {swept['highest']:.4f} uA up to 0.83 V")
    assert swept["at_low"] == pytest.approx(number(bench, "out2_ua"), rel=1e-3)
    assert swept["at_pin"] == pytest.approx(number(bench, "out0_ua"), rel=1e-3)
    assert 9.8 < swept["lowest"] <= swept["highest"] < 10.2
