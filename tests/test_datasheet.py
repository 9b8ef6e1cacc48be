"""Datasheet writer."""

import hashlib
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from midac import datasheet
from midac.datasheet.kinds import schematics

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "doc/source/switch.rst"
VALUES = ROOT / "tests/cases/switch_values.csv"

# Post script figures at each corner: ron, its level, step, its level, bare step, its level, nfet ron, the step
# with A held and with B held, the nfet switch's step, the skew and the reference step
POSTED = {
    "tt": (2.5, 1.2, -0.5, 0.6, 28.5, 1.5, 0.375, -0.5, -0.25, -0.25, 25.0, 0.125),
    "ss_1v62_125c": (4.25, 0.96, -0.75, 0.4275, 24.75, 1.32, 0.75, -0.75, -0.5, -0.5, 40.0, -0.375),
    "ss_1v62_m40c": (6.75, 0.9375, 1.25, 0.555, -20.5, 0.3, 0.5, 1.0, 1.25, -1.75, 33.5, -0.625),
    "ff_1v98_m40c": (1.5, 1.335, 2.25, 0.3, 34.5, 1.68, 0.25, 2.25, 2.0, 0.5, 18.0, 1.25),
    "ff_1v98_125c": (1.75, 1.5075, -1.5, 0.645, 44.5, 1.68, 0.375, -1.5, -1.25, 2.5, 16.5, -1.25),
}
NAMES = ("ron_kohm", "ron_level_v", "pedestal_mv", "pedestal_level_v", "bare_pedestal_mv", "bare_level_v",
         "nfet_ron_kohm", "pedestal_a_mv", "pedestal_b_mv", "nfet_pedestal_mv", "skew_ps", "reference_pedestal_mv")
SWITCH_CELLS = ("switch_complementary", "switch_nfet", "switch_complementary_bare")


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def write_run(folder, values_text=None, skip=None, report=True, inputs=None):
    """A run folder as signoff leaves it: values.csv, each corner's logs and report.json."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(VALUES.read_text() if values_text is None else values_text)
    for corner, figures in POSTED.items():
        lines = [f"{name} = {value}" for name, value in zip(NAMES, figures) if (corner, name) != skip]
        (spec / "switch" / corner).mkdir(parents=True)
        (spec / "switch" / corner / "run.log").write_text("Circuit: switch bench\nswitch level 0.3 ron_kohm 2\n")
        (spec / "switch" / corner / "post.log").write_text("switch_levels: 11 levels\n" + "\n".join(lines) + "\n")
    if report:
        items = {check: [{"name": cell, "status": "pass", "text": text} for cell in SWITCH_CELLS]
                 for check, text in (("drc", "no violation"), ("lvs", "8 devices and 6 ports match"))}
        figures = {}
        for number, cell in enumerate(SWITCH_CELLS):
            figures[f"{cell}.wiring_fF"] = 10.25 + number
            figures[f"{cell}.area_um2"] = 80.04 + number
        checks = {check: {"status": "pass", "items": found} for check, found in items.items()}
        if inputs is None:
            inputs = {name: digest(ROOT / name) for name in ("benches/switch.sp", "cells/switch_nfet.spice")}
        (folder / "report.json").write_text(json.dumps({
            "version": "1.6c", "name": "primitives", "verdict": "PASS", "inputs": inputs, "checks": checks,
            "figures": figures}))
    return folder


def source_without_cells(folder):
    """The switch page's source without its cell table, which only a whole run can fill."""
    lines = SOURCE.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(".. datasheet:: cells")]
    path = folder / "switch_source.rst"
    path.write_text("\n".join(kept) + "\n")
    return path


def page_folder(tmp_path):
    """A folder for the page, with the committed pictures beside it."""
    folder = tmp_path / "doc"
    folder.mkdir()
    (folder / "pictures").symlink_to(ROOT / "doc/pictures")
    return folder


