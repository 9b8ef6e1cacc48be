"""Datasheet pages from hand-written sources and signoff's figures."""

import csv
import hashlib
import json
import math
import re
import tomllib
from pathlib import Path

from midac import placer
from midac.analysis import capacitance
from midac.analysis.figures import finite, text_of

DIRECTIVE = re.compile(r"^\.\. datasheet:: *(\w+)(.*)$")
# Any line that may have meant a directive, such as ".. datasheets::" or ".. datasheet:"
MEANT = re.compile(r"^\s*\.\..*data[\s_-]*sheet", re.I)
PICTURE = re.compile(r"^\.\. (?:figure|image):: *(\S+)")
RESISTOR_WIDTH = re.compile(r"_(\d+p\d+)$")
PRINTED = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+from=.*)?$")

# Figures of a corner table: value and margin digits
DIGITS, MARGIN_DIGITS = 4, 3


class DatasheetError(Exception):
    """A source, a figure or a cell that a page cannot be written from."""


def table(header, rows):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def number_text(value, digits=DIGITS):
    return f"{value:.{digits}g}"


def names_text(names):
    """Instance names, with runs of three or more numbers written as a range (XB1 to XB14)."""
    parsed = [re.fullmatch(r"(.*?)(\d+)", name) for name in names]
    if not all(parsed):
        return ", ".join(names)
    groups = []
    for match in parsed:
        stem, index = match.group(1), int(match.group(2))
        if groups and groups[-1][0] == stem and groups[-1][2] == index - 1:
            groups[-1][2] = index
        else:
            groups.append([stem, index, index])
    parts = []
    for stem, first, last in groups:
        if last - first >= 2:
            parts.append(f"{stem}{first} to {stem}{last}")
        else:
            parts += [f"{stem}{index}" for index in range(first, last + 1)]
    return ", ".join(parts)


class Specification:
    """Corners and rows of a configuration and the files that it includes."""

    def __init__(self, config, root):
        self.config = config
        self.corners, self.rows = [], {}
        self.name = Path(config).stem
        self.read(root / config, root, set())
        if not self.corners:
            raise DatasheetError(f"{config} and its includes name no corners")

    def read(self, path, root, seen):
        if path in seen:
            return
        seen.add(path)
        if not path.is_file():
            raise DatasheetError(f"{path} does not exist")
        with open(path, "rb") as file:
            try:
                data = tomllib.load(file)
            except tomllib.TOMLDecodeError as error:
                raise DatasheetError(f"{path}: {error}") from None
        # The first file read is the configuration itself
        if len(seen) == 1:
            self.name = data.get("name", self.name)
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            self.read(root / name, root, seen)
        self.corners += data.get("corner", [])
        for row in data.get("spec", []):
            self.rows[row["name"]] = row

    def row(self, name):
        if name not in self.rows:
            raise DatasheetError(f"{self.config} has no row {name}")
        return self.rows[name]


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {row['unit']}"
    if "max" in row:
        return f"at most {row['max']:g} {row['unit']}"
    if "min" in row:
        return f"at least {row['min']:g} {row['unit']}"
    return f"recorded only, in {row['unit']}"


def margin(value, row):
    """Distance to the nearer limit; negative when the value is outside."""
    sides = []
    if "max" in row:
        sides.append(row["max"] - value)
    if "min" in row:
        sides.append(value - row["min"])
    if not sides:
        raise DatasheetError(f"{row['name']} has no limit, so a value has no margin")
    return min(sides)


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


