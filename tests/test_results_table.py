"""Result tables of runs outside CI, on a made-up run folder."""

import csv
import os
import re
import importlib.util
import shutil
import statistics
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/results"
TABLES = CASES / "tables.toml"
RUN = CASES / "run"

SPEC = importlib.util.spec_from_file_location("results_table", ROOT / "scripts/results_table.py")
RESULTS_TABLE = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(RESULTS_TABLE)


def written(tmp_path, name, run=RUN, tables=TABLES):
    """Write table name from run into tmp_path; returns the exit code and the csv's lines."""
    out = tmp_path / f"{name}.csv"
    code = RESULTS_TABLE.main([name, "--run", str(run), "--tables", str(tables), "--out", str(out)])
    lines = out.read_text().splitlines() if out.is_file() else []
    return code, lines


def copied_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


def test_corners_table_picks_least_and_greatest_in_either_order(tmp_path):
    code, lines = written(tmp_path, "corners_case")
    print("results table: " + " | ".join(lines))
    assert code == 0
    assert lines[0] == f"# written by: {RESULTS_TABLE.SCRIPT} corners_case --run {RUN}"
    rows = list(csv.reader(lines[1:]))
    assert rows[0] == ["Corner", "Gain (dB)", "Least swing (dB)", "Greatest swing (dB)"]
    # slow prints the lower swing first, fast the higher
    assert rows[1] == ["slow", "60.5", "58.25", "59.75"]
    assert rows[2] == ["fast", "70.12", "66.5", "68.5"]


def test_samples_table_against_hand_statistics(tmp_path):
    code, lines = written(tmp_path, "samples_case")
    print("results table: " + " | ".join(lines))
    assert code == 0
    rows = {row[0]: row[1:] for row in csv.reader(lines[2:])}
    # Gains 61 to 64: sigma with n - 1 is sqrt(5/3)
    assert rows["Gain (dB)"] == ["60.5", "61", "64", f"{(5 / 3) ** 0.5:.4g}"]
    assert float(rows["Gain (dB)"][3]) == pytest.approx(statistics.stdev([61, 62, 63, 64]), rel=1e-3)
    # The least swing of each sample is the gain less 3
    assert rows["Least swing (dB)"][1:3] == ["58", "61"]


def test_samples_table_without_a_nominal_run(tmp_path):
    run = copied_run(tmp_path)
    (run / "spec/probe/slow/run.log").unlink()
    code, lines = written(tmp_path, "bare_samples_case", run=run)
    print("results table: " + " | ".join(lines))
    assert code == 0
    assert lines[1:] == ["Figure,Least,Greatest,Sigma", f"Gain (dB),61,64,{(5 / 3) ** 0.5:.4g}"]
    # The same run fails a table that wants its nominal case
    assert written(tmp_path, "samples_case", run=run)[0] == 1


def test_figure_printed_twice_without_a_pick_fails(tmp_path):
    tables = tmp_path / "tables.toml"
    tables.write_text(TABLES.read_text().replace('["Gain (dB)", "gain_db"],\n    ["Least swing',
                                                 '["Swing (dB)", "swing_db"],\n    ["Least swing', 1))
    code, lines = written(tmp_path, "corners_case", tables=tables)
    assert code == 1 and not lines


@pytest.mark.parametrize("case", ["missing figure", "garbled number", "missing corner", "silent nominal",
                                  "missing sample", "extra sample", "missing run"])
def test_broken_run_fails(tmp_path, case):
    run = copied_run(tmp_path)
    slow = run / "spec/probe/slow/run.log"
    if case == "missing figure":
        slow.write_text(slow.read_text().replace("gain_db = 60.5\n", ""))
    elif case == "garbled number":
        slow.write_text(slow.read_text().replace("60.5", "60.5x"))
    elif case == "missing corner":
        shutil.rmtree(run / "spec/probe/fast")
    elif case == "silent nominal":
        slow.write_text("Circuit: probe\n")
    elif case == "missing sample":
        shutil.rmtree(run / "spec/probe/slow_sample_3")
    elif case == "extra sample":
        shutil.copytree(run / "spec/probe/slow_sample_1", run / "spec/probe/slow_sample_5")
    else:
        shutil.rmtree(run)
    name = "samples_case" if "sample" in case or case == "silent nominal" else "corners_case"
    print(f"results table: {case}, table {name}")
    code, lines = written(tmp_path, name, run=run)
    assert code == 1 and not lines