def run(source, folder, out):
    print(f"datasheet: writing {out.name} from {folder.name}")
    return subprocess.run([sys.executable, "-m", "midac", "datasheet", str(source), "--run", str(folder),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)


def corner_lines(text):
    """Each corner's lines of the corner tables, in order."""
    found = {}
    for line in text.splitlines():
        if len(line.split()) > 6 and line.split()[0] in POSTED:
            found.setdefault(line.split()[0], []).append(line.split())
    return found


def test_page_from_schematic_figures(tmp_path):
    out = page_folder(tmp_path) / "switch.rst"
    folder = write_run(tmp_path / "primitives")
    result = run(source_without_cells(tmp_path), folder, out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "``signoff run signoff/primitives.toml`` (signoff 1.6c, SIGNOFF PASS), on the schematics" in text
    assert re.search(r"switch_complementary +XN2, XN4 +sky130_fd_pr__nfet_01v8_lvt +main +CLK ", text)
    assert re.search(r"switch_complementary +XN1, XN3 +sky130_fd_pr__nfet_01v8_lvt +dummy +CLKB ", text)
    assert re.search(r"switch_nfet +XN2, XN4, XN6, XN8 +sky130_fd_pr__nfet_01v8_lvt +main +CLK +0.75 ", text)
    assert "switch_pedestal is missed at ff_1v98_m40c" in text
    assert "nfet_pedestal is missed at ff_1v98_125c" in text
    assert text.startswith(".. Generated by midac datasheet")

    # Margins: 10 kohm less the value; the nearer of the two limits of a step
    lines = corner_lines(text)
    assert lines["tt"][0][3:] == ["2.5", "1.2", "7.5", "-0.5", "0.6", "1.5", "-0.5", "-0.25"]
    assert lines["tt"][1][3:] == ["-0.25", "1.75", "25", "0.125", "28.5", "0.375"]
    assert lines["ss_1v62_m40c"][0][3:] == ["6.75", "0.9375", "3.25", "1.25", "0.555", "0.75", "1", "1.25"]
    assert lines["ss_1v62_m40c"][1][3:] == ["-1.75", "0.25", "33.5", "-0.625", "-20.5", "0.5"]
    assert lines["ff_1v98_m40c"][0][3:] == ["1.5", "1.335", "8.5", "2.25", "0.3", "-0.25", "2.25", "2"]
    assert lines["ff_1v98_125c"][1][3:] == ["2.5", "-0.5", "16.5", "-1.25", "44.5", "0.375"]


def test_page_from_a_signoff_run_names_that_command(tmp_path):
    out = page_folder(tmp_path) / "switch.rst"
    folder = write_run(tmp_path / "primitives", VALUES.read_text().replace("schematic", "layout"))
    result = run(SOURCE, folder, out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "``signoff run signoff/primitives.toml`` (signoff 1.6c, SIGNOFF PASS), on the extracted layout" in text
    assert text.startswith(f".. Generated by midac datasheet {SOURCE} from the run of signoff/primitives.toml in "
                           f"{folder}\n   (signoff 1.6c, SIGNOFF PASS).")
    assert "``switch_nfet``                clean  8 devices and 6 ports match  11.2 fF             81.0 um2" in text
    assert ".. figure:: pictures/switch_nfet.png" in text


@pytest.mark.parametrize("most, other, row", [
    ("layout", "schematic", "switch_on_resistance"), ("schematic", "layout", "switch_pedestal")])
def test_rows_on_two_netlists_are_named(tmp_path, most, other, row):
    print(f"datasheet: {row} on the {other} netlist, the other rows on the {most}")
    lines = VALUES.read_text().replace("schematic", most).splitlines(keepends=True)
    text = "".join(line.replace(most, other) if line.startswith(f"{row},") else line for line in lines)
    out = page_folder(tmp_path) / "switch.rst"
    result = run(SOURCE, write_run(tmp_path / "primitives", text), out)
    assert result.returncode == 0, result.stderr
    where = {"layout": "the extracted layout", "schematic": "the schematics"}
    assert (f"(signoff 1.6c, SIGNOFF PASS), on {where[most]}, at all 5 corners, except those of ``{row}`` on "
            f"{where[other]}.") in " ".join(out.read_text().split())


def test_unknown_netlist_is_refused(tmp_path):
    text = VALUES.read_text().replace("schematic", "layout").replace("switch_pedestal,tt,-0.5,mV,layout",
                                                                      "switch_pedestal,tt,-0.5,mV,drawn")
    text = "".join(line.replace(",layout", ",drawn") if line.startswith("switch_pedestal,") else line
                   for line in text.splitlines(keepends=True))
    out = page_folder(tmp_path) / "switch.rst"
    result = run(SOURCE, write_run(tmp_path / "primitives", text), out)
    assert result.returncode != 0
    assert "gives switch_pedestal the unknown netlist 'drawn'" in result.stderr


def test_every_directive_is_replaced(tmp_path):
    out = page_folder(tmp_path) / "switch.rst"
    folder = write_run(tmp_path / "primitives", VALUES.read_text().replace("schematic", "layout"))
    assert run(SOURCE, folder, out).returncode == 0
    assert ".. datasheet::" not in out.read_text()


def without_corner(corner):
    return "".join(line for line in VALUES.read_text().splitlines(keepends=True) if f",{corner}," not in line)


@pytest.mark.parametrize("case, message", [
    ("missing corner", "has no value of switch_on_resistance at ss_1v62_m40c"),
    ("missing pedestal", "has no value of switch_pedestal at ff_1v98_125c"),
    ("missing post log", "switch/ff_1v98_m40c holds no ron_level_v"),
    ("missing run log", "ff_1v98_m40c/run.log does not exist"),
    ("missing posted figure", "holds no bare_pedestal_mv"),
    ("garbled posted figure", "'1.2x' is not a number"),
    ("disagreeing logs", "tt: switch_on_resistance is 2.6 in values.csv but 2.5 in post.log"),
    ("garbled value", "'nan' is not a finite number"),
    ("duplicated row", "a second value of switch_pedestal at tt"),
    ("two values of one row", "holds 2 values of switch_pedestal at tt"),
    ("mixed netlists", "mixes layout and schematic figures of switch_pedestal"),
    ("no values file", "values.csv does not exist"),
    ("no report", "report.json does not exist"),
    ("report without a cell", "the report holds no lvs item for switch_nfet"),
    ("report without a figure", "the report holds no switch_complementary_bare.area_um2"),
])
def test_page_refuses(tmp_path, case, message):
    print(f"datasheet: refusing on {case}")
    text, skip = VALUES.read_text().replace("schematic", "layout"), None
    if case == "missing corner":
        text = without_corner("ss_1v62_m40c")
    elif case == "missing pedestal":
        text = text.replace("switch_pedestal,ff_1v98_125c,-1.5,mV,layout\n", "")
    elif case == "missing posted figure":
        skip = ("ss_1v62_125c", "bare_pedestal_mv")
    elif case == "disagreeing logs":
        text = text.replace("switch_on_resistance,tt,2.5,", "switch_on_resistance,tt,2.6,")
    elif case == "garbled value":
        text = text.replace("switch_pedestal,tt,-0.5,", "switch_pedestal,tt,nan,")
    elif case == "duplicated row":
        text += "switch_pedestal,tt,-0.5,mV,layout\n"
    elif case == "two values of one row":
        text += "switch_pedestal,tt,-0.25,mV,layout\n"
    elif case == "mixed netlists":
        text = text.replace("switch_pedestal,tt,-0.5,mV,layout", "switch_pedestal,tt,-0.5,mV,schematic")
    folder = write_run(tmp_path / "primitives", text, skip, report=case != "no report")
    corner = folder / "spec/switch/ff_1v98_m40c"
    if case == "missing post log":
        (corner / "post.log").unlink()
    elif case == "missing run log":
        (corner / "run.log").unlink()
    elif case == "garbled posted figure":
        posted = folder / "spec/switch/tt/post.log"
        posted.write_text(posted.read_text().replace("ron_level_v = 1.2", "ron_level_v = 1.2x"))
    elif case == "no values file":
        (folder / "spec/values.csv").unlink()
    elif case in ("report without a cell", "report without a figure"):
        report = json.loads((folder / "report.json").read_text())
        if case == "report without a cell":
            report["checks"]["lvs"]["items"] = report["checks"]["lvs"]["items"][:1]
        else:
            del report["figures"]["switch_complementary_bare.area_um2"]
        (folder / "report.json").write_text(json.dumps(report))
    out = page_folder(tmp_path) / "switch.rst"
    result = run(SOURCE, folder, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def small_source(tmp_path, body):
    path = tmp_path / "small.rst"
    path.write_text(".. datasheet:: config signoff/primitives.toml\n\nSmall page\n==========\n\n"
                    ".. datasheet:: source\n\n" + body)
    return path


@pytest.mark.parametrize("case, body, message", [
    ("unknown directive", ".. datasheet:: plot switch\n", "unknown directive 'plot'"),
    ("ports out of order", ".. datasheet:: ports inverter\n\n   Y  out\n   A  in\n   VDD  s\n   VSS  g\n",
     "inverter has the ports A Y VDD VSS, not Y A VDD VSS"),
    ("ports of two cells", ".. datasheet:: ports inverter nand2\n\n   A  in\n   Y  out\n   VDD  s\n   VSS  g\n",
     "nand2 has the ports A B Y VDD VSS, not A Y VDD VSS"),
    ("port without function", ".. datasheet:: ports inverter\n\n   A\n   Y  out\n   VDD  s\n   VSS  g\n",
     "every port of inverter needs its function"),
    ("unknown row", ".. datasheet:: rows switch_speed\n", "has no row switch_speed"),
    ("missing picture", ".. figure:: pictures/nokit_cell.png\n", "pictures/nokit_cell.png does not exist"),
    ("mixed devices", ".. datasheet:: devices\n\n   inverter  driver\n   cap_array_6_14_plain  active\n",
     "transistors or capacitors, not both"),
    ("printed figure not judged", ".. datasheet:: corners switch\n\n   x = ron_level_v of switch_on_resistance\n",
     "ron_level_v is 1.2, which is not a value of switch_on_resistance"),
    ("column without source", ".. datasheet:: corners switch\n\n   Ron (kohm)\n", "cannot read the column"),
    ("samples of a row without seeds", ".. datasheet:: samples switch_pedestal\n",
     "switch_pedestal is not a row over samples"),
    ("samples missing from values.csv", ".. datasheet:: samples pair_offset_sigma\n",
     "has no value of pair_offset_sigma"),
    ("samples without a row", ".. datasheet:: samples\n", "samples names no row"),
    ("blocks of a cell without instances", ".. datasheet:: blocks inverter\n",
     "inverter holds no instance of another cell"),
    ("resistors of a cell without them", ".. datasheet:: resistors inverter\n", "inverter holds no resistor"),
    ("ports without a cell", ".. datasheet:: ports\n\n   A  in\n", "ports names no cell"),
    ("blocks without a cell", ".. datasheet:: blocks\n", "blocks names no cell"),
    ("resistors without a cell", ".. datasheet:: resistors\n", "resistors names no cell"),
])
def test_source_refuses(tmp_path, case, body, message):
    print(f"datasheet: refusing the source on {case}")
    folder = write_run(tmp_path / "primitives", VALUES.read_text().replace("schematic", "layout"))
    out = page_folder(tmp_path) / "small.rst"
    result = run(small_source(tmp_path, body), folder, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_source_without_configuration_is_refused(tmp_path):
    source = tmp_path / "bare.rst"
    source.write_text("Bare page\n=========\n\n.. datasheet:: rows switch_pedestal\n")
    folder = write_run(tmp_path / "primitives")
    result = run(source, folder, page_folder(tmp_path) / "bare.rst")
    assert result.returncode != 0 and "comes before the configuration" in result.stderr


def test_margin_takes_the_nearer_limit_in_both_orders():
    row = {"name": "window", "min": -2.0, "max": 2.0}
    assert datasheet.margin(1.5, row) == pytest.approx(0.5)
    assert datasheet.margin(-1.5, row) == pytest.approx(0.5)
    assert datasheet.margin(2.25, row) == pytest.approx(-0.25)
    assert datasheet.margin(-2.25, row) == pytest.approx(-0.25)
    with pytest.raises(datasheet.DatasheetError, match="has no limit"):
        datasheet.margin(1.0, {"name": "recorded"})


def test_verdict_names_every_missed_row(tmp_path):
    text = VALUES.read_text().replace("switch_on_resistance,tt,2.5,", "switch_on_resistance,tt,10.5,")
    folder = write_run(tmp_path / "primitives", text.replace("schematic", "layout"))
    page = datasheet.Page(small_source(tmp_path, ""), datasheet.Run(folder), ROOT)
    page.write(tmp_path / "unused.rst")
    sentence = page.directive(datasheet.Directive("verdict", ["switch_on_resistance", "switch_pedestal"], [], 1))
    assert sentence == ("On these figures switch_on_resistance is missed at tt and switch_pedestal is missed at "
                        "ff_1v98_m40c.")
    assert page.directive(datasheet.Directive("verdict", ["switch_pedestal", "switch_on_resistance"], [], 1)) == (
        "On these figures switch_pedestal is missed at ff_1v98_m40c and switch_on_resistance is missed at tt.")


SAMPLED = 'pair_offset_sigma,"tt, sigma of 30 samples",{value},mV,layout\n'


@pytest.mark.parametrize("value, margin, verdict", [
    (0.9076, "2.09", "On these figures the row is met."),
    (3.05, "-0.05", "On these figures pair_offset_sigma is missed at tt, sigma of 30 samples."),
])
def test_samples_show_a_row_over_seeds(tmp_path, value, margin, verdict):
    print(f"datasheet: a Monte Carlo row of {value} mV")
    text = VALUES.read_text().replace("schematic", "layout") + SAMPLED.format(value=value)
    folder = write_run(tmp_path / "primitives", text)
    body = ".. datasheet:: samples pair_offset_sigma\n\n.. datasheet:: verdict pair_offset_sigma\n"
    page = datasheet.Page(small_source(tmp_path, body), datasheet.Run(folder), ROOT)
    written = page.write(tmp_path / "unused.rst")
    line = next(line for line in written.splitlines() if line.startswith("pair_offset_sigma"))
    assert line.split() == ["pair_offset_sigma", "tt,", "sigma", "of", "30", "samples", f"{value:.4g}", "mV", "at",
                            "most", "3", "mV", margin]
    assert verdict in written


def test_instance_names_are_shortened_to_ranges():
    assert datasheet.names_text(["XB1", "XB2", "XB3", "XB4"]) == "XB1 to XB4"
    assert datasheet.names_text(["XN2", "XN4"]) == "XN2, XN4"
    assert datasheet.names_text(["XA1", "XA2", "XA5", "XA6", "XA7"]) == "XA1, XA2, XA5 to XA7"


def test_coupling_against_a_hand_sum(tmp_path):
    # MIM unit by the kit's formula: 2 fF/um2 (W + 0.15)(L + 0.15) at the typical corner, 99.97 fF for 6.92 um
    unit = 2 * 7.07 * 7.07
    folder = write_run(tmp_path / "primitives")
    (folder / "netlists").mkdir()
    netlist = (ROOT / "tests/cases/capacitance_array.spice").read_text()
    (folder / "netlists/small_array.spice").write_text(netlist)
    body = ".. datasheet:: coupling small_array\n\n   C_A = TOP_A BOTTOM_A\n   A to B = TOP_A TOP_B\n"
    page = datasheet.Page(small_source(tmp_path, body), datasheet.Run(folder), ROOT)
    text = page.write(tmp_path / "unused.rst")
    line = next(line for line in text.splitlines() if line.startswith("``small_array``"))
    print(f"datasheet: coupling line {line}")
    c_a = 2 * unit + 2.5 + 4.0
    assert line.split()[1:] == [f"{c_a:.2f}", "59.30"]


def test_arrangements_of_the_committed_placement(tmp_path):
    folder = write_run(tmp_path / "primitives")
    body = ".. datasheet:: arrangements cells/cap_array_6_14.placement\n"
    text = datasheet.Page(small_source(tmp_path, body), datasheet.Run(folder), ROOT).write(tmp_path / "x.rst")
    plain = next(line for line in text.splitlines() if line.startswith("plain "))
    # Compute the centroid distance of AABBB / AABBB / ABBBB / ABBBB by hand
    a_sites = [(0, 0), (0, 1), (1, 0), (1, 1), (2, 0), (3, 0)]
    b_sites = [(row, column) for row in range(4) for column in range(5) if (row, column) not in a_sites]
    a_centre = [sum(site[axis] for site in a_sites) / 6 for axis in (0, 1)]
    b_centre = [sum(site[axis] for site in b_sites) / 14 for axis in (0, 1)]
    distance = ((a_centre[0] - b_centre[0]) ** 2 + (a_centre[1] - b_centre[1]) ** 2) ** 0.5
    print(f"datasheet: plain centroid distance {distance:.4f} by hand")
    assert plain.split()[-2] == f"{distance:.4f}"


def test_blocks_and_resistors_of_the_ota(tmp_path):
    body = ".. datasheet:: blocks ota\n\n.. datasheet:: resistors ota\n\n.. datasheet:: devices\n\n   ota  amplifier\n"
    folder = write_run(tmp_path / "primitives", VALUES.read_text().replace("schematic", "layout"))
    out = page_folder(tmp_path) / "small.rst"
    result = run(small_source(tmp_path, body), folder, out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    print("datasheet: the OTA's instances, resistor and transistors")
    assert "ota   Xpair      diff_pair     INP=INP INN=INN DP=FOLDN DN=FOLDP TAIL=TAIL WELL=TAIL" in text
    assert "ota   XRN      sky130_fd_pr__res_xhigh_po_0p35  FOLD_CASCODE to CMREF  0.35  9" in text
    assert "XMP1 to XMP8, XMN1 to XMN8  sky130_fd_pr__nfet_01v8" in text and "diff_pair" not in text.split("XRN")[1]


def schematic_root(tmp_path, text):
    """A project root whose cells/ holds the diff pair and one cell under test."""
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "diff_pair.spice").write_text((ROOT / "cells/diff_pair.spice").read_text())
    (cells / "amplifier.spice").write_text(".subckt amplifier A B VSS\n" + text + ".ends\n")
    return tmp_path


@pytest.mark.parametrize("case, text, message", [
    ("resistor with a width", "XR A B VSS sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=9\n", "needs L alone"),
    ("resistor of no width", "XR A B VSS sky130_fd_pr__res_xhigh_po L=9\n", "names no width"),
    ("instance of no cell", "XP A B A B VSS VSS nokit_pair\n", "needs W and L"),
])
def test_schematic_refuses(tmp_path, case, text, message):
    print(f"datasheet: refusing the schematic on {case}")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_schematic(schematic_root(tmp_path, text), "amplifier")


@pytest.mark.parametrize("line, dummy", [
    ("XM A B A VSS sky130_fd_pr__nfet_01v8 W=1 L=1", True),
    ("XM A VSS B VSS sky130_fd_pr__nfet_01v8 W=1 L=1", True),
    ("XM A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1", False),
    ("XM A VSS VSS B sky130_fd_pr__nfet_01v8 W=1 L=1", False),
])
def test_dummies_are_shorted_or_held_off(tmp_path, line, dummy):
    # A separator finger between two branches has its gate on the bulk and its drain and source on the branches
    _, groups = datasheet.read_schematic(schematic_root(tmp_path, line + "\n"), "amplifier")
    print(f"datasheet: '{line}' is {'a dummy' if groups[0]['dummy'] else 'a device'}")
    assert groups[0]["dummy"] is dummy


def test_blocks_refuse_an_instance_of_the_wrong_count(tmp_path):
    root = schematic_root(tmp_path, "XP A B A B VSS diff_pair\n")
    page = datasheet.Page(tmp_path / "page.rst", None, root)
    with pytest.raises(datasheet.DatasheetError, match="gives 5 nets to diff_pair, which has 6 ports"):
        schematics.blocks(page, datasheet.Directive("blocks", ["amplifier"], [], 1))
    print("datasheet: an instance with a net short refused")


def refusal(result, out, message):
    """A refused page: exit 1, one line naming the cause, no page."""
    print(f"datasheet: {result.stderr.strip()}")
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and "Traceback" not in result.stderr
    assert message in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("line", [
    ".. datasheets:: rows switch_pedestal", "..  datasheet:: rows switch_pedestal",
    ".. datasheet: rows switch_pedestal", ".. Datasheet:: rows switch_pedestal", ".. data sheet:: rows switch_pedestal",
    "   .. datasheet:: rows switch_pedestal", "..datasheet:: rows switch_pedestal",
])
def test_misspelt_directive_is_refused(tmp_path, line):
    folder = write_run(tmp_path / "primitives", VALUES.read_text().replace("schematic", "layout"))
    out = page_folder(tmp_path) / "small.rst"
    source = small_source(tmp_path, f"Text\n\n{line}\n")
    refusal(run(source, folder, out), out, f"small.rst:10: '{line.strip()}' is not a line '.. datasheet:: KIND")


@pytest.mark.parametrize("order", [("benches/switch.sp", "cells/switch_nfet.spice"),
                                   ("cells/switch_nfet.spice", "benches/switch.sp")])
def test_run_of_other_inputs_names_the_first_that_differs(tmp_path, order):
    inputs = {"cells/inverter.spice": digest(ROOT / "cells/inverter.spice")}
    inputs.update({name: "0" * 64 for name in order})
    folder = write_run(tmp_path / "primitives", inputs=inputs)
    out = page_folder(tmp_path) / "switch.rst"
    refusal(run(SOURCE, folder, out), out, f"{order[0]} differs from the file that made the run")


@pytest.mark.parametrize("case, message", [
    ("input gone", "was made from cells/nokit.spice, which the tree no longer holds"),
    ("other configuration", "is a run of sc_filter_6_14, not of signoff/primitives.toml"),
    ("report of a list", "holds a list, not signoff's report"),
    ("report without a verdict", "has no verdict of type str"),
    ("report without inputs", "has no inputs of type dict"),
    ("truncated values line", "values.csv:3: the line has 2 fields, not 5"),
    ("Latin-1 byte in a log", "post.log: byte 0xb5 at offset"),
    ("Latin-1 byte in the source", "switch.rst: byte 0xb5 at offset"),
    ("no output folder", "does not exist"),
    ("no source", "nokit.rst does not exist"),
])
def test_garbled_input_is_refused_in_one_line(tmp_path, case, message):
    print(f"datasheet: refusing on {case}")
    text = VALUES.read_text().replace("schematic", "layout")
    inputs = {"cells/nokit.spice": "0" * 64} if case == "input gone" else None
    folder = write_run(tmp_path / "primitives", text, inputs=inputs)
    report = json.loads((folder / "report.json").read_text())
    source, out = SOURCE, page_folder(tmp_path) / "switch.rst"
    if case == "other configuration":
        report["name"] = "sc_filter_6_14"
    elif case == "report of a list":
        report = []
    elif case == "report without a verdict":
        del report["verdict"]
    elif case == "report without inputs":
        del report["inputs"]
    elif case == "truncated values line":
        lines = text.splitlines()
        (folder / "spec/values.csv").write_text("\n".join(lines[:2] + ["array_ratio_error,tt"] + lines[2:]) + "\n")
    elif case == "Latin-1 byte in a log":
        log = folder / "spec/switch/tt/post.log"
        log.write_bytes(log.read_bytes().replace(b"switch_levels", b"switch_levels \xb5"))
    elif case == "Latin-1 byte in the source":
        source = tmp_path / "switch.rst"
        source.write_bytes(SOURCE.read_bytes().replace(b"Ports", b"Ports \xb5", 1))
    elif case == "no output folder":
        out = tmp_path / "absent/switch.rst"
        message = f"the folder {out.parent} of the page does not exist"
    elif case == "no source":
        source = tmp_path / "nokit.rst"
    (folder / "report.json").write_text(json.dumps(report))
    refusal(run(source, folder, out), out, message)


def test_page_without_its_run_sentence_is_refused(tmp_path):
    source = tmp_path / "quiet.rst"
    source.write_text(".. datasheet:: config signoff/primitives.toml\n\nQuiet page\n==========\n")
    out = page_folder(tmp_path) / "quiet.rst"
    refusal(run(source, write_run(tmp_path / "primitives"), out), out, "never names its run")


def test_ports_table_names_its_cells(tmp_path):
    body = ".. datasheet:: ports inverter\n\n   A  in\n   Y  out\n   VDD  s\n   VSS  g\n"
    folder = write_run(tmp_path / "primitives")
    text = datasheet.Page(small_source(tmp_path, body), datasheet.Run(folder), ROOT).write(tmp_path / "x.rst")
    assert "Ports of ``inverter``:\n\n====" in text
    assert datasheet.cells_text(["a", "b", "c"]) == "``a``, ``b`` and ``c``"


RESULTS = ROOT / "tests/cases/results_table.csv"


def results_root(tmp_path, text):
    """A project root with the configuration, the run's inputs and doc/results/table.csv."""
    root = tmp_path / "root"
    (root / "doc/results").mkdir(parents=True)
    for folder in ("signoff", "cells", "benches"):
        (root / folder).symlink_to(ROOT / folder)
    (root / "doc/results/table.csv").write_text(text)
    return root


def test_results_table_as_written(tmp_path):
    root = results_root(tmp_path, RESULTS.read_text())
    folder = write_run(tmp_path / "primitives")
    page = datasheet.Page(small_source(tmp_path, ".. datasheet:: results doc/results/table.csv\n"),
                          datasheet.Run(folder), root)
    text = page.write(tmp_path / "unused.rst")
    print("datasheet: results table of doc/results/table.csv")
    assert ("The table below is doc/results/table.csv, written by ``hand, as a test case of "
            "tests/test_datasheet.py``.\n\n"
            "======  =====  ====================\n"
            "Case    Value  Note\n"
            "======  =====  ====================\n"
            "first   2.50   as written\n"
            "second  -1e-3  quoted, with a comma\n"
            "======  =====  ====================\n") in text
    assert page.netlists == {}
    assert "The figures below come from the run of" in text


LINES = RESULTS.read_text().splitlines(keepends=True)


@pytest.mark.parametrize("case, argument, text, message", [
    ("one cell too many", None, RESULTS.read_text().replace("as written", "as written,extra"),
     "table.csv:3: the line has 4 cells, not the header's 3"),
    ("one cell too few", None, RESULTS.read_text().replace(",as written", ""),
     "table.csv:3: the line has 2 cells, not the header's 3"),
    ("a header line only", None, "".join(LINES[:2]), "table.csv:2: the header has no rows below it"),
    ("no header", None, LINES[0], "table.csv:2: the header is missing"),
    ("missing written-by line", None, "".join(LINES[1:]),
     "table.csv:1: the first line must be '# written by: COMMAND'"),
    ("blank command", None, "# written by:  \n" + "".join(LINES[1:]), "table.csv:1: '# written by:' names no command"),
    ("empty cell", None, RESULTS.read_text().replace("-1e-3", ""), "table.csv:4: cell 2 is empty"),
    ("quote left open", None, RESULTS.read_text().replace('with a comma"', "with a comma"),
     "table.csv:4: unexpected end of data"),
    ("path outside doc/results", "tests/cases/results_table.csv", None,
     "small.rst:8: results reads a .csv file under doc/results/, not tests/cases/results_table.csv"),
    ("path out of doc/results by ..", "doc/results/../table.csv", None,
     "small.rst:8: results reads a .csv file under doc/results/, not doc/results/../table.csv"),
    ("path not of a csv file", "doc/results/table.txt", None,
     "small.rst:8: results reads a .csv file under doc/results/, not doc/results/table.txt"),
    ("missing file", "doc/results/absent.csv", None, "doc/results/absent.csv does not exist"),
    ("two files", "doc/results/table.csv doc/results/table.csv", None,
     "small.rst:8: results takes one csv file, not 2 arguments"),
    ("indented lines", "doc/results/table.csv\n\n   Case = Value", None,
     "small.rst:8: results takes no indented lines"),
])
def test_results_refuses(tmp_path, case, argument, text, message):
    print(f"datasheet: refusing the results file on {case}")
    root = results_root(tmp_path, RESULTS.read_text() if text is None else text)
    body = f".. datasheet:: results {argument or 'doc/results/table.csv'}\n"
    page = datasheet.Page(small_source(tmp_path, body), datasheet.Run(write_run(tmp_path / "primitives")), root)
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        page.write(tmp_path / "unused.rst")


def test_limit_text_of_a_row_without_unit():
    from midac.datasheet.specification import limit_text
    print("datasheet: limits of rows with and without a unit")
    assert limit_text({"min": 0.4264286, "max": 0.4307142}) == "0.426429 to 0.430714"
    assert limit_text({"max": 1000, "unit": "uA"}) == "at most 1000 uA"
    assert limit_text({"min": 40}) == "at least 40"
    assert limit_text({"stretch": True}) == "recorded only"
    assert limit_text({"unit": "MHz"}) == "recorded only, in MHz"
