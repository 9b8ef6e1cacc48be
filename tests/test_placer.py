"""Array placer."""

import csv
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

import midac.__main__ as command_line
from midac import cap_array, placer, study
from midac.shapes import LayoutError

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "build/venv/bin/midac"
PLACEMENT = ROOT / "cells/cap_array_6_14.placement"
FIXTURES = ROOT / "tests/fixtures"
CASES = ROOT / "tests/cases"


def study_table():
    with open(FIXTURES / "study_table.tsv") as table:
        rows = [line for line in table if not line.startswith("#")]
    return list(csv.DictReader(rows, delimiter="\t"))


def optima():
    with open(CASES / "placer_optima.tsv") as table:
        rows = [line for line in table if not line.startswith("#")]
    return list(csv.DictReader(rows, delimiter="\t"))


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "midac", *arguments], cwd=ROOT, capture_output=True, text=True)


# Figures against the study

def test_sixteen_study_correlations():
    matrices = study.read_matrices(FIXTURES / "study_matrices.txt")
    for row in study_table():
        count_a, count_b = (int(value) for value in row["ratio"].split("/"))
        letter = row["figure"][-2]
        found = placer.figures(matrices[(count_a, count_b, letter)])["correlation"]
        print(f"placer: {row['ratio']} ({letter}) correlation {found:.4f}, study {row['correlation']}")
        assert f"{found:.4f}" == row["correlation"]


def test_centroid_and_gradient_error_by_hand():
    # 6/14 (c): A at rows 0 0 1 2 2 3 and columns 1 4 2 0 4 2; all 20 sites sum to 30 rows and 40 columns
    rows = study.pick(FIXTURES / "study_matrices.txt", "6/14:c")
    a_row, a_column = 8 / 6, 13 / 6
    b_row, b_column = (30 - 8) / 14, (40 - 13) / 14
    distance = math.hypot(a_row - b_row, a_column - b_column)
    assert distance == pytest.approx(0.336718, abs=1e-6)

    # Gradient g per pitch along columns: mean units 1 + g a_column and 1 + g b_column, so the ratio moves by
    # g (a_column - b_column) to first order; along rows by g (a_row - b_row); the worst direction adds them
    along_columns, along_rows = a_column - b_column, a_row - b_row
    worst = math.sqrt(along_columns ** 2 + along_rows ** 2)
    found = placer.figures(rows)
    print(f"placer: 6/14 (c) distance {found['centroid_distance']:.6f}, by hand {distance:.6f}")
    assert found["centroid_distance"] == pytest.approx(distance, rel=1e-12)
    assert found["ratio_error_per_gradient"] == pytest.approx(worst, rel=1e-12)


def test_gradient_error_against_a_small_gradient():
    # Second route: sum unit capacitances under a small gradient along the centroids' line
    rows = study.pick(FIXTURES / "study_matrices.txt", "6/14:a")
    sites = placer.read_sites(rows)
    slope = 1e-7
    a_mean = [sum(site[axis] for site in sites["A"]) / 6 for axis in (0, 1)]
    b_mean = [sum(site[axis] for site in sites["B"]) / 14 for axis in (0, 1)]
    length = math.dist(a_mean, b_mean)
    direction = [(a_mean[axis] - b_mean[axis]) / length for axis in (0, 1)]

    def capacitance(units):
        return sum(1 + slope * (site[0] * direction[0] + site[1] * direction[1]) for site in units)

    error = (capacitance(sites["A"]) / capacitance(sites["B"])) / (6 / 14) - 1
    assert placer.figures(rows)["ratio_error_per_gradient"] == pytest.approx(error / slope, rel=1e-5)


# Grid and arrangements

@pytest.mark.parametrize("total, grid", [(20, (4, 5)), (24, (4, 6)), (16, (4, 4)), (18, (3, 6)), (64, (8, 8)),
                                         (7, (2, 4)), (3, (2, 2)), (2, (1, 2)), (13, (3, 5))])
def test_grid_is_the_squarest_with_fewest_spares(total, grid):
    assert placer.choose_grid(total) == grid


