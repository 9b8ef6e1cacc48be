"""Null bench figures against second means."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from midac.analysis import null
from midac.analysis.figures import finite, text_of
from midac.datasheet.run import PRINTED

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/filter_ideal.sp"

# Limits
RATIO_LIMIT_PCT = 0.05
SUPPLY_LIMIT_PCT = 10.0
SINE_LIMIT_DB = 3.0

# OTAs in the filter, each with its own IREF sunk by the splitter
OTAS = 3

# First sine sample fitted, where the allpass's start has decayed to sqrt(a)^20, about 2e-4
SINE_FIRST = 20

# Copies of one figure: meas prints seven digits, print eleven
AGREEMENT = 1e-6

# Lines that name why ngspice stopped
STOPPED = re.compile(r"error|not found|stopped|no such command", re.I)


class ComparisonError(Exception):
    """A missing or garbled input, or a run that failed."""


@dataclass
class Comparison:
    name: str
    difference: float
    limit: float
    unit: str

    @property
    def within(self):
        return abs(self.difference) <= self.limit

    def verdict(self):
        state = "within" if self.within else "past the limit"
        return f"{self.difference:+.4f} {self.unit} (limit {self.limit:g} {self.unit}), {state}"


def say(text):
    print(f"null comparisons: {text}", flush=True)


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"the log {path} does not exist")
    return text_of(path, ComparisonError)


def figure(text, name, source):
    """The value that a log prints as 'name = number', read as the datasheets read it, refusing copies that
    disagree."""
    found = []
    for line_number, line in null.numbered_lines(text):
        match = PRINTED.match(line.strip())
        if match and match[1] == name:
            where = f"{source}:{line_number}"
            found.append((finite(match[2], where, ComparisonError), where))
    if not found:
        raise ComparisonError(f"{source}: no '{name} = ' line")
    value, first = found[0]
    for other, where in found[1:]:
        if abs(other - value) > AGREEMENT * max(abs(value), abs(other)):
            raise ComparisonError(f"{where}: {name} = {other:g}, but {first} gives {value:g}")
    return value


def log_figure(path, name):
    return figure(read_log(path), name, path)


def hand_sum(ota_ua, splitter_ua):
    """The filter's VDD current from its parts: each OTA with its IREF, the splitter with the block's IREF."""
    return OTAS * ota_ua + splitter_ua


def sine_amplitude(record, frequency_hz, first=SINE_FIRST):
    """Amplitude per volt of step_v of a sine fitted to the samples from K = first on.

    The fit carries a constant and (-1)^K, for the two banks' offsets of opposite sign.
    """
    k = np.arange(first, max(record.samples) + 1)
    if len(k) <= 4:
        raise ComparisonError(f"the sine record ends at K = {max(record.samples)}; the fit takes K = {first} on "
                              "and needs more than four samples")
    values = np.array([record.samples[index] for index in k])
    phase = 2 * np.pi * frequency_hz / record.fs_hz * k
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(len(k)), (-1.0) ** k])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return math.hypot(coefficients[0], coefficients[1]) / abs(record.step_v)


def read_record(path):
    """A log's step or sine record, and its text."""
    text = read_log(path)
    try:
        return null.parse(text, str(path)), text
    except null.RecordError as error:
        raise ComparisonError(str(error)) from None


def measured(record, source):
    try:
        return null.measure(record)
    except null.RecordError as error:
        raise ComparisonError(f"{source}: {error}") from None


def ideal_deck(gain, cin_ff, record):
    """The ideal deck's text with the OTA's gain and input capacitance and the record's length."""
    text = DECK.read_text()
    for name, value in (("gain", f"{gain:.9g}"), ("cin", f"{cin_ff * 1e-15:.9g}"), ("record", str(record))):
        text, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", text, flags=re.M)
        if count != 1:
            raise ComparisonError(f"{DECK.relative_to(ROOT)} has no single '.param {name} = ' line")
    return text


def stop_reason(text):
    """The first line that names why ngspice stopped, or its last line."""
    lines = [line.strip() for _, line in null.numbered_lines(text) if line.strip()]
    named = [line for line in lines if STOPPED.search(line)]
    return (named or lines or ["no output"])[0 if named else -1]


def run_ideal_deck(gain, cin_ff, record):
    """Null figures of the ideal deck, run on one thread in a temporary folder; the folder is kept on a failure."""
    if not shutil.which("ngspice"):
        raise ComparisonError("ngspice is not on PATH")
    folder = Path(tempfile.mkdtemp(prefix="null_comparisons_"))
    (folder / "filter_ideal.sp").write_text(ideal_deck(gain, cin_ff, record))
    say(f"ngspice -b filter_ideal.sp in {folder}, gain {gain:.6g}, cin {cin_ff:g} fF, {record} periods")
    log = folder / "run.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", "filter_ideal.sp"], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise ComparisonError(f"ngspice failed on the ideal deck ({stop_reason(text)}); its log is {log}")
    try:
        found = null.measure(null.parse(text, str(log)))
    except null.RecordError as error:
        raise ComparisonError(f"the ideal deck's record: {error}; its log is {log}") from None
    shutil.rmtree(folder)
    return found


def compare_ratio(bench, ideal):
    difference = (bench.ratio / ideal.ratio - 1) * 100
    say(f"ratio: null bench a = {bench.ratio:.7f}, null {bench.frequency_hz / 1e3:.6f} kHz; ideal deck "
        f"a = {ideal.ratio:.7f}, null {ideal.frequency_hz / 1e3:.6f} kHz")
    comparison = Comparison("ratio", difference, RATIO_LIMIT_PCT, "%")
    say(f"ratio: null bench against ideal deck {comparison.verdict()}")
    return comparison


