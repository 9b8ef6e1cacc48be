"""Null comparisons on made-up logs and an ideal-deck record."""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import filter_model as model
from midac.analysis import null

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/null_comparisons.py"
CASES = ROOT / "tests/cases/null_comparisons"
DECK = ROOT / "benches/filter_ideal.sp"
RATIO = 6 / 14

# Made-up logs: 3 x 100 uA of OTA and 25 uA of splitter, 325 uA in the null log
OTA_LOG = CASES / "ota_run.txt"
SPLITTER_LOG = CASES / "splitter_run.txt"
NULL_LOG = CASES / "null_run.txt"
HAND_SUM_UA = 325.0

SPEC = importlib.util.spec_from_file_location("null_comparisons", SCRIPT)
COMPARISONS = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(COMPARISONS)


def compare(*arguments):
    """Run the script as a user would; returns the finished process."""
    print(f"null comparisons test: {' '.join(str(argument) for argument in arguments)}")
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    print(done.stdout + done.stderr, end="")
    return done


def logs(null_log=NULL_LOG, ota_log=OTA_LOG, splitter_log=SPLITTER_LOG):
    return ["--null", null_log, "--ota", ota_log, "--splitter", splitter_log]


@pytest.fixture
def no_ideal_run(monkeypatch):
    """Stand the made-up null log's own figures in for the ideal deck's, so that no ngspice runs."""
    def own_figures(gain, cin_ff, record):
        print(f"null comparisons test: ideal deck skipped, gain {gain:g}, cin {cin_ff:g} fF, {record} periods")
        return null.measure(null.read(NULL_LOG))
    monkeypatch.setattr(COMPARISONS, "run_ideal_deck", own_figures)


def test_sine_fit_returns_the_amplitude():
    # Per volt of step_v: amplitude, constant and alternating offsets; the start before K = 20 is not fitted
    amplitude, offset, alternating, step_v, fs_hz, sine_hz = 3.217e-3, 0.021, -4.3e-3, 0.5, 100e3, 36614.0
    k = np.arange(-2, 60)
    values = step_v * (amplitude * np.sin(2 * np.pi * sine_hz / fs_hz * k + 0.7) + offset + alternating * (-1.0) ** k)
    values[k < 20] += 0.3 * np.exp(-k[k < 20] / 3.0)
    record = null.Record(fs_hz, step_v, dict(zip(k.tolist(), values)))
    found = COMPARISONS.sine_amplitude(record, sine_hz)
    print(f"null comparisons test: sine fit {found:.9e}, made {amplitude:.9e}")
    assert found == pytest.approx(amplitude, rel=1e-6)


def test_figure_printed_twice():
    gain_db = COMPARISONS.log_figure(OTA_LOG, "gain_db")
    print(f"null comparisons test: gain_db {gain_db:g}, printed by meas and by print")
    assert gain_db == 120.0
    with pytest.raises(COMPARISONS.ComparisonError, match=r"gain_db = 119, but .*:4 gives 120") as refusal:
        COMPARISONS.log_figure(CASES / "ota_gain_differs.txt", "gain_db")
    print(f"null comparisons test: refused, {refusal.value}")


def test_hand_sum_of_the_parts():
    assert COMPARISONS.hand_sum(100.0, 25.0) == HAND_SUM_UA


@pytest.mark.parametrize("null_ua, code", [(357.4, 0), (357.6, 1), (292.6, 0), (292.4, 1)])
def test_supply_limit(tmp_path, no_ideal_run, null_ua, code):
    path = tmp_path / "null_run.log"
    path.write_text(NULL_LOG.read_text().replace("idd_ua = 3.2500000000e+02", f"idd_ua = {null_ua:.10e}"))
    print(f"null comparisons test: null bench {null_ua} uA against {HAND_SUM_UA} uA, "
          f"{(null_ua / HAND_SUM_UA - 1) * 100:+.3f} %")
    assert COMPARISONS.main(list(map(str, logs(path)))) == code


def test_missing_log_exits_2(tmp_path):
    absent = tmp_path / "absent.log"
    done = compare(*logs(null_log=absent))
    assert done.returncode == 2
    assert done.stderr == f"null comparisons: the log {absent} does not exist\n"


def test_log_missing_idd_exits_2():
    done = compare(*logs(null_log=CASES / "null_no_idd.txt"))
    assert done.returncode == 2
    assert done.stderr == f"null comparisons: {CASES / 'null_no_idd.txt'}: no 'idd_ua = ' line\n"


def test_garbled_record_exits_2():
    path = CASES / "null_garbled.txt"
    done = compare(*logs(null_log=path))
    assert done.returncode == 2
    assert len(done.stderr.splitlines()) == 1
    assert done.stderr.startswith(f"null comparisons: {path}:")
    assert "'sample 7 volts 0.511245' is not 'sample K VALUE'" in done.stderr


def test_sine_against_step_record(tmp_path, no_ideal_run, capsys):
    # Closed-form sine record at 20 kHz, away from the null
    sine_hz, settle = 20e3, model.settle_length(RATIO)
    n = np.arange(settle + 60)
    inputs = np.where(n >= settle, model.STEP_V * np.sin(2 * np.pi * sine_hz / model.FS_HZ * (n - settle)), 0.0)
    path = tmp_path / "sine_run.log"
    path.write_text(model.write(model.outputs(inputs, RATIO)[settle - 2:], digits=12))
    code = COMPARISONS.main(list(map(str, logs() + ["--sine", path, "--sine-hz", sine_hz])))
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(printed, end="")
    difference = float(re.search(r"sine: sine against step record (\S+) dB", printed)[1])
    assert code == 0
    assert abs(difference) < 0.01


def test_ideal_deck_record_against_the_ideal_deck(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # Run the deck at 24 periods, as the null bench records, and give its log the hand sum's current
    folder = tmp_path / "ideal"
    folder.mkdir()
    text, count = re.subn(r"^\.param record = .*$", ".param record = 24", DECK.read_text(), flags=re.M)
    assert count == 1, "the deck has no single .param record"
    (folder / "filter_ideal.sp").write_text(text)
    print(f"null comparisons test: ngspice -b filter_ideal.sp in {folder}, 24 periods")
    with open(folder / "run.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "filter_ideal.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, (folder / "run.log").read_text()[-2000:]
    null_log = folder / "run.log"
    with open(null_log, "a") as log:
        log.write(f"idd_ua = {HAND_SUM_UA:.10e}\n")

    done = compare(*logs(null_log=null_log))
    assert done.returncode == 0
    difference = float(re.search(r"ratio: null bench against ideal deck (\S+) %", done.stdout)[1])
    assert abs(difference) <= 0.05
    assert math.isfinite(difference)
