"""Result tables of runs outside CI."""

import argparse
import csv
import io
import re
import shlex
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from midac.datasheet import DatasheetError, Run, number_text

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "doc/results/tables.toml"
RESULTS = "doc/results"
RUNS = "build/results"
SCRIPT = "build/venv/bin/python scripts/results_table.py"
KINDS = ("corners", "samples")
PICKS = {"least": min, "greatest": max}


class TableError(Exception):
    """A table that cannot be written."""


def load(path):
    """A TOML file, refusing an unreadable one."""
    try:
        with Path(path).open("rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from error


def read_tables(path=TABLES):
    """The table definitions."""
    return load(path)


def definition(tables, name):
    """One table's definition, checked for the keys that its kind needs."""
    if name not in tables:
        raise TableError(f"no table {name}; the tables are {', '.join(sorted(tables))}")
    table = tables[name]
    kind = table.get("kind")
    if kind not in KINDS:
        raise TableError(f"table {name}: kind must be one of {', '.join(KINDS)}, not {kind!r}")
    needed = ["config", "bench"] + (["columns"] if kind == "corners" else ["corner", "samples", "figures"])
    missing = [key for key in needed if key not in table]
    if missing:
        raise TableError(f"table {name} lacks {', '.join(missing)}")
    jobs = table.get("jobs", 1)
    if type(jobs) is not int or jobs < 1:
        raise TableError(f"table {name}: jobs must be a whole number of runs at a time, 1 or more, not {jobs!r}")
    entries = table["columns"] if kind == "corners" else table["figures"]
    if not entries or any(not isinstance(entry, list) or len(entry) != 2 or not all(
            isinstance(part, str) and part.strip() for part in entry) for entry in entries):
        raise TableError(f"table {name}: each column or figure is a heading and a figure name")
    return table


def corners(config):
    """The corner names of a configuration and of the files that it includes, in order."""
    settings = load(ROOT / config)
    included = settings.get("include", [])
    names = [corner["name"] for corner in settings.get("corner", [])]
    for path in [included] if isinstance(included, str) else included:
        names += [corner["name"] for corner in load(ROOT / path).get("corner", [])]
    if not names:
        raise TableError(f"{config} names no corner")
    return names


def value(printed, words, where):
    """A figure of one run: a name printed once, or the least or greatest of a name printed more often."""
    parts = words.split()
    if len(parts) == 2 and parts[0] in PICKS:
        pick, name = PICKS[parts[0]], parts[1]
    elif len(parts) == 1:
        pick, name = None, parts[0]
    else:
        raise TableError(f"cannot read the figure '{words}'")
    found = printed.get(name)
    if not found:
        raise TableError(f"{where} holds no {name}")
    values = [number for number, _ in found]
    if pick is None:
        if len(set(values)) != 1:
            raise TableError(f"{where}: {name} is printed with {len(set(values))} different values; "
                             "name least or greatest")
        return values[0]
    return pick(values)


def printed(run, bench, folder):
    try:
        return run.printed(bench, folder)
    except DatasheetError as error:
        raise TableError(str(error)) from error


def corners_rows(table, run):
    """A line a corner: the corner, then each column's figure."""
    rows = [["Corner"] + [heading for heading, _ in table["columns"]]]
    for corner in corners(table["config"]):
        where = run.folder / "spec" / table["bench"] / corner
        figures = printed(run, table["bench"], corner)
        rows.append([corner] + [number_text(value(figures, words, where)) for _, words in table["columns"]])
    return rows


def samples_rows(table, run):
    """A line a figure: the nominal run's value, and the least, greatest and sigma (n - 1) over the samples.
    A bench whose rows all take samples has no nominal run, and its table says nominal = false."""
    corner, count = table["corner"], table["samples"]
    nominal = printed(run, table["bench"], corner) if table.get("nominal", True) else None
    samples = []
    for index in range(1, count + 1):
        samples.append(printed(run, table["bench"], f"{corner}_sample_{index}"))
    extra = run.folder / "spec" / table["bench"] / f"{corner}_sample_{count + 1}"
    if extra.exists():
        raise TableError(f"{extra} exists, so the run holds more than the table's {count} samples")
    rows = [["Figure"] + (["Nominal"] if nominal is not None else []) + ["Least", "Greatest", "Sigma"]]
    for heading, words in table["figures"]:
        values = [value(sample, words, f"{corner} sample {index}") for index, sample in enumerate(samples, 1)]
        line = [heading] + ([number_text(value(nominal, words, corner))] if nominal is not None else [])
        rows.append(line + [number_text(min(values)), number_text(max(values)), number_text(statistics.stdev(values))])
    return rows


def simulate(table, folder):
    """Run the table's bench with signoff sim into folder, each run on one core, jobs runs at a time."""
    command = ["signoff", "sim", table["config"], table["bench"], "-j", str(table.get("jobs", 1)), "--out", str(folder)]
    command += table.get("options", [])
    if table["kind"] == "samples":
        command += ["--corner", table["corner"], "--samples", str(table["samples"])]
    print(f"results_table: {shlex.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # A crossing may miss a row, and signoff sim then exits 1; the table records the figures all the same
    missed = re.findall(r"(?m)^row (\w+), missed", done.stdout)
    if done.returncode != 0 and not (done.returncode == 1 and missed):
        said = (done.stderr.strip() or done.stdout.strip() or f"exit status {done.returncode}").splitlines()[-1]
        raise TableError(f"signoff sim failed: {said}")
    if missed:
        print(f"results_table: signoff sim exits {done.returncode}, with {', '.join(missed)} missed", flush=True)


def write(name, rows, command, out):
    """The csv: a line naming the command that wrote it, the header, then the rows."""
    text = io.StringIO()
    text.write(f"# written by: {command}\n")
    csv.writer(text, lineterminator="\n").writerows(rows)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text.getvalue())
    print(f"results_table: {name}: wrote {out} ({len(rows) - 1} lines)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench outside CI and write its result table into doc/results")
    parser.add_argument("name", help="a table of doc/results/tables.toml")
    parser.add_argument("--run", help="read this finished signoff sim folder instead of running the bench")
    parser.add_argument("--tables", default=str(TABLES), help="the table definitions")
    parser.add_argument("--out", help=f"the csv (default {RESULTS}/NAME.csv)")
    arguments = parser.parse_args(argv)
    try:
        table = definition(read_tables(arguments.tables), arguments.name)
        command = f"{SCRIPT} {arguments.name}"
        if arguments.run:
            folder = Path(arguments.run)
            if not folder.is_dir():
                raise TableError(f"no run folder {folder}")
            command += f" --run {arguments.run}"
        else:
            folder = ROOT / RUNS / arguments.name
            simulate(table, folder)
        run = Run(folder)
        rows = corners_rows(table, run) if table["kind"] == "corners" else samples_rows(table, run)
        write(arguments.name, rows, command, arguments.out or ROOT / RESULTS / f"{arguments.name}.csv")
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