def compare_supply(null_ua, ota_ua, splitter_ua):
    total = hand_sum(ota_ua, splitter_ua)
    say(f"supply: null bench {null_ua:.3f} uA; hand sum {OTAS} x {ota_ua:.3f} uA (OTA) + {splitter_ua:.3f} uA "
        f"(splitter) = {total:.3f} uA")
    comparison = Comparison("supply", (null_ua / total - 1) * 100, SUPPLY_LIMIT_PCT, "%")
    say(f"supply: null bench against hand sum {comparison.verdict()}")
    return comparison


def compare_sine(step, sine, sine_hz, depth):
    """Rejection at the sine frequency from the sine record and from the step record's impulse response."""
    impulse = step.impulse_response()
    dc_gain = abs(np.sum(impulse))
    amplitude = sine_amplitude(sine, sine_hz)
    if amplitude == 0:
        raise ComparisonError("the sine record does not respond to the sine")
    from_sine = 20 * math.log10(dc_gain / amplitude)
    from_step = 20 * math.log10(dc_gain / abs(null.response(impulse, sine_hz / step.fs_hz)[0]))
    say(f"sine: at {sine_hz / 1e3:.6f} kHz, DC gain over |H| {from_sine:.2f} dB from the sine "
        f"(|H| = {amplitude:.4e} from K = {SINE_FIRST} on), {from_step:.2f} dB from the step record; the step "
        f"record's depth at its null, {depth.frequency_hz / 1e3:.6f} kHz, {depth.depth_db:.2f} dB")
    comparison = Comparison("sine", from_sine - from_step, SINE_LIMIT_DB, "dB")
    say(f"sine: sine against step record {comparison.verdict()}")
    return comparison


def positive(value, name, source):
    if value <= 0:
        raise ComparisonError(f"{source}: {name} = {value:g}, where a positive value is needed")
    return value


def compare(arguments):
    """Every comparison that the arguments ask for, in order."""
    # Read every input before the ideal deck's run
    say(f"reading the null bench's log {arguments.null}")
    step, text = read_record(arguments.null)
    bench = measured(step, arguments.null)
    null_ua = positive(figure(text, "idd_ua", arguments.null), "idd_ua", arguments.null)
    say(f"reading the OTA bench's log {arguments.ota}")
    ota_text = read_log(arguments.ota)
    gain_db = figure(ota_text, "gain_db", arguments.ota)
    cin_ff = positive(figure(ota_text, "input_cap_ff", arguments.ota), "input_cap_ff", arguments.ota)
    ota_ua = positive(figure(ota_text, "idd_ua", arguments.ota), "idd_ua", arguments.ota)
    say(f"reading the splitter bench's log {arguments.splitter}")
    splitter_ua = positive(log_figure(arguments.splitter, "idd_ua"), "idd_ua", arguments.splitter)
    gain = 10 ** (gain_db / 20)
    if not math.isfinite(gain):
        raise ComparisonError(f"{arguments.ota}: gain_db = {gain_db:g} gives no finite gain")
    sine = None
    if arguments.sine:
        say(f"reading the sine record {arguments.sine}")
        sine, _ = read_record(arguments.sine)
        if sine.fs_hz != step.fs_hz:
            raise ComparisonError(f"{arguments.sine}: fs_hz = {sine.fs_hz:g}, but the step record's is "
                                  f"{step.fs_hz:g}")

        # At 0 and fs/2 the sine falls on the constant and the alternating offset
        if not 0 < arguments.sine_hz < sine.fs_hz / 2:
            raise ComparisonError(f"--sine-hz {arguments.sine_hz:g} is not between 0 and fs/2 = "
                                  f"{sine.fs_hz / 2:g} Hz")

    # Cut the ideal record where the bench's ends
    ideal = run_ideal_deck(gain, cin_ff, len(step.samples) - 2)
    comparisons = [compare_ratio(bench, ideal), compare_supply(null_ua, ota_ua, splitter_ua)]
    if sine is not None:
        comparisons.append(compare_sine(step, sine, arguments.sine_hz, bench))
    return comparisons


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare the null bench's ratio, supply current and sine rejection with second means")
    parser.add_argument("--null", required=True, type=Path, metavar="RUNLOG", help="the null bench's step log")
    parser.add_argument("--ota", required=True, type=Path, metavar="RUNLOG", help="the OTA bench's log")
    parser.add_argument("--splitter", required=True, type=Path, metavar="RUNLOG", help="the splitter bench's log")
    parser.add_argument("--sine", type=Path, metavar="RUNLOG", help="the null bench's log with sine_hz set")
    parser.add_argument("--sine-hz", type=float, metavar="HZ", help="the sine_hz of that run; required with --sine")
    arguments = parser.parse_args(argv)
    if (arguments.sine is None) != (arguments.sine_hz is None):
        print("null comparisons: give --sine and --sine-hz together", file=sys.stderr)
        return 2
    try:
        comparisons = compare(arguments)
    except ComparisonError as error:
        print(f"null comparisons: {error}", file=sys.stderr)
        return 2
    past = [comparison.name for comparison in comparisons if not comparison.within]
    if past:
        say(f"past the limit: {', '.join(past)}")
        return 1
    say(f"all {len(comparisons)} comparisons within their limits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
