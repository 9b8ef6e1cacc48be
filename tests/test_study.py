"""Copied study matrices and table."""

import subprocess
import sys
from pathlib import Path

import pytest

from midac import study
from midac.shapes import LayoutError

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests/fixtures"
CASES = ROOT / "tests/cases"


def test_fixture_holds_the_sixteen_matrices():
    print("study: reading the copied matrices")
    matrices = study.read_matrices(FIXTURES / "study_matrices.txt")
    assert len(matrices) == 16
    for (count_a, count_b, _), rows in matrices.items():
        flat = "".join(rows)
        assert (flat.count("A"), flat.count("B")) == (count_a, count_b)
        assert len({len(row) for row in rows}) == 1


def test_pick_names_a_matrix():
    assert study.pick(FIXTURES / "study_matrices.txt", "6/14:d") == ["BBABB", "ABBAB", "BABBA", "BBABB"]
    with pytest.raises(LayoutError, match="has no matrix 6/15:d"):
        study.pick(FIXTURES / "study_matrices.txt", "6/15:d")
    with pytest.raises(LayoutError, match="NA/NB:letter"):
        study.pick(FIXTURES / "study_matrices.txt", "6-14")


def test_garbled_matrix_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("matrix 6 14 d\nBBABB\nABXAB\n")
    with pytest.raises(LayoutError, match="cannot read 'ABXAB'"):
        study.read_matrices(path)


def test_copy_script_reads_the_study_form(tmp_path):
    print("study: copying a case in the study's form")
    run = copy(CASES / "study_form.txt", tmp_path)
    assert run.returncode == 0, run.stderr
    matrices = study.read_matrices(tmp_path / "study_matrices.txt")
    assert matrices == {(2, 2, "a"): ["AB", "BA"], (2, 2, "b"): ["AA", "BB"]}
    table = (tmp_path / "study_table.tsv").read_text().splitlines()
    assert table[2].split("\t")[:5] == ["2/2", "33.333", "5(a)", "0.0000", "0.9500"]
    assert table[3].split("\t")[:5] == ["2/2", "33.333", "5(b)", "0.2500", "0.9000"]


@pytest.mark.parametrize("old, new, message", [
    ("using $N_A = 2$ and $N_B = 2$", "", "no caption"),
    ("5(b)", "5b", "found 1 table rows, expected 2"),
])
def test_copy_script_refuses_a_damaged_text(tmp_path, old, new, message):
    text = (CASES / "study_form.txt").read_text()
    (tmp_path / "damaged.txt").write_text(text.replace(old, new))
    run = copy(tmp_path / "damaged.txt", tmp_path)
    assert run.returncode != 0
    assert message in run.stderr


def copy(source, out):
    return subprocess.run([sys.executable, ROOT / "scripts/copy_study.py", source, "--out", out, "--expect", "2"],
                          capture_output=True, text=True)
