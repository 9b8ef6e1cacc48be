"""Null, ratio and depth of a step record."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from midac.analysis.figures import finite, text_of

# Search range; H(z) has a second zero at fs/2
LOW = 1 / 20
HIGH = 0.45
GRID = 4000
TOLERANCE = 1e-9

# Bench budget of the ratio: the most that cutting the response short may move it
BUDGET = 1e-4

# Longer records tried for the length that a refused one needs
LONGER = 100

HEADER = re.compile(r"(fs_hz|step_v)\s*=\s*(\S+)")


class RecordError(Exception):
    """A record that cannot be read, or that gives no null."""


@dataclass
class Record:
    fs_hz: float
    step_v: float
    samples: dict

    def step_response(self):
        """Samples after the step, less the baseline of their own parity, per volt of step."""
        return np.array([self.samples[k] - self.samples[k % 2 - 2]
                         for k in range(len(self.samples) - 2)]) / self.step_v

    def impulse_response(self):
        """The step response, differenced."""
        return np.diff(np.concatenate([[0.0], self.step_response()]))


@dataclass
class Null:
    frequency_hz: float
    ratio: float
    depth_db: float


def numbered_lines(text):
    """Lines with their numbers as an editor counts them, on newlines only.

    ngspice's progress line holds a carriage return after every reading, so each piece between carriage
    returns is read as a line of its own, under the number of the line that holds it.
    """
    for line_number, line in enumerate(text.split("\n"), 1):
        for piece in line.split("\r"):
            yield line_number, piece


def parse(text, name="record"):
    """Read fs_hz, step_v and the sample lines; other lines are the simulator's and are passed over."""
    headers, samples = {}, {}
    for line_number, line in numbered_lines(text):
        where = f"{name}:{line_number}"
        words = line.split()
        if not words:
            continue
        if words[0] in ("fs_hz", "step_v"):
            found = HEADER.fullmatch(line.strip())
            if not found:
                raise RecordError(f"{where}: '{line.strip()}' is not '{words[0]} = NUMBER'")
            if found[1] in headers:
                raise RecordError(f"{where}: {found[1]} is given twice")
            headers[found[1]] = finite(found[2], where, RecordError)
        elif words[0] == "sample":
            if len(words) != 3 or not re.fullmatch(r"-?\d+", words[1]):
                raise RecordError(f"{where}: '{line.strip()}' is not 'sample K VALUE'")
            k = int(words[1])
            if k < -2:
                raise RecordError(f"{where}: sample {k} comes before the baselines at -2 and -1")
            if k in samples:
                raise RecordError(f"{where}: sample {k} is given twice")
            samples[k] = finite(words[2], where, RecordError)

    for key in ("fs_hz", "step_v"):
        if key not in headers:
            raise RecordError(f"{name}: no '{key} = ' line")
    if headers["fs_hz"] <= 0:
        raise RecordError(f"{name}: fs_hz must be positive")
    if headers["step_v"] == 0:
        raise RecordError(f"{name}: step_v is 0")
    for k, parity in ((-2, "even"), (-1, "odd")):
        if k not in samples:
            raise RecordError(f"{name}: no baseline for the {parity} samples (sample {k})")
    missing = sorted(set(range(-2, max(samples) + 1)) - set(samples))
    if missing:
        raise RecordError(f"{name}: the record has a gap at sample {missing[0]}")
    if max(samples) < 0:
        raise RecordError(f"{name}: the record holds no sample after the step")
    return Record(headers["fs_hz"], headers["step_v"], samples)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"the record {path} does not exist")
    return parse(text_of(path, RecordError), str(path))


