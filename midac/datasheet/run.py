"""Signoff run folder."""

import csv
import hashlib
import json
import re
from pathlib import Path

from midac.analysis.figures import finite, text_of
from midac.datasheet.error import DatasheetError

PRINTED = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+from=.*)?$")


class Run:
    """A whole signoff run's folder: report.json, values.csv, each bench's logs and the extracted netlists."""

    # Keys of report.json that a page reads, with their types
    REPORT_KEYS = {"name": str, "version": str, "verdict": str, "inputs": dict, "checks": dict, "figures": dict}

    def __init__(self, folder):
        self.folder = Path(folder)
        self.values_path = self.folder / "spec" / "values.csv"
        self._values = None
        self._report = None
        self._printed = {}

    @property
    def values(self):
        """{(row, corner): [value, ...]} and the netlist of each, refusing duplicated and garbled lines."""
        if self._values is None:
            if not self.values_path.is_file():
                raise DatasheetError(f"{self.values_path} does not exist")
            values, seen = {}, set()
            lines = list(csv.reader(text_of(self.values_path, DatasheetError).splitlines()))
            header = lines[0] if lines else []
            if not {"row", "where", "value", "netlist"} <= set(header):
                raise DatasheetError(f"{self.values_path} lacks the columns row, where, value and netlist")
            for number, fields in enumerate(lines[1:], 2):
                where = f"{self.values_path}:{number}"
                if len(fields) != len(header):
                    raise DatasheetError(f"{where}: the line has {len(fields)} fields, not {len(header)}")
                line = dict(zip(header, fields))
                value = finite(line["value"], where, DatasheetError)
                key = (line["row"], line["where"])
                # Rows with one value a corner must not repeat
                if (key, line["value"]) in seen:
                    raise DatasheetError(f"{where}: a second value of {line['row']} at {line['where']}")
                seen.add((key, line["value"]))
                values.setdefault(key, []).append((value, line["netlist"]))
            self._values = values
        return self._values

    def row_values(self, row, corner):
        found = self.values.get((row, corner))
        if not found:
            raise DatasheetError(f"{self.values_path} has no value of {row} at {corner}")
        return found

    def sampled(self, row):
        """[(where, value, netlist), ...] of a Monte Carlo row, whose where names the corner and the statistic."""
        found = [(where, value, netlist) for (name, where), entries in self.values.items() if name == row
                 for value, netlist in entries]
        if not found:
            raise DatasheetError(f"{self.values_path} has no value of {row}")
        return found

    def printed(self, bench, corner):
        """{name: [value, ...]} printed by the bench's deck and post script at one corner."""
        key = (bench, corner)
        if key not in self._printed:
            folder = self.folder / "spec" / bench / corner
            logs = [folder / "run.log", folder / "post.log"]
            if not logs[0].is_file():
                raise DatasheetError(f"{logs[0]} does not exist")
            printed = {}
            for log in logs:
                if not log.is_file():
                    continue
                for line in text_of(log, DatasheetError).splitlines():
                    match = PRINTED.match(line.strip())
                    if match:
                        name, word = match.groups()
                        value = finite(word, f"{log}: {name}", DatasheetError)
                        printed.setdefault(name, []).append((value, log.name))
            self._printed[key] = printed
        return self._printed[key]

    @property
    def report(self):
        """report.json, with the keys that name the run and its inputs."""
        if self._report is None:
            path = self.folder / "report.json"
            if not path.is_file():
                raise DatasheetError(f"{path} does not exist; a page is written from a whole signoff run")
            try:
                report = json.loads(text_of(path, DatasheetError))
            except json.JSONDecodeError as error:
                raise DatasheetError(f"{path}: {error}") from None
            if not isinstance(report, dict):
                raise DatasheetError(f"{path} holds a {type(report).__name__}, not signoff's report")
            for key, kind in self.REPORT_KEYS.items():
                if not isinstance(report.get(key), kind):
                    raise DatasheetError(f"{path} has no {key} of type {kind.__name__}")
            self._report = report
        return self._report

    def check(self, specification, root):
        """Refuse a run of another configuration, or one whose inputs differ from the files in the tree."""
        report, path = self.report, self.folder / "report.json"
        if report["name"] != specification.name:
            raise DatasheetError(f"{path} is a run of {report['name']}, not of {specification.config}")
        for name, digest in report["inputs"].items():
            file = Path(root) / name
            if not file.is_file():
                raise DatasheetError(f"{path} was made from {name}, which the tree no longer holds; run signoff again")
            if hashlib.sha256(file.read_bytes()).hexdigest() != digest:
                raise DatasheetError(f"{name} differs from the file that made the run in {self.folder}; "
                                     "run signoff again")

    def command(self, config):
        return f"signoff run {config}"

    def named(self, config):
        """The run's command, signoff version and verdict."""
        return (f"``{self.command(config)}`` (signoff {self.report['version']}, "
                f"SIGNOFF {self.report['verdict']})")
