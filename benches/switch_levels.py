"""Switch bench figures over input levels."""

import os
import sys
from pathlib import Path

from midac.analysis.figures import finite

FIGURES = ("ron_kohm", "pedestal_a_mv", "pedestal_b_mv", "bare_pedestal_mv", "reference_pedestal_mv",
           "nfet_pedestal_a_mv", "nfet_pedestal_b_mv", "nfet_ron_kohm", "skew_ps")
TOLERANCE_V = 1e-3


class LevelError(Exception):
    """A run log whose level lines are missing, garbled or incomplete."""


def expected_levels(vdd):
    """The deck's eleven input levels in its order: nine from 0.3 V to VDD - 0.3 V, then VCMO -+ 0.15 V."""
    even = [0.3 + step * (vdd - 0.6) / 8 for step in range(9)]
    return even + [vdd / 2 - 0.15, vdd / 2 + 0.15]


def parse(text, source="run.log"):
    """The level lines of a run log, each as a dict of level_v and the four figures."""
    rows = []
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:2] != ["switch", "level"]:
            continue
        where = f"{source}:{index}"
        if len(words) != 3 + 2 * len(FIGURES) or tuple(words[3::2]) != FIGURES:
            raise LevelError(f"{where}: cannot read '{line.strip()}'")
        row = {"level_v": finite(words[2], where, LevelError)}
        for name, word in zip(FIGURES, words[4::2]):
            row[name] = finite(word, where, LevelError)
        rows.append(row)
    if not rows:
        raise LevelError(f"{source} holds no 'switch level' lines")
    return rows


def check_levels(rows, vdd):
    """Match the printed levels to the deck's eleven, each within 1 mV and as often as the deck has it.

    Every printed line is matched to one group, and every group must be full, so exactly eleven lines pass.
    """
    # Group levels that coincide, as VCMO -+ 0.15 V do with two of the nine at 1.8 V
    groups = []
    for level in sorted(expected_levels(vdd)):
        if groups and level - groups[-1][0] <= TOLERANCE_V:
            groups[-1][1] += 1
        else:
            groups.append([level, 1])

    # Count the printed levels by group
    found = [0] * len(groups)
    for row in rows:
        distance, nearest = min((abs(row["level_v"] - level), index) for index, (level, _) in enumerate(groups))
        if distance > TOLERANCE_V:
            raise LevelError(f"level {row['level_v']:g} V is not one of the deck's levels at VDD = {vdd:g} V")
        found[nearest] += 1

    for (level, wanted), count in zip(groups, found):
        if count > wanted:
            raise LevelError(f"level {level:.4g} V printed {count} times, the deck has it {wanted} times")
        if count < wanted:
            raise LevelError(f"level {level:.4g} V missing ({count} of {wanted} printed)")


def pairs(rows, name):
    return [(row["level_v"], row[name]) for row in rows]


def worst_greatest(level_values):
    """The (level, value) with the greatest value; a tie goes to the lowest level."""
    if not level_values:
        raise LevelError("no values to pick the worst from")
    return min(level_values, key=lambda pair: (-pair[1], pair[0]))


def worst_magnitude(level_values):
    """The (level, value) of greatest magnitude, sign kept; a tie goes to the lowest level, then the negative value."""
    if not level_values:
        raise LevelError("no values to pick the worst from")
    return min(level_values, key=lambda pair: (-abs(pair[1]), pair[0], pair[1]))


def figures(rows):
    """The figures that the post script prints, in order. A hold step's worst is taken over both held
    sides and every level; the skew's is the greatest magnitude over the levels."""
    ron_level, ron = worst_greatest(pairs(rows, "ron_kohm"))
    held_a = worst_magnitude(pairs(rows, "pedestal_a_mv"))
    held_b = worst_magnitude(pairs(rows, "pedestal_b_mv"))
    pedestal_level, pedestal = worst_magnitude([held_a, held_b])
    bare_level, bare = worst_magnitude(pairs(rows, "bare_pedestal_mv"))
    _, reference = worst_magnitude(pairs(rows, "reference_pedestal_mv"))
    nfet_a = worst_magnitude(pairs(rows, "nfet_pedestal_a_mv"))
    nfet_b = worst_magnitude(pairs(rows, "nfet_pedestal_b_mv"))
    _, nfet_pedestal = worst_magnitude([nfet_a, nfet_b])
    _, nfet_ron = worst_greatest(pairs(rows, "nfet_ron_kohm"))
    _, skew = worst_magnitude(pairs(rows, "skew_ps"))
    return {
        "ron_kohm": ron,
        "ron_level_v": ron_level,
        "pedestal_mv": pedestal,
        "pedestal_level_v": pedestal_level,
        "pedestal_a_mv": held_a[1],
        "pedestal_b_mv": held_b[1],
        "bare_pedestal_mv": bare,
        "bare_level_v": bare_level,
        "reference_pedestal_mv": reference,
        "nfet_pedestal_mv": nfet_pedestal,
        "nfet_pedestal_a_mv": nfet_a[1],
        "nfet_pedestal_b_mv": nfet_b[1],
        "nfet_ron_kohm": nfet_ron,
        "skew_ps": skew,
    }


def read(directory, vdd_text):
    """Parse and check the run log in a run's folder at a supply given as text."""
    if vdd_text is None:
        raise LevelError("SIGNOFF_VDD is not set")
    vdd = finite(vdd_text, "SIGNOFF_VDD", LevelError)
    if directory is None:
        raise LevelError("SIGNOFF_DIR is not set")
    log = Path(directory) / "run.log"
    if not log.is_file():
        raise LevelError(f"{log} does not exist")
    rows = parse(log.read_text(errors="replace"), str(log))
    check_levels(rows, vdd)
    return vdd, rows


def main():
    try:
        vdd, rows = read(os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD"))
        result = figures(rows)
    except LevelError as error:
        print(f"switch_levels: {error}", file=sys.stderr)
        return 1

    # Report the levels on stderr, the figures on stdout
    print(f"switch_levels: {len(rows)} levels at VDD = {vdd:g} V", file=sys.stderr)
    for row in sorted(rows, key=lambda row: row["level_v"]):
        print("switch_levels: " + "  ".join(f"{name} {value:g}" for name, value in row.items()), file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
