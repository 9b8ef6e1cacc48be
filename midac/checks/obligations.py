"""Reader of the obligations list."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

OBLIGATIONS = "midac/checks/obligations.toml"
LAYOUT = "build/gds/{cell}.gds"

# Keys of each table kind, required and optional
KEYS = {
    "array": ({"cell", "a", "b"}, {"layout"}),
    "ring": ({"cell", "devices", "ring"}, {"layout", "rings", "gates"}),
}

# Keys that hold a count, or a list of net names, rather than a name
COUNTS = {"rings"}
NAME_LISTS = {"gates"}
DEVICES = ("nfet", "pfet", "mim")
RINGS = ("p+", "n+")


class ObligationError(Exception):
    """An obligations file that cannot be read."""


@dataclass
class Obligations:
    """The [[array]] and [[ring]] tables of one obligations file."""

    arrays: list = field(default_factory=list)
    rings: list = field(default_factory=list)


def read(path):
    """Every table of an obligations file, checked key by key; raises ObligationError."""
    path = Path(path)
    if not path.is_file():
        raise ObligationError(f"the obligations file {path} does not exist")
    try:
        with path.open("rb") as file:
            data = tomllib.load(file)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ObligationError(f"cannot read {path}: {error}") from error

    unknown = sorted(set(data) - set(KEYS))
    if unknown:
        raise ObligationError(f"{path} has unknown keys {', '.join(unknown)}; "
                              f"only [[array]] and [[ring]] tables are known")
    for kind, tables in data.items():
        if not isinstance(tables, list):
            raise ObligationError(f"{path}: {kind} is not a list of [[{kind}]] tables")
    if not any(data.values()):
        raise ObligationError(f"{path} lists no [[array]] or [[ring]] tables")

    for kind, tables in data.items():
        for number, entry in enumerate(tables, 1):
            check_keys(path, kind, number, entry)
    for number, entry in enumerate(data.get("array", []), 1):
        if entry["a"] == entry["b"]:
            raise ObligationError(f"{path}: array {number} names {entry['a']} for both a and b")
    check_rings(path, data.get("ring", []))
    return Obligations(data.get("array", []), data.get("ring", []))


def check_keys(path, kind, number, entry):
    """Refuse a table with missing, unknown or empty keys."""
    if not isinstance(entry, dict):
        raise ObligationError(f"{path}: {kind} {number} is not a table")
    required, optional = KEYS[kind]
    missing = sorted(required - set(entry))
    if missing:
        raise ObligationError(f"{path}: {kind} {number} lacks {', '.join(missing)}")
    unknown = sorted(set(entry) - required - optional)
    if unknown:
        raise ObligationError(f"{path}: {kind} {number} has unknown keys {', '.join(unknown)}")
    for key, value in entry.items():
        if key in NAME_LISTS:
            if not isinstance(value, list) or not value or \
                    any(not isinstance(name, str) or not name.strip() or name != name.strip() for name in value):
                raise ObligationError(f"{path}: {kind} {number} needs a list of net names for {key}, not {value!r}")
            if len(set(value)) != len(value):
                raise ObligationError(f"{path}: {kind} {number} repeats a net in {key}")
        elif key in COUNTS:
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ObligationError(f"{path}: {kind} {number} needs a whole number of 1 or more for {key}, "
                                      f"not {value!r}")
        elif not isinstance(value, str) or not value.strip():
            raise ObligationError(f"{path}: {kind} {number} needs a name for {key}, not {value!r}")


def check_rings(path, rings):
    """Refuse a device or ring type that the guard-ring check does not know, and a repeated ring."""
    seen = {}
    for number, entry in enumerate(rings, 1):
        if entry["devices"] not in DEVICES:
            raise ObligationError(f"{path}: ring {number} lists devices {entry['devices']!r}; "
                                  f"devices must be {', '.join(DEVICES[:-1])} or {DEVICES[-1]}")
        if entry["ring"] not in RINGS:
            raise ObligationError(f"{path}: ring {number} lists ring {entry['ring']!r}; "
                                  f"ring must be {' or '.join(RINGS)}")
        if "gates" in entry and entry["devices"] == "mim":
            raise ObligationError(f"{path}: ring {number} picks MIM units by gates, which they do not have")
        key = (entry["cell"], entry["devices"], entry["ring"], tuple(sorted(entry.get("gates", []))))
        if key in seen:
            raise ObligationError(f"{path}: ring {number} repeats ring {seen[key]}, "
                                  f"{entry['cell']} {entry['devices']} in {entry['ring']}")
        seen[key] = number


def layout_path(entry, pattern):
    """The obligation's own layout, or the pattern with {cell} replaced by its cell."""
    return Path(entry.get("layout", pattern).replace("{cell}", entry["cell"]))
