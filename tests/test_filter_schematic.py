"""Filter schematic: generator, ports, devices and control lines."""

import re
from collections import Counter
from pathlib import Path

import pytest

from midac import filter_netlist
from midac.__main__ import main
from midac.placer import ARRANGEMENTS
from midac.shapes import LayoutError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells/sc_filter_6_14.spice"
PIN_TABLE = ["INP", "INN", "OUTP", "OUTN", "VCMO", "VCMI", "IREF", "P1", "P2", "P3", "P4", "P1E", "P2E", "P3E",
             "P4E", "EVEN", "ODD", "RST", "VDD", "VSS"]
LIBRARY = {"ota", "cmfb", "bias_splitter", "switch_complementary", "switch_nfet", "phase_driver", "nand2",
           "inverter", "cap_array_6_14_centroid_correlated"}
KIT = {"sky130_fd_pr__cap_mim_m3_1"}


def instances(text):
    """Each instance line of the filter's subcircuit as (name, nets, cell, parameters)."""
    body = text.split(".subckt sc_filter_6_14", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    found = []
    for line in body:
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        parameters = [word for word in words if "=" in word]
        names = [word for word in words[1:] if "=" not in word]
        found.append((words[0], names[:-1], names[-1], parameters))
    return found


@pytest.fixture(scope="module")
def text():
    return NETLIST.read_text()


def test_committed_netlist_is_the_generators(text):
    print("filter schematic: comparing cells/sc_filter_6_14.spice with the generator's output")
    assert text == filter_netlist.write("centroid_correlated")
    assert "midac filter --arrangement centroid_correlated" in text.splitlines()[1]


def test_ports_are_the_pin_table(text):
    line = re.search(r"^\.subckt sc_filter_6_14 (.*)$", text, flags=re.M)[1]
    assert line.split() == PIN_TABLE


def test_only_library_cells_and_kit_devices(text):
    found = instances(text)
    print(f"filter schematic: {len(found)} instances")
    assert all(name.startswith("X") for name, nets, cell, parameters in found)
    assert {cell for name, nets, cell, parameters in found} <= LIBRARY | KIT
    assert not re.search(r"(?i)\bm\s*=", text)
    names = Counter(name for name, nets, cell, parameters in found)
    assert max(names.values()) == 1
    for cell in LIBRARY:
        assert (ROOT / "cells" / f"{cell}.spice").is_file()


def swapped(net):
    """The net of the other half: a trailing P and N exchanged, control lines and references kept."""
    if net.endswith(("_CLK", "_CLKB")) or net in ("VDD", "VSS", "VCMI", "VCMO"):
        return net
    return {"P": net[:-1] + "N", "N": net[:-1] + "P"}.get(net[-1], net)


def test_halves_mirror_each_other(text):
    # The switch that shorts OUTP to OUTN is its own mirror image
    halves = [(cell, tuple(nets)) for name, nets, cell, parameters in instances(text)
              if (cell in KIT or cell.startswith(("switch_", "cap_array"))) and nets[:2] != ["OUTP", "OUTN"]]
    mirrored = [(cell, tuple(swapped(net) for net in nets)) for cell, nets in halves]
    print(f"filter schematic: {len(halves)} switches and capacitors, compared with the halves exchanged")
    assert len(halves) > 250
    assert Counter(mirrored) == Counter(halves)


def test_capacitors_are_whole_units(text):
    found = instances(text)
    groups = Counter(tuple(nets) for name, nets, cell, parameters in found if cell in KIT)
    assert set(groups.values()) == {filter_netlist.HOLD_UNITS}
    assert len(groups) == 16
    arrays = [nets for name, nets, cell, parameters in found if cell.startswith("cap_array")]
    assert len(arrays) == 2


def test_every_control_line_has_one_driver_and_a_load(text):
    found = instances(text)
    driven = Counter()
    used = Counter()
    for name, nets, cell, parameters in found:
        if cell == "phase_driver":
            driven[nets[1].removesuffix("_CLK")] += 1
            assert nets[2] == nets[1] + "B"
        elif cell in ("switch_complementary", "switch_nfet", "cmfb"):
            for net in nets:
                if net.endswith("_CLK"):
                    used[net.removesuffix("_CLK")] += 1
    print(f"filter schematic: {len(driven)} drivers, {sum(used.values())} switch controls")
    assert set(driven.values()) == {1}
    assert set(driven) == set(used)


def test_every_arrangement_names_its_arrays():
    for arrangement in ARRANGEMENTS:
        text = filter_netlist.write(arrangement)
        arrays = [cell for name, nets, cell, parameters in instances(text) if cell.startswith("cap_array")]
        assert arrays == [f"cap_array_6_14_{arrangement}"] * 2
        assert f".include cap_array_6_14_{arrangement}.spice" in text
        assert (ROOT / "cells" / f"cap_array_6_14_{arrangement}.spice").is_file()


def test_unknown_arrangement_is_refused(tmp_path, capsys):
    with pytest.raises(LayoutError, match="no arrangement 'nokit'"):
        filter_netlist.write("nokit")
    with pytest.raises(SystemExit):
        main(["filter", "--arrangement", "nokit", "--out", str(tmp_path / "filter.spice")])
    assert main(["filter", "--out", str(tmp_path)]) == 2
    assert "is a folder" in capsys.readouterr().err


def test_held_top_plates_add_four_switches_only():
    def keyed(text):
        return {name: (tuple(nets), cell) for name, nets, cell, parameters in instances(text)}

    plain = keyed(filter_netlist.write())
    held = keyed(filter_netlist.write(held_top_plates=True))
    added = sorted(set(held) - set(plain))
    print(f"filter schematic: the held variant adds {len(added)} instances")
    assert all(held[name] == plain[name] for name in plain)
    assert [(name, list(held[name][0][:2]), held[name][0][2]) for name in added] == [
        ("XAN_HOLD_TOP", ["TOP_AN", "VCMI"], "P1E_CLK"), ("XAP_HOLD_TOP", ["TOP_AP", "VCMI"], "P1E_CLK"),
        ("XBN_HOLD_TOP", ["TOP_BN", "VCMI"], "P2E_CLK"), ("XBP_HOLD_TOP", ["TOP_BP", "VCMI"], "P2E_CLK")]
