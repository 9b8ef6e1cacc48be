"""Configuration rows and limits."""

import tomllib
from pathlib import Path

from midac.datasheet.error import DatasheetError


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
    """The row's limits in words; a row of a ratio has no unit."""
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"recorded only, in {row['unit']}" if unit else "recorded only"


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
