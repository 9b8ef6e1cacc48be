"""Filter response of step records."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib.style
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from midac.analysis import null

# Allpass coefficient of the ideal curve
RATIO_NAME = "6/14"
RATIO = 6 / 14

# Frequency points from DC to fs/2, 25 Hz apart at 100 kHz
POINTS = 2001

# Drawn floor; the ideal curve is zero at its null and at fs/2
FLOOR_DB = -120.0

# Picture size
WIDTH_INCHES = 8.0
HEIGHT_INCHES = 5.0
DPI = 100


class PlotError(Exception):
    """A plot that cannot be drawn."""


@dataclass
class Curve:
    """One record's |H| in dB on frequencies from DC to fs/2, and its null figures."""
    label: str
    fs_hz: float
    frequency_hz: np.ndarray
    magnitude_db: np.ndarray
    figures: null.Null


def decibels(values):
    """20 log10 |values|, held at FLOOR_DB from below."""
    magnitude = np.maximum(np.abs(values), 10 ** (FLOOR_DB / 20))
    return 20 * np.log10(magnitude)


def frequencies(fs_hz, null_hz):
    """The plotted frequencies of a sample rate, with the null, which the even steps would miss."""
    return np.sort(np.append(np.linspace(0.0, fs_hz / 2, POINTS), null_hz))


def ideal_db(frequency_hz, fs_hz, ratio=RATIO):
    """|H| in dB of the closed form H(z) = 1/2 [F(z^2) + z^-1], F(z) = (a + z^-1)/(1 + a z^-1)."""
    inverse = np.exp(-2j * np.pi * np.asarray(frequency_hz, dtype=float) / fs_hz)
    allpass = (ratio + inverse ** 2) / (1 + ratio * inverse ** 2)
    return decibels(0.5 * (allpass + inverse))


def ideal_null_hz(fs_hz, ratio=RATIO):
    """Null of the closed form, where cos w = (a - 1)/(2 a)."""
    return fs_hz * math.acos((ratio - 1) / (2 * ratio)) / (2 * math.pi)


def measured_db(record, frequency_hz):
    """|H| in dB of a record's impulse response, the curve that the plot draws."""
    relative = np.asarray(frequency_hz, dtype=float) / record.fs_hz
    return decibels(null.response(record.impulse_response(), relative))


def curve(record, label):
    """A record's curve and null; null's refusal is raised as it comes."""
    found = null.measure(record)
    frequency_hz = frequencies(record.fs_hz, found.frequency_hz)
    return Curve(label, record.fs_hz, frequency_hz, measured_db(record, frequency_hz), found)


def read_curve(path, label):
    """The curve of a record file, or PlotError naming the file."""
    print(f"response plot: reading {path} as {label}")
    try:
        record = null.read(path)
    except null.RecordError as error:
        raise PlotError(str(error)) from None
    try:
        found = curve(record, label)
    except null.RecordError as error:
        raise PlotError(f"{path}: {error}") from None
    print(f"response plot: {label} null {found.figures.frequency_hz / 1e3:.6f} kHz, a = {found.figures.ratio:.7f}, "
          f"depth {found.figures.depth_db:.2f} dB")
    return found


def null_label(found):
    """Legend entry of a record's null, to 1 Hz."""
    return f"{found.label} null {found.figures.frequency_hz / 1e3:.3f} kHz"


def draw(curves):
    """Figure of the curves over the ideal one at their common sample rate."""
    rates = sorted({found.fs_hz for found in curves})
    if len(rates) != 1:
        raise PlotError("the records have different sample rates "
                        f"({', '.join(f'{rate:g} Hz' for rate in rates)}); the ideal curve needs one")
    fs_hz = rates[0]

    # Take matplotlib's defaults, not a local matplotlibrc
    with matplotlib.style.context("default"):
        figure = Figure(figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DPI)
        FigureCanvasAgg(figure)
        axes = figure.add_subplot()

        # Draw the ideal wide and pale, so that a record on it stays visible
        frequency_hz = frequencies(fs_hz, ideal_null_hz(fs_hz))
        axes.plot(frequency_hz / 1e3, ideal_db(frequency_hz, fs_hz), color="0.7", linewidth=5.0,
                  label=f"ideal, a = {RATIO_NAME}, null {ideal_null_hz(fs_hz) / 1e3:.3f} kHz")
        for index, found in enumerate(curves):
            color = f"C{index % 10}"
            axes.plot(found.frequency_hz / 1e3, found.magnitude_db, color=color, linewidth=1.2,
                      linestyle=(0, (6, 3)) if index % 2 else "-", label=found.label)
            axes.axvline(found.figures.frequency_hz / 1e3, color=color, linewidth=1.0, linestyle=":",
                         label=null_label(found))
        axes.set_xlim(0, fs_hz / 2e3)
        axes.set_ylim(FLOOR_DB, 10)
        axes.set_xlabel("frequency (kHz)")
        axes.set_ylabel("|H(f)| (dB)")
        axes.set_title(f"Filter response, measured and ideal, fs = {fs_hz / 1e3:g} kHz")
        axes.grid(True, which="both", linewidth=0.5, alpha=0.6)
        axes.legend(loc="lower left", fontsize="small")
        figure.tight_layout()
    return figure


def write(figure, out):
    """Write the figure as a PNG that is the same for the same curves."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, format="png", dpi=DPI, metadata={"Software": None})
    print(f"response plot: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Draw |H(f)| of step records beside the ideal H(z) at a = 6/14")
    parser.add_argument("records", nargs="+", metavar="RECORD", help="a step record, such as a bench's run.log")
    parser.add_argument("--label", action="append", default=[], metavar="NAME",
                        help="the legend name of a record, once for each record in their order")
    parser.add_argument("--out", required=True, help="the PNG to write")
    arguments = parser.parse_args(argv)
    if len(arguments.label) != len(arguments.records):
        print(f"response plot: {len(arguments.records)} record(s) against {len(arguments.label)} label(s); give one "
              "--label for each record", file=sys.stderr)
        return 2
    try:
        curves = [read_curve(Path(path), label) for path, label in zip(arguments.records, arguments.label)]
        write(draw(curves), arguments.out)
    except PlotError as error:
        print(f"response plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