def test_study_arrangements_are_matched_or_beaten():
    for count_a, count_b, rows, columns in ((6, 14, 4, 5), (8, 16, 4, 6), (6, 10, 4, 4), (8, 10, 3, 6)):
        result = placer.place(count_a, count_b, rows, columns)
        arrangements = result["arrangements"]
        assert arrangements["plain"]["matrix"] == study.pick(FIXTURES / "study_matrices.txt", f"{count_a}/{count_b}:a")
        for name, letter in (("correlated", "c"), ("centroid_correlated", "d")):
            published = placer.figures(study.pick(FIXTURES / "study_matrices.txt", f"{count_a}/{count_b}:{letter}"))
            print(f"placer: {count_a}/{count_b} {name} {arrangements[name]['correlation']:.4f}, "
                  f"study ({letter}) {published['correlation']:.4f}")
            assert arrangements[name]["correlation"] >= published["correlation"] - 1e-12
        assert arrangements["symmetric"]["centroid_distance"] == 0
        assert arrangements["centroid_correlated"]["centroid_distance"] == 0
        assert arrangements["correlated"]["centroid_distance"] > 0


def test_symmetric_pairs_are_point_mirrored():
    matrix = placer.place(6, 14)["arrangements"]["symmetric"]["matrix"]
    for row, text in enumerate(matrix):
        for column, label in enumerate(text):
            assert matrix[len(matrix) - 1 - row][len(text) - 1 - column] == label


def test_odd_count_without_centre_site_says_so():
    result = placer.place(7, 13)
    least = result["arrangements"]["centroid_correlated"]["centroid_distance"]
    # An odd A count on a row-even grid leaves half a pitch per unit count at best: 0.5 N / (N_A N_B)
    assert least == pytest.approx(0.5 * 20 / (7 * 13))
    assert any("no exact common centroid exists" in note for note in result["notes"])
    assert result["arrangements"]["symmetric"]["centroid_distance"] == pytest.approx(least)


# Best pick, offered in both orders

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("candidates, centred, best", [
    ([([0, 1], 0.95, 0), ([2, 3], 0.97, 0)], True, [2, 3]),
    ([([0, 1], 0.99, 4), ([2, 3], 0.95, 1)], True, [2, 3]),
    ([([0, 1], 0.99, 0), ([2, 3], 0.95, 9)], False, [2, 3]),
    ([([4, 5], 0.97, 0), ([1, 6], 0.97, 0)], True, [1, 6]),
], ids=["higher_correlation", "smaller_offset_when_centred", "off_centroid_only", "tie_to_first_positions"])
def test_best_pick_in_either_order(candidates, centred, best, reverse):
    offered = list(reversed(candidates)) if reverse else candidates
    print(f"placer: picking from {offered}, centred {centred}")
    assert placer.best_of(offered, centred=centred) == best


# Heuristic against the exhaustive search

def test_optima_fixture_is_current():
    for row in optima():
        if (row["count_a"], row["count_b"]) not in (("6", "14"), ("11", "13"), ("7", "15"), ("3", "4")):
            continue
        field = placer.Field(int(row["rows"]), int(row["columns"]), int(row["count_a"]), int(row["count_b"]))
        for name, centred in (("correlated", False), ("centroid_correlated", True)):
            correlation, squared = field.score(placer.exhaustive(field, centred))
            print(f"placer: exhaustive {row['count_a']}/{row['count_b']} {name} {correlation:.12f}")
            assert f"{correlation:.12f}" == row[name]
            assert str(squared) == row[f"{name.split('_')[0]}_offset_squared"]


def test_heuristic_reaches_every_small_optimum():
    misses = []
    started = time.perf_counter()
    for row in optima():
        field = placer.Field(int(row["rows"]), int(row["columns"]), int(row["count_a"]), int(row["count_b"]))
        for name, centred in (("correlated", False), ("centroid_correlated", True)):
            correlation, squared = field.score(placer.heuristic(field, centred))
            expected = float(row[name]), int(row[f"{name.split('_')[0]}_offset_squared"])
            # Off centroid, any nonzero offset will do; centred, the offset must be the least
            wrong_offset = squared != expected[1] if centred else squared == 0
            if wrong_offset or correlation < expected[0] - 1e-9:
                misses.append(f"{row['count_a']}/{row['count_b']} {name}: {correlation:.6f} ({squared}), "
                              f"exhaustive {expected[0]:.6f} ({expected[1]})")
    print(f"placer: heuristic on {len(optima())} cases in {time.perf_counter() - started:.0f} s, "
          f"{len(misses)} misses")
    assert not misses, "\n".join(misses)


