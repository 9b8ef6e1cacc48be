"""Response plot of closed-form records."""

import importlib.util
import re
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import filter_model as model
from midac.analysis import null

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/response_plot.py"
RATIO = 6 / 14
LABEL = "closed form"

SPEC = importlib.util.spec_from_file_location("response_plot", SCRIPT)
RESPONSE_PLOT = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(RESPONSE_PLOT)


def ideal_text():
    return model.write(model.step_outputs(RATIO, model.record_length(RATIO)))


@pytest.fixture
def record_path(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(ideal_text())
    return path


def plot(*arguments):
    """Run the script as make's environment would; returns the finished process."""
    print(f"response plot test: {' '.join(str(argument) for argument in arguments)}")
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    print(done.stdout + done.stderr, end="")
    return done


def png_size(path):
    """Width and height from a PNG's header."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", data[16:24])


def test_ideal_record_gives_a_png(tmp_path, record_path):
    out = tmp_path / "pictures/filter_response.png"
    done = plot(record_path, "--label", LABEL, "--out", out)
    assert done.returncode == 0
    assert f"response plot: reading {record_path}" in done.stdout
    assert f"response plot: wrote {out}" in done.stdout
    size = png_size(out)
    print(f"response plot test: {size[0]} x {size[1]} pixels")
    assert size == (RESPONSE_PLOT.WIDTH_INCHES * RESPONSE_PLOT.DPI, RESPONSE_PLOT.HEIGHT_INCHES * RESPONSE_PLOT.DPI)


def test_curve_agrees_with_the_closed_form_at_dc_and_20_khz():
    record = null.parse(ideal_text())
    found = RESPONSE_PLOT.curve(record, LABEL)
    points = np.array([0.0, 20e3])
    drawn = np.array([found.magnitude_db[found.frequency_hz == point][0] for point in points])
    ideal = RESPONSE_PLOT.ideal_db(points, record.fs_hz)

    # Closed form at 20 kHz by hand: w = 0.4 pi
    inverse = np.exp(-0.4j * np.pi)
    by_hand = 20 * np.log10(abs(0.5 * ((RATIO + inverse ** 2) / (1 + RATIO * inverse ** 2) + inverse)))
    for point, value, expected in zip(points, drawn, ideal):
        print(f"response plot test: {point / 1e3:g} kHz, curve {value:.6f} dB, closed form {expected:.6f} dB")
    print(f"response plot test: 20 kHz by hand {by_hand:.6f} dB")
    assert ideal[0] == pytest.approx(0.0, abs=1e-12)
    assert ideal[1] == pytest.approx(by_hand, abs=1e-9)
    assert np.all(np.abs(drawn - ideal) < 1e-3)
    assert np.allclose(RESPONSE_PLOT.measured_db(record, points), drawn)


def test_marked_null_is_the_measured_one():
    record = null.parse(ideal_text())
    measured = null.measure(record).frequency_hz
    figure = RESPONSE_PLOT.draw([RESPONSE_PLOT.curve(record, LABEL)])
    axes = figure.axes[0]
    entries = [text.get_text() for text in axes.get_legend().get_texts()]
    entry = next(entry for entry in entries if entry.startswith(f"{LABEL} null "))
    legend_hz = float(re.fullmatch(rf"{LABEL} null (\S+) kHz", entry)[1]) * 1e3
    line = next(line for line in axes.get_lines() if line.get_label() == entry)
    line_hz = line.get_xdata()[0] * 1e3
    print(f"response plot test: measured {measured:.3f} Hz, line {line_hz:.3f} Hz, legend '{entry}'")
    assert abs(line_hz - measured) < 1
    assert abs(legend_hz - measured) < 1


def test_label_count_must_match_the_records(tmp_path, record_path):
    out = tmp_path / "response.png"
    for labels in ([], ["one", "two"]):
        done = plot(record_path, *[word for label in labels for word in ("--label", label)], "--out", out)
        assert done.returncode != 0
        assert len(done.stderr.strip().splitlines()) == 1
        assert "give one --label for each record" in done.stderr
    assert not out.exists()


def test_missing_record_fails(tmp_path):
    out = tmp_path / "response.png"
    done = plot(tmp_path / "absent.log", "--label", LABEL, "--out", out)
    assert done.returncode != 0
    assert done.stderr.strip() == f"response plot: the record {tmp_path / 'absent.log'} does not exist"
    assert not out.exists()


@pytest.mark.parametrize("case", ["garbled", "short"])
def test_record_that_null_refuses_fails(tmp_path, case):
    text = ideal_text()
    if case == "garbled":
        text = text.replace("\nsample 3 ", "\nsample 3 volts ", 1)
    else:
        text = "".join(text.splitlines(keepends=True)[:14])
    path = tmp_path / "run.log"
    path.write_text(text)
    out = tmp_path / "response.png"
    done = plot(path, "--label", LABEL, "--out", out)
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1
    assert done.stderr.startswith(f"response plot: {path}")
    assert not out.exists()


def test_same_input_gives_the_same_bytes(tmp_path, record_path):
    outs = [tmp_path / "first.png", tmp_path / "second.png"]
    for out in outs:
        assert plot(record_path, "--label", LABEL, "--out", out).returncode == 0
    print(f"response plot test: {outs[0].stat().st_size} bytes each")
    assert outs[0].read_bytes() == outs[1].read_bytes()