@pytest.mark.parametrize("case", ["unknown kind", "no columns", "unknown table", "garbled file", "no jobs",
                                  "fractional jobs", "jobs as text"])
def test_broken_definition_fails(tmp_path, case):
    tables = tmp_path / "tables.toml"
    text = TABLES.read_text()
    name = "corners_case"
    if case == "unknown kind":
        text = text.replace('kind = "corners"', 'kind = "corner"')
    elif case == "no columns":
        text = re.sub(r"columns = \[.*?\n\]", "columns = []", text, flags=re.S)
    elif case == "unknown table":
        name = "no_such_table"
    elif "jobs" in case:
        jobs = {"no jobs": "0", "fractional jobs": "1.5", "jobs as text": '"2"'}[case]
        text = text.replace('[corners_case]\n', f'[corners_case]\njobs = {jobs}\n')
    else:
        text = text.replace("[corners_case]", "[corners_case")
    tables.write_text(text)
    print(f"results table: {case}")
    code, lines = written(tmp_path, name, tables=tables)
    assert code == 1 and not lines


@pytest.mark.parametrize("status, said, accepted", [
    (0, "row gain, met: 60 dB", True),
    (1, "row gain, missed: 59 dB", True),
    (1, "ngspice stopped", False),
    (2, "row gain, missed: 59 dB", False),
])
def test_signoff_sim_exit_status(tmp_path, monkeypatch, status, said, accepted):
    # A stand-in signoff on the PATH says one line and exits with the given status
    folder = tmp_path / "bin"
    folder.mkdir()
    stand_in = folder / "signoff"
    stand_in.write_text(f"#!/bin/sh\necho '{said}'\nexit {status}\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    table = RESULTS_TABLE.definition(RESULTS_TABLE.read_tables(TABLES), "corners_case")
    assert table.get("jobs", 1) == 1
    print(f"results table: signoff sim exits {status} saying '{said}'")
    if accepted:
        RESULTS_TABLE.simulate(table, tmp_path / "run")
    else:
        with pytest.raises(RESULTS_TABLE.TableError, match="signoff sim failed"):
            RESULTS_TABLE.simulate(table, tmp_path / "run")


def test_every_table_is_committed_and_shown():
    # Each table of doc/results has its csv, written by the plain command, and a page that shows it
    tables = RESULTS_TABLE.read_tables()
    sources = "".join(path.read_text() for path in sorted((ROOT / "doc/source").glob("*.rst")))
    files = {path.stem for path in (ROOT / "doc/results").glob("*.csv")}
    print(f"results table: {len(tables)} tables, {len(files)} csv files in doc/results")
    assert files == set(tables)
    for name in tables:
        first = (ROOT / "doc/results" / f"{name}.csv").read_text().splitlines()[0]
        assert first == f"# written by: {RESULTS_TABLE.SCRIPT} {name}"
        assert f".. datasheet:: results doc/results/{name}.csv\n" in sources, f"no page shows {name}"


def test_jobs_reach_signoff_sim(tmp_path, monkeypatch):
    # A stand-in signoff writes its arguments down and says one met row
    folder = tmp_path / "bin"
    folder.mkdir()
    said = tmp_path / "arguments"
    stand_in = folder / "signoff"
    stand_in.write_text(f"#!/bin/sh\necho \"$@\" > {said}\necho 'row gain, met: 60 dB'\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    for jobs, expected in ((None, "-j 1"), (3, "-j 3")):
        table = dict(RESULTS_TABLE.definition(RESULTS_TABLE.read_tables(TABLES), "corners_case"))
        if jobs is not None:
            table["jobs"] = jobs
        RESULTS_TABLE.simulate(table, tmp_path / "run")
        print(f"results table: jobs {jobs} runs signoff {said.read_text().strip()}")
        assert f" {expected} " in f" {said.read_text().strip()} "
