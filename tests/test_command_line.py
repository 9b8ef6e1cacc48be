"""Command-line refusals."""

import re
from pathlib import Path

import pytest

from midac import library
from midac.__main__ import main
from midac.shapes import LayoutError

ROOT = Path(__file__).resolve().parent.parent
MATRIX = "BBABB,ABBAB,BABBA,BBABB"
PLACEMENT = ROOT / "cells/cap_array_6_14.placement"
STUDY = ROOT / "tests/fixtures/study_matrices.txt"
MISCOUNTED = ROOT / "tests/cases/placement_5_14_miscounted.placement"
NAME_RULE = "a cell name starts with a letter and holds only letters, digits and _, not "


def refused(capsys, arguments):
    """The one message of a refused command, after checking its exit code."""
    print(f"command line: midac {' '.join(arguments)}")
    capsys.readouterr()
    code = main(arguments)
    message = capsys.readouterr().err
    print(message, end="")
    assert code == 2
    assert message.count("\n") == 1 and message.startswith("midac: ")
    return message.strip()


@pytest.mark.parametrize("name", ["", "my array", "cap-array", "array.6", "6_14_array", "_array", "array$", "ab\n"])
def test_array_names_that_spice_cannot_carry_are_refused(tmp_path, capsys, name):
    out = tmp_path / "array.gds"
    message = refused(capsys, ["array", "--matrix", MATRIX, "--name", name, "--out", str(out)])
    assert message == f"midac: {NAME_RULE}{name!r}"
    assert not out.exists()


def test_array_name_of_letters_digits_and_underscores_is_taken(tmp_path):
    out = tmp_path / "array.gds"
    assert main(["array", "--matrix", MATRIX, "--name", "Array_6_14", "--out", str(out)]) == 0
    assert out.is_file()


@pytest.mark.parametrize("arguments, message", [
    (["--placement", str(PLACEMENT)], "--placement needs --arrangement"),
    (["--matrix", MATRIX, "--arrangement", "plain"], "--arrangement goes with --placement"),
    (["--study", str(STUDY)], "--study needs --pick"),
    (["--matrix", MATRIX, "--pick", "6/14:d"], "--pick goes with --study"),
    (["--matrix", ""], "the matrix is empty"),
    (["--matrix", " "], "the matrix is empty"),
    (["--matrix", MATRIX, "--study", str(STUDY), "--pick", "6/14:d"], "give one of --matrix"),
])
def test_array_sources_that_do_not_fit_are_refused(tmp_path, capsys, arguments, message):
    out = tmp_path / "array.gds"
    found = refused(capsys, ["array", *arguments, "--name", "refused", "--out", str(out)])
    assert found.startswith(f"midac: {message}")
    assert not out.exists()


@pytest.mark.parametrize("arrangement", ["plain", "centroid_correlated"])
def test_placement_whose_counts_differ_from_its_header_is_refused(tmp_path, capsys, arrangement):
    out = tmp_path / "array.gds"
    message = refused(capsys, ["array", "--placement", str(MISCOUNTED), "--arrangement", arrangement,
                               "--name", "miscounted", "--out", str(out)])
    assert message == f"midac: {MISCOUNTED}:7: arrangement plain holds 4 A and 15 B units, but line 1 names place 5 14"
    assert not out.exists()


@pytest.mark.parametrize("side", ["nan", "inf", "-inf", "infinity", "1e400"])
def test_side_that_is_not_finite_is_refused(tmp_path, capsys, side):
    out = tmp_path / "array.gds"
    message = refused(capsys, ["array", "--matrix", "AB,BA", "--name", "unsized", f"--side={side}", "--out", str(out)])
    assert message == f"midac: MIM width must be a number of um, not {float(side)!r}"
    assert not out.exists()


def test_output_in_folders_not_made_yet_is_written(tmp_path):
    out = tmp_path / "new" / "deeper" / "array.gds"
    print(f"command line: writing {out}")
    assert main(["array", "--matrix", "AB,BA", "--name", "nested", "--out", str(out)]) == 0
    assert out.is_file()


@pytest.mark.parametrize("command", [["cell", "inverter"], ["place", "6", "14"],
                                     ["array", "--matrix", MATRIX, "--name", "refused"]])