class Page:
    """One page: the source's text with its directives replaced by tables."""

    def __init__(self, source, run, root):
        self.source, self.run, self.root = Path(source), run, Path(root)
        self.specification = None
        self.netlists = set()

    def write(self, out):
        folder = Path(out).parent
        if not folder.is_dir():
            raise DatasheetError(f"the folder {folder} of the page does not exist")
        if not self.source.is_file():
            raise DatasheetError(f"{self.source} does not exist")
        lines = text_of(self.source, DatasheetError).splitlines()
        for number, line in enumerate(lines, 1):
            if MEANT.match(line) and not DIRECTIVE.match(line):
                raise DatasheetError(f"{self.source}:{number}: '{line.strip()}' is not a line "
                                     "'.. datasheet:: KIND ...' starting in the first column")
        parts, index = [], 0
        while index < len(lines):
            match = DIRECTIVE.match(lines[index])
            if not match:
                picture = PICTURE.match(lines[index])
                if picture:
                    self.check_picture(picture.group(1), out)
                parts.append(lines[index])
                index += 1
                continue
            kind, arguments = match.group(1), match.group(2).split()
            index += 1
            body = []
            while index < len(lines) and (not lines[index].strip() or lines[index].startswith(" ")):
                body.append(lines[index])
                index += 1
            body = [line.strip() for line in body if line.strip()]
            generated = self.directive(kind, arguments, body)
            if generated:
                parts += [generated, ""]
        if self.specification is None:
            raise DatasheetError(f"{self.source} names no configuration (.. datasheet:: config PATH)")
        text = "\n".join(parts).strip("\n") + "\n"
        if self.SOURCE_MARK not in text:
            raise DatasheetError(f"{self.source} never names its run (.. datasheet:: source)")
        return self.header() + self.fill_source(text)

    def header(self):
        report = self.run.report
        return (f".. Generated by midac datasheet {self.source.as_posix()} from the run of "
                f"{self.specification.config} in {self.run.folder.as_posix()}\n"
                f"   (signoff {report['version']}, SIGNOFF {report['verdict']}). Do not edit; edit the source and "
                "run it again.\n\n")

    def check_picture(self, path, out):
        place = Path(out).parent / path
        if not place.is_file():
            raise DatasheetError(f"{self.source} shows {path}, but {place} does not exist")

    # The run sentence is filled in last, when every table has named its netlist
    SOURCE_MARK = "\x00source\x00"

    def fill_source(self, text):
        if len(self.netlists) > 1:
            raise DatasheetError(f"{self.run.values_path} mixes {' and '.join(sorted(self.netlists))} figures")
        named = self.run.named(self.specification.config)
        if not self.netlists:
            return text.replace(self.SOURCE_MARK, f"The figures below come from the run of {named}.")
        where = "the schematics" if self.netlists == {"schematic"} else "the extracted layout"
        count = len(self.specification.corners)
        sentence = f"The figures below were made by {named}, on {where}, at all {count} corners."
        return text.replace(self.SOURCE_MARK, sentence)

    def directive(self, kind, arguments, body):
        handlers = {
            "config": self.config, "source": self.source_sentence, "ports": self.ports, "devices": self.devices,
            "rows": self.rows, "corners": self.corners, "verdict": self.verdict, "cells": self.cells,
            "arrangements": self.arrangements, "coupling": self.coupling, "samples": self.samples,
            "blocks": self.blocks, "resistors": self.resistors,
        }
        if kind not in handlers:
            raise DatasheetError(f"{self.source}: unknown directive '{kind}'")
        if kind != "config" and self.specification is None:
            raise DatasheetError(f"{self.source}: '{kind}' comes before the configuration")
        return handlers[kind](arguments, body)

    # Configuration
    def config(self, arguments, body):
        if len(arguments) != 1:
            raise DatasheetError(f"{self.source}: config takes one path")
        self.specification = Specification(arguments[0], self.root)
        self.run.check(self.specification, self.root)
        return ""

    def source_sentence(self, arguments, body):
        return self.SOURCE_MARK

    # Ports from the schematic, functions from the source
    def ports(self, arguments, body):
        if not arguments:
            raise DatasheetError(f"{self.source}: ports names no cell")
        functions = [line.split(None, 1) for line in body]
        named = [words[0] for words in functions]
        for cell in arguments:
            ports, _ = read_schematic(self.root, cell)
            if named != ports:
                raise DatasheetError(f"{cell} has the ports {' '.join(ports)}, not {' '.join(named)}")
        if any(len(words) < 2 for words in functions):
            raise DatasheetError(f"{self.source}: every port of {' '.join(arguments)} needs its function")
        return f"Ports of {cells_text(arguments)}:\n\n" + table(["Port", "Function"], functions)

    # Devices and sizes from the schematics
    def devices(self, arguments, body):
        rows, kinds = [], set()
        for line in body:
            words = line.split(None, 1)
            if len(words) != 2:
                raise DatasheetError(f"{self.source}: devices needs a cell and a role on each line, not '{line}'")
            cell, role = words
            for group in read_schematic(self.root, cell)[1]:
                if group["kind"] not in ("transistor", "capacitor"):
                    continue
                kinds.add(group["kind"])
                shown_role = "dummy" if group["shorted"] else role
                rows.append([cell, names_text(group["names"]), group["model"], shown_role, group["net"],
                             group["w"], group["l"], str(len(group["names"]))])
        if not rows:
            raise DatasheetError(f"{self.source}: devices names no cell")
        if len(kinds) != 1:
            raise DatasheetError(f"{self.source}: one devices table takes transistors or capacitors, not both")
        net, count = ("Gate", "Fingers") if kinds == {"transistor"} else ("Top plate", "Units")
        return table(["Cell", "Devices", "Model", "Role", net, "W", "L", count], rows)

    def groups(self, directive, arguments, kind, missing):
        """(cell, group) for each group of one kind in the named cells; a cell with none is refused."""
        if not arguments:
            raise DatasheetError(f"{self.source}: {directive} names no cell")
        found = []
        for cell in arguments:
            groups = [group for group in read_schematic(self.root, cell)[1] if group["kind"] == kind]
            if not groups:
                raise DatasheetError(f"{self.source}: {cell} holds no {missing}")
            found += [(cell, group) for group in groups]
        return found

    # Instances of other cells, each port with its net
    def blocks(self, arguments, body):
        rows = []
        for cell, group in self.groups("blocks", arguments, "instance", "instance of another cell"):
            ports, nets = read_schematic(self.root, group["model"])[0], group["net"].split()
            if len(ports) != len(nets):
                raise DatasheetError(f"{cell}: {names_text(group['names'])} gives {len(nets)} nets to "
                                     f"{group['model']}, which has {len(ports)} ports")
            connections = " ".join(f"{port}={net}" for port, net in zip(ports, nets))
            rows.append([cell, names_text(group["names"]), group["model"], connections])
        return table(["Cell", "Instances", "Subcircuit", "Connections"], rows)

    # Resistors and their nets
    def resistors(self, arguments, body):
        rows = [[cell, names_text(group["names"]), group["model"], group["net"].replace(" ", " to "), group["w"],
                 group["l"]] for cell, group in self.groups("resistors", arguments, "resistor", "resistor")]
        return table(["Cell", "Devices", "Model", "Between", "W", "L"], rows)

    # Rows and limits
    def rows(self, arguments, body):
        if not arguments:
            raise DatasheetError(f"{self.source}: rows names no row")
        lines = []
        for name in arguments:
            row = self.specification.row(name)
            lines.append([name, row["figure"], limit_text(row)])
        return table(["Row", "Figure", "Limit"], lines)

    # Monte Carlo rows, each at the corner and with the statistic that values.csv names
    def samples(self, arguments, body):
        if not arguments:
            raise DatasheetError(f"{self.source}: samples names no row")
        lines = []
        for name in arguments:
            row = self.specification.row(name)
            if "samples" not in row:
                raise DatasheetError(f"{self.source}: {name} is not a row over samples")
            for where, value, netlist in self.run.sampled(name):
                self.netlists.add(netlist)
                lines.append([name, where, f"{number_text(value)} {row['unit']}", limit_text(row),
                              number_text(margin(value, row), MARGIN_DIGITS)])
        return table(["Row", "Where", "Figure", "Limit", "Margin"], lines)

    # Figures at each corner
    def corners(self, arguments, body):
        if len(arguments) != 1:
            raise DatasheetError(f"{self.source}: corners takes one bench")
        bench = arguments[0]
        columns = []
        for line in body:
            heading, equals, source = line.partition("=")
            if not equals or not heading.strip() or not source.split():
                raise DatasheetError(f"{self.source}: cannot read the column '{line}'")
            columns.append((heading.strip(), source.split()))
        if not columns:
            raise DatasheetError(f"{self.source}: corners names no column")
        lines = []
        for corner in self.specification.corners:
            name = corner["name"]
            line = [name, f"{corner['vdd']:g}", f"{corner['temp']:g}"]
            for _, words in columns:
                line.append(self.cell_text(bench, name, words))
            lines.append(line)
        return table(["Corner", "VDD (V)", "Temp (C)"] + [heading for heading, _ in columns], lines)

    def cell_text(self, bench, corner, words):
        if words[0] == "margin":
            value, row = self.figure(bench, corner, words[1:])
            if row is None:
                raise DatasheetError(f"{self.source}: a margin needs a row, not '{' '.join(words)}'")
            return number_text(margin(value, row), MARGIN_DIGITS)
        return number_text(self.figure(bench, corner, words)[0])

    def figure(self, bench, corner, words):
        """The value that a column names at one corner, and the row that judges it."""
        if len(words) == 1 and words[0] in self.specification.rows:
            row = self.specification.row(words[0])
            return self.row_value(bench, corner, row), row
        if len(words) == 1:
            return self.printed_value(bench, corner, words[0]), None
        if len(words) == 3 and words[1] == "of":
            row = self.specification.row(words[2])
            value = self.printed_value(bench, corner, words[0])
            judged = [found for found, _ in self.take(row["name"], corner)]
            if not any(math.isclose(value, found, rel_tol=1e-4, abs_tol=1e-12) for found in judged):
                raise DatasheetError(f"{corner}: {words[0]} is {value:g}, which is not a value of {row['name']} "
                                     f"in values.csv")
            return value, row
        raise DatasheetError(f"{self.source}: cannot read the figure '{' '.join(words)}'")

    def take(self, row, corner):
        found = self.run.row_values(row, corner)
        self.netlists.update(netlist for _, netlist in found)
        return found

    def row_value(self, bench, corner, row):
        found = self.take(row["name"], corner)
        if len(found) != 1:
            raise DatasheetError(f"{self.run.values_path} holds {len(found)} values of {row['name']} at {corner}; "
                                 "name the printed figure of each")
        value = found[0][0]
        figure = row["figure"].partition(".")[2]
        printed = self.run.printed(bench, corner).get(figure, [])
        for other, log in printed:
            if not math.isclose(value, other, rel_tol=1e-4, abs_tol=1e-9):
                raise DatasheetError(f"{corner}: {row['name']} is {value:g} in values.csv but {other:g} in {log}")
        return value

    def printed_value(self, bench, corner, name):
        printed = self.run.printed(bench, corner).get(name)
        if not printed:
            raise DatasheetError(f"{self.run.folder / 'spec' / bench / corner} holds no {name}")
        values = {value for value, _ in printed}
        if len(values) != 1:
            raise DatasheetError(f"{corner}: {name} is printed with {len(values)} different values")
        return values.pop()

    # Verdict on the rows
    def verdict(self, arguments, body):
        if not arguments:
            raise DatasheetError(f"{self.source}: verdict names no row")
        missed = {}
        for name in arguments:
            row = self.specification.row(name)
            if "samples" in row:
                for where, value, netlist in self.run.sampled(name):
                    self.netlists.add(netlist)
                    if margin(value, row) < 0:
                        missed.setdefault(name, []).append(where)
                continue
            for corner in self.specification.corners:
                for value, _ in self.take(name, corner["name"]):
                    if margin(value, row) < 0 and corner["name"] not in missed.get(name, []):
                        missed.setdefault(name, []).append(corner["name"])
        if not missed:
            every = {1: "the row is", 2: "both rows are"}.get(len(arguments), f"all {len(arguments)} rows are")
            sampled = all("samples" in self.specification.row(name) for name in arguments)
            return f"On these figures {every} met{'' if sampled else ' at every corner'}."
        return "On these figures " + " and ".join(
            f"{name} is missed at {', '.join(corners)}" for name, corners in missed.items()) + "."

    # DRC, LVS, wiring and area from the run's report
    def cells(self, arguments, body):
        if not arguments:
            raise DatasheetError(f"{self.source}: cells names no cell")
        report = self.run.report
        checks, figures = report.get("checks", {}), report.get("figures", {})
        lines = []
        for cell in arguments:
            line = [f"``{cell}``"]
            for check in ("drc", "lvs"):
                items = [item for item in checks.get(check, {}).get("items", []) if item.get("name") == cell]
                if len(items) != 1:
                    raise DatasheetError(f"the report holds no {check} item for {cell}")
                item = items[0]
                if item.get("status") == "pass":
                    line.append("clean" if check == "drc" else item.get("text", ""))
                else:
                    line.append(f"fails: {item.get('text', '')}")
            for figure, digits, unit in (("wiring_fF", 1, "fF"), ("area_um2", 1, "um2")):
                key = f"{cell}.{figure}"
                if key not in figures:
                    raise DatasheetError(f"the report holds no {key}")
                value = finite(str(figures[key]), f"report {key}", DatasheetError)
                line.append(f"{value:.{digits}f} {unit}")
            lines.append(line)
        sentence = f"DRC, LVS and extraction by ``{self.run.command(self.specification.config)}``:"
        return sentence + "\n\n" + table(["Cell", "DRC", "LVS", "Wiring capacitance", "Area"], lines)

    # Arrangements of a placement file
    def arrangements(self, arguments, body):
        if len(arguments) != 1:
            raise DatasheetError(f"{self.source}: arrangements takes one placement file")
        path = self.root / arguments[0]
        lines = []
        for name in placer.ARRANGEMENTS:
            try:
                matrix = placer.read_placement(path, name)
            except Exception as error:
                raise DatasheetError(f"{path}: {error}") from None
            figures = placer.figures(matrix)
            lines.append([name, " / ".join("".join(row) for row in matrix), f"{figures['correlation']:.4f}",
                          f"{figures['centroid_distance']:.4f}", f"{figures['ratio_error_per_gradient']:.4f}"])
        return table(["Arrangement", "Matrix, top row first", "Correlation", "Centroid distance",
                      "Error per gradient"], lines)

    # Capacitance between net pairs of the extracted netlists
    def coupling(self, arguments, body):
        if not arguments:
            raise DatasheetError(f"{self.source}: coupling names no cell")
        pairs = []
        for line in body:
            heading, equals, nets = line.partition("=")
            if not equals or len(nets.split()) != 2:
                raise DatasheetError(f"{self.source}: cannot read the net pair '{line}'")
            pairs.append((heading.strip(), nets.split()))
        if not pairs:
            raise DatasheetError(f"{self.source}: coupling names no net pair")
        lines = []
        for cell in arguments:
            path = self.run.folder / "netlists" / f"{cell}.spice"
            try:
                netlist = capacitance.read(path, cell)
                line = [f"``{cell}``"] + [f"{netlist.capacitance_ff(*nets):.2f}" for _, nets in pairs]
            except capacitance.CapacitanceError as error:
                raise DatasheetError(str(error)) from None
            lines.append(line)
        command = self.run.command(self.specification.config)
        sentence = f"Capacitance in fF between net pairs of the netlists extracted by ``{command}``:"
        return sentence + "\n\n" + table(["Cell"] + [heading for heading, _ in pairs], lines)