def test_sixty_four_units_place_in_seconds():
    started = time.perf_counter()
    result = placer.place(16, 48)
    elapsed = time.perf_counter() - started
    print(f"placer: 16/48 in {elapsed:.2f} s")
    assert result["search"] == "heuristic"
    assert elapsed < 10
    assert result["arrangements"]["centroid_correlated"]["centroid_distance"] == 0


# Command line

def test_json_holds_the_four_arrangements():
    done = run("place", "6", "14", "--json")
    assert done.returncode == 0
    result = json.loads(done.stdout)
    assert result["grid"] == [4, 5]
    assert list(result["arrangements"]) == list(placer.ARRANGEMENTS)
    for arrangement in result["arrangements"].values():
        assert set(arrangement) == {"matrix", "correlation", "centroid_distance", "ratio_error_per_gradient"}
        assert "".join(arrangement["matrix"]).count("A") == 6


def test_search_time_is_the_clock_difference(monkeypatch, capsys):
    readings = iter([1000.0, 1000.25])
    monkeypatch.setattr(command_line, "time", SimpleNamespace(perf_counter=lambda: next(readings)))
    assert command_line.main(["place", "6", "14"]) == 0
    first = capsys.readouterr().out.splitlines()[0]
    print(f"placer: {first}")
    assert first.endswith(", exhaustive search, 0.25 s")


@pytest.mark.parametrize("arguments, message", [
    (["0", "14"], "N_A must be at least 1"),
    (["6", "-2"], "N_B must be at least 1"),
    (["6.5", "14"], "N_A must be a whole number"),
    (["six", "14"], "N_A must be a whole number"),
    (["6", "14", "--rows", "3", "--cols", "6"], "a 3x6 grid holds 18 units, fewer than the 20"),
    (["6", "14", "--rows", "4"], "give both --rows and --cols"),
    (["6", "14", "--rows", "0", "--cols", "30"], "rows must be a whole number of at least 1"),
    (["200", "201"], "401 units is more than the placer's limit of 400"),
])
def test_bad_input_exits_with_two(arguments, message):
    done = run("place", *arguments)
    print(f"placer: place {' '.join(arguments)} -> {done.returncode}")
    assert done.returncode == 2
    assert message in done.stderr


# Placement files and spare sites

def test_json_and_placement_file_together(tmp_path):
    path = tmp_path / "6_14.placement"
    done = run("place", "6", "14", "--json", "--out", str(path))
    assert done.returncode == 0
    assert json.loads(done.stdout)["grid"] == [4, 5]
    assert placer.read_placement(path, "plain") == ["AABBB", "AABBB", "ABBBB", "ABBBB"]


def test_placement_file_round_trip(tmp_path):
    path = tmp_path / "7_15.placement"
    done = run("place", "7", "15", "--out", str(path))
    assert done.returncode == 0
    rows = placer.read_placement(path, "centroid_correlated")
    assert "".join(rows).count(".") == 2
    assert rows == placer.place(7, 15)["arrangements"]["centroid_correlated"]["matrix"]


@pytest.mark.parametrize("text, message", [
    ("arrangement plain\nAAB\nAXB\n", "cannot read 'AXB'"),
    ("arrangement wobbly\nAAB\n", "cannot read 'arrangement wobbly'"),
    ("arrangement symmetric\nAAB\n", "has no arrangement plain"),
    ("arrangement plain\nAAB\nAB\n", "ragged"),
])
def test_garbled_placement_fails(tmp_path, text, message):
    path = tmp_path / "garbled.placement"
    path.write_text(text)
    with pytest.raises(LayoutError, match=message):
        placer.read_placement(path, "plain")


def placement_of(rows_of, header="# Generated by `build/venv/bin/midac place 6 14 --rows 4 --cols 5 --out FILE`."):
    """Placement text with a header line and an arrangement block for each name."""
    lines = [header] if header is not None else []
    for name, rows in rows_of.items():
        lines += ["", f"arrangement {name}", *rows]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("rows_of, line, held", [
    ({"plain": ["AABBB", "AABBB", "ABBBB", "BBBBB"]}, 3, "plain holds 5 A and 15 B"),
    ({"plain": ["AABBB", "AABBB", "ABBBB", "AABBB"]}, 3, "plain holds 7 A and 13 B"),
    ({"plain": ["AABBB", "AABBB", "ABBBB", "ABBB."]}, 3, "plain holds 6 A and 13 B"),
    ({"plain": ["AABBB", "AABBB", "ABBBB", "ABBBB"], "symmetric": ["BBBBB", "BAAAB", "BAABB", "BBBBB"]}, 9,
     "symmetric holds 5 A and 15 B"),
])
def test_placement_counts_that_differ_from_the_header_are_refused(tmp_path, rows_of, line, held):
    path = tmp_path / "miscounted.placement"
    path.write_text(placement_of(rows_of))
    print(f"placer: reading {', '.join(rows_of)} against place 6 14")
    message = f"{path}:{line}: arrangement {held} units, but line 1 names place 6 14"
    with pytest.raises(LayoutError, match=f"^{re.escape(message)}$"):
        placer.read_placement(path, "plain")