def test_folder_as_output_is_refused(tmp_path, capsys, command):
    message = refused(capsys, [*command, "--out", str(tmp_path)])
    assert message == f"midac: {tmp_path} is a folder; give the file to write"
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("command, out", [(["cell", "inverter"], "/proc/midac.gds"),
                                          (["place", "6", "14"], "/proc/midac.placement"),
                                          (["array", "--matrix", MATRIX, "--name", "refused"], "/proc/midac.gds")])
def test_unwritable_output_is_refused(capsys, command, out):
    message = refused(capsys, [*command, "--out", out])
    assert message.startswith(f"midac: cannot write {out}: ")
    assert not Path(out).exists()


def test_cell_list_names_every_cell_of_the_readme(capsys):
    readme = (Path(__file__).resolve().parent.parent / "README.md").read_text()
    table = readme[readme.index("## Cells"):readme.index("## Placer")]
    named = [line.split("`")[1] for line in table.splitlines() if line.startswith("| `")]
    assert main(["cell", "--list"]) == 0
    listed = [line.split()[0] for line in capsys.readouterr().out.splitlines()]
    print(f"command line: the README names {len(named)} cells, midac cell --list {len(listed)}")
    assert listed == named


@pytest.mark.parametrize("name", ["cap_array_6_14_plain", "cap_array_6_14_centroid_correlated"])
def test_cell_draws_an_array_by_name(tmp_path, capsys, name):
    out = tmp_path / f"{name}.gds"
    assert main(["cell", name, "--out", str(out)]) == 0
    assert out.is_file()
    assert "ports TOP_A BOTTOM_A TOP_B BOTTOM_B VSS" in capsys.readouterr().out

    # Print the ports as midac array does
    drawn = tmp_path / "drawn.gds"
    assert main(["array", "--placement", str(PLACEMENT), "--arrangement", name.removeprefix("cap_array_6_14_"),
                 "--name", name, "--out", str(drawn)]) == 0
    assert "ports TOP_A BOTTOM_A TOP_B BOTTOM_B VSS" in capsys.readouterr().out


@pytest.mark.parametrize("name, ports", [("inverter", "A Y VDD VSS"), ("nand2", "A B Y VDD VSS"),
                                         ("diff_pair", "INP INN DP DN TAIL WELL"),
                                         ("mirror_sinks", "IN OUTP OUTN CASCODE REPLICA VSS")])
def test_cell_prints_its_ports_in_the_schematic_order(tmp_path, capsys, name, ports):
    assert main(["cell", name, "--out", str(tmp_path / f"{name}.gds")]) == 0
    printed = capsys.readouterr().out
    print(printed, end="")
    assert f"with ports {ports}\n" in printed


def test_cell_whose_labels_differ_from_its_schematic_is_refused(tmp_path, monkeypatch, capsys):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "inverter.spice").write_text(".subckt inverter A Y VDD VSS BULK\n.ends\n")
    monkeypatch.setattr(library, "ROOT", tmp_path)
    out = tmp_path / "inverter.gds"
    message = refused(capsys, ["cell", "inverter", "--out", str(out)])
    assert message == ("midac: inverter is labelled A VDD VSS Y, but its schematic has the ports "
                       "A Y VDD VSS BULK")
    assert not out.exists()


@pytest.mark.parametrize("arguments, message", [
    (["cell", "nokit_cell", "--out", "unused.gds"], "no cell 'nokit_cell'"),
    (["cell", "inverter"], "give a cell and --out, or --list"),
    (["cell", "--out", "unused.gds"], "give a cell and --out, or --list"),
])
def test_cell_without_a_known_name_or_output_is_refused(tmp_path, monkeypatch, capsys, arguments, message):
    monkeypatch.chdir(tmp_path)
    assert main(arguments) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "unused.gds").exists()


def test_array_cell_without_its_placement_is_refused(tmp_path, monkeypatch):
    absent = tmp_path / "absent.placement"
    monkeypatch.setattr(library, "PLACEMENT", absent)
    print(f"command line: drawing cap_array_6_14_plain from {absent}")
    with pytest.raises(LayoutError, match=f"^no placement at {re.escape(str(absent))}; "):
        library.draw("cap_array_6_14_plain")


def test_cell_command_without_the_placement_is_refused(tmp_path, monkeypatch, capsys):
    absent = tmp_path / "absent.placement"
    monkeypatch.setattr(library, "PLACEMENT", absent)
    out = tmp_path / "array.gds"
    message = refused(capsys, ["cell", "cap_array_6_14_plain", "--out", str(out)])
    assert message.startswith(f"midac: no placement at {absent}; ")
    assert not out.exists()
