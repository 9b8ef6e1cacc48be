"""Clock coupling of the switches' held terminals."""

from pathlib import Path

import pytest

from midac.analysis import capacitance
from signoff_sim import CONFIG, signoff

ROOT = Path(__file__).resolve().parent.parent


def netlist_of(directory, a_clk, a_clkb, b_clk=0.3, b_clkb=0.3):
    """A flat switch netlist holding only the four couplings, in fF."""
    text = (".subckt switch A B CLK CLKB VSS\n"
            f"C1 A CLK {a_clk}f\nC2 A CLKB {a_clkb}f\nC3 B CLK {b_clk}f\nC4 B CLKB {b_clkb}f\nC5 A B 1f\n.ends\n")
    path = directory / "switch.spice"
    path.write_text(text)
    return capacitance.read(path)


# Balance check

@pytest.mark.parametrize("a_clk, a_clkb, past", [
    (0.5, 0.529, False), (0.529, 0.5, False), (0.5, 0.531, True), (0.531, 0.5, True)])
def test_difference_just_past_the_limit_is_found_in_either_sense(tmp_path, a_clk, a_clkb, past):
    print(f"switch coupling: A to CLK {a_clk} fF, to CLKB {a_clkb} fF")
    found = capacitance.unbalanced(netlist_of(tmp_path, a_clk, a_clkb))
    assert bool(found) == past
    if past:
        assert found[0][0] == "A" and found[0][1] == pytest.approx(a_clk - a_clkb)


def test_each_terminal_is_judged(tmp_path):
    found = capacitance.unbalanced(netlist_of(tmp_path, 0.5, 0.5, 0.2, 0.26))
    assert [terminal for terminal, _ in found] == ["B"]


def test_missing_coupling_fails(tmp_path):
    path = tmp_path / "switch.spice"
    path.write_text(".subckt switch A B CLK CLKB\nC1 A CLK 0.5f\nC3 B CLK 0.3f\nC4 B CLKB 0.3f\n.ends\n")
    with pytest.raises(capacitance.CapacitanceError, match="no capacitance between A and CLKB"):
        capacitance.unbalanced(capacitance.read(path))


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "switch.spice"
    path.write_text(".subckt switch A B CLK CLKB\nC1 A CLK 0.5q\n.ends\n")
    with pytest.raises(capacitance.CapacitanceError, match="unknown unit suffix"):
        capacitance.read(path)


# Drawn switches

@pytest.mark.parametrize("cell", ["switch_complementary", "switch_nfet"])
def test_drawn_switch_couples_each_terminal_to_both_clocks_alike(cell):
    signoff("extract", CONFIG, cell)
    netlist = capacitance.read(ROOT / f"build/extracted/{cell}.spice", cell)
    for terminal in ("A", "B"):
        clk, clkb, difference = capacitance.clock_coupling(netlist, terminal)
        print(f"switch coupling: {cell} {terminal} to CLK {clk:.4f} fF, to CLKB {clkb:.4f} fF, "
              f"difference {difference:+.4f} fF")
    assert capacitance.unbalanced(netlist) == []