@pytest.mark.parametrize("header", [None, "# 4x5 grid, exhaustive search",
                                    "# Generated by `build/venv/bin/midac place six 14 --out FILE`.",
                                    "# Generated by `build/venv/bin/midac place 6 14.5 --out FILE`."])
def test_placement_without_its_counts_is_refused(tmp_path, header):
    path = tmp_path / "headless.placement"
    path.write_text(placement_of({"plain": ["AABBB", "AABBB", "ABBBB", "ABBBB"]}, header))
    with pytest.raises(LayoutError, match=f"^{re.escape(str(path))}:1: no line names the command place NA NB"):
        placer.read_placement(path, "plain")


def test_placement_written_by_the_former_header_is_read(tmp_path):
    path = tmp_path / "former.placement"
    path.write_text(placement_of({"plain": ["AABBB", "AABBB", "ABBBB", "ABBBB"]},
                                 "# Generated by `python3 -m midac place 6 14 --rows 4 --cols 5 --out FILE`."))
    assert placer.read_placement(path, "plain") == ["AABBB", "AABBB", "ABBBB", "ABBBB"]


def test_missing_placement_fails(tmp_path):
    with pytest.raises(LayoutError, match="does not exist"):
        placer.read_placement(tmp_path / "absent.placement", "plain")


def test_spares_are_drawn_as_dummies():
    matrix = [".AB", "BAB", "BA."]
    assert cap_array.dummy_count(matrix) == 5 * 5 - 9 + 2
    straps = cap_array.spare_straps(matrix)
    assert [site for site, _ in straps] == [(1, 1), (3, 3)]


def test_stranded_spare_is_refused():
    matrix = ["ABA", "B.B", "ABA"]
    with pytest.raises(LayoutError, match="no neighbour on the ring or another spare"):
        cap_array.draw(matrix, "stranded")


def test_stranded_spare_is_named_by_its_matrix_row_and_column():
    matrix = ["ABAB", "BA.A", "ABAB", "BBBB"]
    with pytest.raises(LayoutError, match=r"spare sites at row 2, column 3 of the matrix \(counted from 1 at its top "
                                          r"left\) have no neighbour"):
        cap_array.draw(matrix, "stranded")


def test_unknown_label_is_refused_by_the_figures():
    with pytest.raises(LayoutError, match="row 2 of the matrix has unknown labels X"):
        placer.figures(["ABB", "AXB"])


@pytest.mark.parametrize("arguments", [["6", "14"], ["6", "14", "--rows", "4", "--cols", "50"], ["7", "13"]])
def test_placement_file_is_written_again_by_its_header(tmp_path, arguments):
    first, second = tmp_path / "first.placement", tmp_path / "second.placement"
    assert run("place", *arguments, "--out", str(first)).returncode == 0
    header = re.match(r"# Generated by `(.+?) (place .*) --out FILE`\. Do not edit\.\n", first.read_text())
    assert header, "the first line names the command"
    assert header[1] == COMMAND, f"the first line names {header[1]}, not the environment's {COMMAND}"
    assert (ROOT / COMMAND).is_file(), f"{COMMAND} is missing; run make"

    # Run the named command as it stands, from the repository's root
    print(f"placer: {' '.join(arguments)} written again by {header[1]} {header[2]}")
    done = subprocess.run([*header[1].split(), *header[2].split(), "--out", str(second)], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    assert second.read_text() == first.read_text()


def test_committed_placement_is_the_placers_output(tmp_path):
    written = tmp_path / "cap_array_6_14.placement"
    print(f"placer: {PLACEMENT.name} against place 6 14 now")
    assert run("place", "6", "14", "--out", str(written)).returncode == 0
    assert PLACEMENT.read_text() == written.read_text()


def test_four_hundred_units_are_taken():
    placer.check_counts(200, 200)
    with pytest.raises(LayoutError, match="401 units"):
        placer.check_counts(200, 201)
