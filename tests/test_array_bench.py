"""Array bench and the summed capacitances."""

import re
from pathlib import Path

import pytest

from midac.analysis import capacitance
from midac.analysis.capacitance import CapacitanceError
from signoff_sim import CONFIG, printed_at_tt, signoff

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
DECK = ROOT / "benches/array.sp"
UNITS_A, UNITS_B = 6, 14

# Hand calculation of tests/cases/capacitance_array.spice, units of 2 fF/um2 (W + 0.15 um)(L + 0.15 um)
UNIT_FF = 2 * 7.07 * 7.07
WIDE_UNIT_FF = 2 * 10.15 * 5.15
CASE_A_FF = 2 * UNIT_FF + 2.5 + 4.0
CASE_B_FF = 3 * UNIT_FF + WIDE_UNIT_FF + 10.0 + 1.5


def arrays():
    """The array cells that the deck instantiates, by the suffix that names their figures."""
    lines = re.sub(r"\n\+", " ", DECK.read_text())
    found = re.findall(r"(?im)^x\S*\s.*\scap_array_6_14_(\w+)\s*$", lines)
    assert found, f"{DECK} instantiates no cap_array_6_14 cell"
    return found


def bench_figures(*options):
    """The figures of the array bench at tt, as signoff sim prints them."""
    words = printed_at_tt("array", *options)
    # A name printed by several arrays shows a range (low..high) and is left out; each array has its own name
    number = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
    return {name: float(word) for name, word in words.items() if re.fullmatch(number, word)}


# Capacitance reader

def test_reader_sums_units_and_wiring_against_hand_calculation():
    print("capacitance: small array case against the hand calculation")
    netlist = capacitance.read(CASES / "capacitance_array.spice")
    assert netlist.name == "small_array"
    assert netlist.ports == ["TOP_A", "BOTTOM_A", "TOP_B", "BOTTOM_B", "VSS"]
    assert UNIT_FF == pytest.approx(99.9698, abs=1e-9)
    assert netlist.capacitance_ff("TOP_A", "BOTTOM_A") == pytest.approx(206.4396, abs=1e-9)
    assert netlist.capacitance_ff("bottom_b", "top_b") == pytest.approx(415.9544, abs=1e-9)
    assert netlist.capacitance_ff("TOP_B", "TOP_A") == pytest.approx(59.3, abs=1e-9)
    capacitance_a, capacitance_b, error_pct = capacitance.array_ratio(netlist, 2, 4)
    assert (capacitance_a, capacitance_b) == pytest.approx((CASE_A_FF, CASE_B_FF), abs=1e-9)
    assert error_pct == pytest.approx(-0.7393118, abs=1e-6)


def test_garbled_case_fails():
    with pytest.raises(CapacitanceError, match=r"capacitance_garbled.spice:5: cannot read 'Cw0 TOP_A BOTTOM_A'"):
        capacitance.read(CASES / "capacitance_garbled.spice")


def test_missing_pair_case_fails():
    netlist = capacitance.read(CASES / "capacitance_missing_pair.spice")
    with pytest.raises(CapacitanceError, match="holds no capacitance between TOP_B and BOTTOM_B"):
        capacitance.array_ratio(netlist, 1, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="does not exist"):
        capacitance.read(tmp_path / "absent.spice")


@pytest.mark.parametrize("old, new, message", [
    ("Cw0 TOP_A BOTTOM_A 2.5f", "Cw0 TOP_A BOTTOM_A 2.5x", "unknown unit suffix 'x'"),
    ("Cw0 TOP_A BOTTOM_A 2.5f", "Cw0 TOP_A BOTTOM_A 2.5fF", "unknown unit suffix 'fF'"),
    ("Cw0 TOP_A BOTTOM_A 2.5f", "Cw0 TOP_A BOTTOM_A 2.5f m=2", "cannot read 'Cw0"),
    ("Rsubstrate untied_substrate 0 1m", "Rsubstrate untied_substrate 0 one", "'one' is not a number"),
    ("w=6.92 l=6.92 m=3", "w=6.92 l=6.92 mult=3", "cannot read the MIM parameter 'mult=3'"),
    ("w=6.92 l=6.92 m=3", "w=6.92u l=6.92 m=3", "MIM's w in um without a suffix"),
    ("w=6.92 l=6.92 m=3", "w=6.92 m=3", "needs both w and l"),
    ("w=6.92 l=6.92 m=3", "w=6.92 l=6.92 m=1.5", "whole number of units"),
    ("Cw4 TOP_A TOP_B 59.3f", "Q1 TOP_A TOP_B VSS npn", "cannot read 'Q1"),
    ("Cw4 TOP_A TOP_B 59.3f", "X4 TOP_A TOP_B sky130_fd_pr__cap_mim_m3_2 w=6.92 l=6.92", "cannot read 'X4"),
    ("Cw4 TOP_A TOP_B 59.3f", "X5 TOP_A TOP_B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", "cannot read 'X5"),
    ("Cw4 TOP_A TOP_B 59.3f", "X5 TOP_A TOP_B VSS VSS sky130_fd_pr__nfet_5v0 w=1 l=0.5", "cannot read 'X5"),
    ("Cw4 TOP_A TOP_B 59.3f", "X6 TOP_A TOP_B sky130_fd_pr__res_xhigh_po_0p35 l=9", "cannot read 'X6"),
    ("Cw4 TOP_A TOP_B 59.3f", "X6 TOP_A TOP_B VSS sky130_fd_pr__res_generic_po w=1 l=9", "cannot read 'X6"),
    (".ends small_array", "", "has no .ends"),
    (".subckt small_array", "Cw9 TOP_A VSS 1f\n.subckt small_array", "stands outside a .subckt"),
    (".ends small_array", ".subckt inner TOP_A\n.ends inner\n.ends small_array",
     "damaged.spice:17: a .subckt inside another, or without a name"),
    (".subckt small_array TOP_A BOTTOM_A TOP_B BOTTOM_B VSS", ".subckt",
     "damaged.spice:2: a .subckt inside another, or without a name"),
])
def test_damaged_case_fails(tmp_path, old, new, message):
    print(f"capacitance: refusing '{new}'")
    text = (CASES / "capacitance_array.spice").read_text()
    assert old in text
    (tmp_path / "damaged.spice").write_text(text.replace(old, new))
    with pytest.raises(CapacitanceError, match=re.escape(message)):
        capacitance.read(tmp_path / "damaged.spice")


