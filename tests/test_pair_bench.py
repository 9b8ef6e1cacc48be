"""Pair bench against the kit's mismatch parameters and a second simulation."""

import math
import os
import re
from pathlib import Path

import pytest

from signoff_sim import CONFIG, kit_header, ngspice, signoff

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/pair.sp"
GLOBAL = "sky130A/libs.tech/combined/continuous/models_global.spice"
MODEL = "pfet_01v8_lvt"

# A Pelgrom estimate holds the sigma of 30 fixed seeds to about 13 % (one sigma); these bounds still
# refuse a factor of 2 either way
LOWEST, HIGHEST = 0.7, 1.4


def matching_constant():
    """The kit's threshold matching constant of the pair's device, in V um."""
    path = Path(os.environ["PDK_ROOT"]) / GLOBAL
    found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{MODEL}\s*=\s*([-+0-9.eE]+)", path.read_text())
    assert found, f"{path} has no matching constant of {MODEL}"
    return float(found[1])


def gate_areas():
    """Gate area of each side of the drawn pair's schematic, in um2, from its INP and INN fingers."""
    areas = {"INP": 0.0, "INN": 0.0}
    for line in (ROOT / "cells/diff_pair.spice").read_text().splitlines():
        words = line.split()
        if len(words) == 8 and words[0].startswith("X") and words[2] in areas:
            assert words[5] == f"sky130_fd_pr__{MODEL}", line
            sizes = dict(word.split("=", 1) for word in words[6:])
            areas[words[2]] += float(sizes["W"]) * float(sizes["L"])
    return areas


def test_offset_sigma_against_pelgrom():
    areas = gate_areas()
    assert areas["INP"] == areas["INN"] == pytest.approx(200.0)
    # Each finger draws its threshold with sigma A/sqrt(W L); a side's offset is the mean of its fingers, and the
    # pair's the difference of two sides
    estimate = math.sqrt(2) * matching_constant() / math.sqrt(areas["INP"]) * 1e3
    printed = signoff("sim", CONFIG, "pair", "--corner", "tt", "--schematic", timeout=900)
    line = re.search(r"(?m)^pair tt mismatch: .*\boffset_mv=\S+?\(sigma ([-+0-9.eE]+)\)", printed)
    assert line, f"signoff sim printed no sigma of offset_mv:\n{printed}"
    sigma = float(line[1])
    print(f"pair bench: sigma {sigma:.3f} mV of 30 seeds, Pelgrom estimate {estimate:.3f} mV")
    assert LOWEST < sigma / estimate < HIGHEST


def shifted_deck(shift):
    """The bench on the kit's tt models with a source of shift volts in series with the INP gate."""
    lines = kit_header("pair bench, INP gate shifted", ["diff_pair"], 1.8)
    body = DECK.read_text().splitlines()[1:]
    lines += [".param vdd = 1.8"]
    for line in body:
        if line.startswith("Xpair "):
            line = line.replace("Xpair inp ", "Xpair inp_gate ")
            lines.append(f"Vshift inp_gate inp {shift}")
        if line.strip() == ".end" or line.startswith("Vdd "):
            continue
        lines.append(line)
    return lines


def printed_offset(output):
    found = re.findall(r"(?m)^offset_mv\s*=\s*(\S+)", output)
    assert len(found) == 1, f"the bench printed offset_mv {len(found)} times:\n{output}"
    return float(found[0])


@pytest.mark.parametrize("shift", [1e-3, -2e-3])
def test_offset_sense_and_scale(tmp_path, shift):
    # With no mismatch the pair balances where the gates meet, so a source that raises the INP gate by shift
    # must read as an offset of -shift
    print(f"pair bench: ngspice with the INP gate {shift * 1e3:+g} mV from INP")
    offset = printed_offset(ngspice(tmp_path, "shifted.sp", shifted_deck(shift)))
    assert offset == pytest.approx(-shift * 1e3, abs=0.01)


def test_offset_outside_the_sweep_prints_nothing(tmp_path):
    # A balance outside the sweep fails the measure, so the run gives no figure rather than an edge value
    print("pair bench: ngspice with the INP gate 30 mV from INP")
    output = ngspice(tmp_path, "outside.sp", shifted_deck(30e-3), errors=True)
    assert not re.search(r"(?m)^offset_mv\s*=", output)
    assert re.search(r"(?m)^Error: .*offset_v", output), output