def response(impulse, frequency):
    """H at relative frequencies f/fs from an impulse response."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    phase = np.exp(-2j * np.pi * np.outer(frequency, np.arange(len(impulse))))
    return phase @ impulse


def golden_minimum(function, low, high):
    """Least point of a unimodal function on [low, high]."""
    inverse = (math.sqrt(5) - 1) / 2
    left, right = high - inverse * (high - low), low + inverse * (high - low)
    left_value, right_value = function(left), function(right)
    while high - low > TOLERANCE:
        if left_value <= right_value:
            high, right, right_value = right, left, left_value
            left = high - inverse * (high - low)
            left_value = function(left)
        else:
            low, left, left_value = left, right, right_value
            right = low + inverse * (high - low)
            right_value = function(right)
    return (low + high) / 2


def find_null(impulse):
    """Relative frequency of the deepest minimum of |H| strictly inside the search range."""
    if not np.any(impulse):
        raise RecordError("the record does not respond to the step")
    grid = np.linspace(LOW, HIGH, GRID + 1)
    magnitude = np.abs(response(impulse, grid))

    def at(frequency):
        return abs(response(impulse, frequency)[0])

    # Refine every minimum of the grid, the ends included, within its neighbours
    found = []
    for index in range(GRID + 1):
        if index > 0 and magnitude[index] > magnitude[index - 1]:
            continue
        if index < GRID and magnitude[index] > magnitude[index + 1]:
            continue
        low, high = grid[max(index - 1, 0)], grid[min(index + 1, GRID)]
        frequency = golden_minimum(at, low, high)
        if frequency - LOW > 2 * TOLERANCE and HIGH - frequency > 2 * TOLERANCE:
            found.append((at(frequency), frequency))
    if not found:
        raise RecordError("no null between fs/20 and 0.45 fs: |H| is least at an end of that range")
    return min(found)[1]


def ratio_at(null):
    """Allpass coefficient a whose H(z) has its null at the relative frequency null."""
    return 1 / (1 - 2 * math.cos(2 * math.pi * null))


def ideal_impulse(ratio, length):
    """First length samples of the impulse response of H(z) = 1/2 (F(z^2) + z^-1), one period late as a step
    record gives it: the lattice y[n] = u[n-2] + a (u[n] - y[n-2]) and the adder w[n] = 1/2 y[n-1] + 1/2 u[n-2].
    """
    # Arrays start two periods before the impulse
    u = np.zeros(length + 2)
    y = np.zeros(length + 2)
    u[2] = 1.0
    w = np.zeros(length)
    for n in range(length):
        y[n + 2] = u[n] + ratio * (u[n + 2] - y[n])
        w[n] = 0.5 * y[n + 1] + 0.5 * u[n]
    return w


def cut_shift(impulse, ratio):
    """Relative change of the ratio found from a cut ideal response; infinite where it has no null in the search
    range."""
    try:
        return ratio_at(find_null(impulse)) / ratio - 1
    except RecordError:
        return math.inf


def truncation_shift(ratio, length):
    """Relative change of the ratio found from the ideal response of a cut to length samples."""
    return cut_shift(ideal_impulse(ratio, length), ratio)


def length_within_budget(ratio, length):
    """Least record longer than length whose truncation moves the ratio by no more than the budget, or None
    where none is within LONGER samples of it."""
    impulse = ideal_impulse(ratio, length + LONGER)
    for longer in range(length + 1, length + LONGER + 1):
        # A zero sample leaves the null of the shorter record
        if impulse[longer - 1] == 0:
            continue
        if abs(cut_shift(impulse[:longer], ratio)) <= BUDGET:
            return longer
    return None


def measure(record):
    """Null frequency, recovered ratio and depth of a record."""
    impulse = record.impulse_response()
    null = find_null(impulse)
    ratio = ratio_at(null)

    # Refuse an allpass that does not decay, then a record cut short enough to move the ratio past the budget
    if not 0 < ratio < 1:
        raise RecordError(f"the null at {null * record.fs_hz / 1e3:.4f} kHz gives a = {ratio:.6f}, whose allpass "
                          "does not decay, so no record is long enough")
    shift = truncation_shift(ratio, len(impulse))
    if abs(shift) > BUDGET:
        longer = length_within_budget(ratio, len(impulse))
        remedy = (f"{longer} samples would be within it" if longer is not None
                  else f"no record up to {len(impulse) + LONGER} samples, where the search stops, is within it")
        effect = (f"moves the ratio by {shift * 100:+.4f} %" if math.isfinite(shift)
                  else "leaves no null between fs/20 and 0.45 fs")
        raise RecordError(f"the record holds {len(impulse)} samples after the step, and cutting the response of "
                          f"a = {ratio:.6f} there {effect}, past the budget of {BUDGET * 100:g} % on the ratio; "
                          f"{remedy}")

    # Bound the depth by the record's float resolution
    dc_gain = abs(np.sum(impulse))
    floor = 16 * np.finfo(float).eps * np.sum(np.abs(impulse))
    if dc_gain <= floor:
        raise RecordError("the record has no DC gain")
    null_gain = max(abs(response(impulse, null)[0]), floor)
    return Null(null * record.fs_hz, ratio, 20 * math.log10(dc_gain / null_gain))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) > 1 or (arguments and arguments[0].startswith("-")):
        print("usage: python3 -m midac.analysis.null [LOG]", file=sys.stderr)
        return 2
    if arguments:
        path = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("null: give a LOG, or set SIGNOFF_DIR to a run folder that holds run.log", file=sys.stderr)
        return 2
    try:
        null = measure(read(path))
    except RecordError as error:
        print(f"null: {error}", file=sys.stderr)
        return 1
    print(f"null_khz = {null.frequency_hz / 1e3:.6f}")
    print(f"ratio = {null.ratio:.7f}")
    print(f"depth_db = {null.depth_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