def cells_text(cells):
    """Cell names in running text: a, b and c."""
    names = [f"``{cell}``" for cell in cells]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def read_schematic(root, cell):
    """Ports and groups of like devices of a hand-written schematic: transistors, capacitors, resistors, and
    instances of other cells."""
    path = Path(root) / f"cells/{cell}.spice"
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    ports, groups = None, {}
    for line in text_of(path, DatasheetError).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx":
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            terminals = [word for word in words[1:] if "=" not in word]
            model = terminals[-1] if terminals else ""
            if not sizes and (Path(root) / f"cells/{model}.spice").is_file():
                key = ("instance", model, " ".join(terminals[:-1]), False, "", "")
            elif len(terminals) == 4 and "__res_" in model:
                if set(sizes) != {"l"}:
                    raise DatasheetError(f"{path}: {words[0]} needs L alone; its width is the model's")
                width = RESISTOR_WIDTH.search(model)
                if not width:
                    raise DatasheetError(f"{path}: {words[0]}'s model {model} names no width")
                key = ("resistor", model, f"{terminals[0]} {terminals[1]}", False,
                       width.group(1).replace("p", "."), sizes["l"])
            elif set(sizes) != {"w", "l"}:
                raise DatasheetError(f"{path}: {words[0]} needs W and L")
            elif len(terminals) == 5 and "fet" in terminals[4]:
                drain, gate, source, _, model = terminals
                key = ("transistor", model, gate, drain == source, sizes["w"], sizes["l"])
            elif len(terminals) == 3 and "cap" in terminals[2]:
                top, bottom, model = terminals
                key = ("capacitor", model, top, top == bottom, sizes["w"], sizes["l"])
            else:
                raise DatasheetError(f"{path}: cannot read '{line}'")
            groups.setdefault(key, []).append(words[0])
    if ports is None or not groups:
        raise DatasheetError(f"{path} holds no subcircuit with devices")
    return ports, [{"kind": kind, "model": model, "net": net, "shorted": shorted, "w": width, "l": length,
                    "names": names}
                   for (kind, model, net, shorted, width, length), names in groups.items()]


def write_page(source, run, out, root="."):
    """Write one page; returns its text. Nothing is written when a figure is missing."""
    text = Page(source, Run(run), root).write(out)
    Path(out).write_text(text)
    return text