def test_transistors_add_no_wiring(tmp_path):
    print("capacitance: an nfet and an LVT pfet between the plates")
    text = (CASES / "capacitance_array.spice").read_text()
    devices = ("X8 TOP_A TOP_B BOTTOM_A VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15\n"
               "X9 TOP_B TOP_A BOTTOM_B VSS sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35\n.ends")
    (tmp_path / "devices.spice").write_text(text.replace(".ends", devices))
    netlist = capacitance.read(tmp_path / "devices.spice")
    assert netlist.capacitance_ff("TOP_B", "TOP_A") == pytest.approx(59.3, abs=1e-9)
    assert netlist.capacitance_ff("TOP_A", "BOTTOM_A") == pytest.approx(206.4396, abs=1e-9)


def test_poly_resistor_adds_no_wiring(tmp_path):
    print("capacitance: an xhigh_po resistor between the plates")
    text = (CASES / "capacitance_array.spice").read_text()
    device = "X10 TOP_A TOP_B VSS sky130_fd_pr__res_xhigh_po_0p35 l=9\n.ends"
    (tmp_path / "resistor.spice").write_text(text.replace(".ends", device))
    netlist = capacitance.read(tmp_path / "resistor.spice")
    assert netlist.capacitance_ff("TOP_B", "TOP_A") == pytest.approx(59.3, abs=1e-9)


def test_capacitor_from_a_net_to_itself_is_no_capacitance(tmp_path):
    print("capacitance: a capacitor with both ends on TOP_A")
    text = (CASES / "capacitance_array.spice").read_text()
    (tmp_path / "shorted.spice").write_text(text.replace(".ends", "Cshort TOP_A top_a 5f\n.ends"))
    netlist = capacitance.read(tmp_path / "shorted.spice")
    with pytest.raises(CapacitanceError, match="small_array: TOP_A and top_a are one net"):
        netlist.capacitance_ff("TOP_A", "top_a")


def test_pair_on_a_net_with_resistors_fails(tmp_path):
    text = (CASES / "capacitance_array.spice").read_text()
    (tmp_path / "tied.spice").write_text(text.replace(".ends", "Rtie0 TOP_A TOP_A__1 1m\n.ends"))
    netlist = capacitance.read(tmp_path / "tied.spice")
    with pytest.raises(CapacitanceError, match="TOP_A has resistors on it"):
        capacitance.array_ratio(netlist, 2, 4)


def test_reader_names_the_cell_among_several(tmp_path):
    text = (CASES / "capacitance_array.spice").read_text()
    (tmp_path / "two.spice").write_text(text + text.replace("small_array", "other_array"))
    with pytest.raises(CapacitanceError, match="holds 2 subcircuits"):
        capacitance.read(tmp_path / "two.spice")
    assert capacitance.read(tmp_path / "two.spice", "other_array").name == "other_array"
    with pytest.raises(CapacitanceError, match="has no subcircuit third_array"):
        capacitance.read(tmp_path / "two.spice", "third_array")


# Bench

def test_bench_on_schematic_gives_the_unit_ratio():
    print("array bench: ideal identical units give exactly 6/14")
    figures = bench_figures("--schematic")
    assert "ratio_error_pct" in figures
    for name in arrays():
        error_pct = figures[f"{name}_ratio_error_pct"]
        print(f"array bench: {name} on the schematic, ratio error {error_pct:.3g} %")
        assert abs(error_pct) < 1e-3


def test_bench_on_extraction_agrees_with_summed_capacitance():
    names = arrays()
    for name in names:
        signoff("extract", CONFIG, f"cap_array_6_14_{name}")
    figures = bench_figures()
    for name in names:
        cell = f"cap_array_6_14_{name}"
        netlist = capacitance.read(ROOT / f"build/extracted/{cell}.spice", cell)
        capacitance_a, capacitance_b, summed_pct = capacitance.array_ratio(netlist, UNITS_A, UNITS_B)
        simulated_pct = figures[f"{name}_ratio_error_pct"]
        print(f"array bench: {name} summed C_A = {capacitance_a:.4f} fF, C_B = {capacitance_b:.4f} fF, "
              f"ratio error {summed_pct:.5f} %, simulated {simulated_pct:.5f} %")
        assert simulated_pct == pytest.approx(summed_pct, abs=0.01)
