"""Behavioural proof of the filter's phase table."""

import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

import filter_model as model
from midac.analysis import null

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/filter_ideal.sp"
GUIDE = ROOT / "doc/source/filter.rst"
RATIO = 6 / 14
STEP_V = 0.5
SINE_AWAY_HZ = 20e3
SINE_PERIODS = 80

# Deck parameters of each run beside the plain 6/14 step; the long 8/10 run starts early
RUNS = {
    "step": {},
    "ratio_8_10": {"na": "8", "nb": "10"},
    "impulse": {"impulse": "1"},
    "open_unit": {"na": "5"},
    "coupled": {"ctop": "59f"},
    "settle_30": {"settle": "30"},
    "sine_away": {"sine_hz": f"{SINE_AWAY_HZ:g}", "record": str(SINE_PERIODS)},
}


def variant(folder, parameters):
    """The deck with some .param lines given new values, in a run folder of its own."""
    text = DECK.read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", text, flags=re.M)
        assert count == 1, f"the deck has no single .param {name}"
    folder.mkdir(parents=True)
    (folder / "filter_ideal.sp").write_text(text)
    return folder


def simulate(folder):
    """Run ngspice on one thread in the folder; the log and the seconds that it took."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.perf_counter()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "filter_ideal.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    return result.returncode, (folder / "run.log").read_text(), time.perf_counter() - started


def settle_periods(log):
    """The settled periods that the deck echoes into its record."""
    found = re.findall(r"^settle_periods = (\S+)$", log, flags=re.M)
    assert len(found) == 1, f"the record holds {len(found)} settle_periods lines, not one"
    return int(found[0])


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    base = tmp_path_factory.mktemp("filter_ideal")
    workers = max(1, min(4, len(os.sched_getaffinity(0))))
    print(f"filter proof: {len(RUNS) + 1} ngspice runs, {workers} at a time")
    done = {}
    with ThreadPoolExecutor(workers) as pool:
        pending = {name: pool.submit(simulate, variant(base / name, parameters)) for name, parameters in RUNS.items()}

        # Drive the sine at the null that the step run gives
        done["step"] = pending.pop("step").result()
        assert done["step"][0] == 0, done["step"][1][-2000:]
        found = null.measure(null.parse(done["step"][1]))
        pending["sine_null"] = pool.submit(simulate, variant(base / "sine_null", {
            "sine_hz": f"{found.frequency_hz:.3f}", "record": str(SINE_PERIODS)}))
        for name, future in pending.items():
            done[name] = future.result()
    for name, (code, log, seconds) in done.items():
        print(f"filter proof: {name} took {seconds:.1f} s")
        assert code == 0, f"{name}: ngspice failed\n{log[-2000:]}"
    return {name: log for name, (code, log, seconds) in done.items()}


@pytest.fixture(scope="module")
def runs(logs):
    return {name: null.parse(log) for name, log in logs.items()}


def closed_form(inputs, ratio=RATIO):
    """Output of each period from the step on, from empty banks."""
    return model.outputs(inputs, ratio)


def quoted(*figures):
    """Check that the filter guide gives each printed figure as printed."""
    text = " ".join(GUIDE.read_text().split())
    for figure in figures:
        print(f"filter proof: the guide gives {figure}")
        assert figure in text, f"{GUIDE.name} does not give '{figure}', which this run prints"


def amplitude(record, frequency_hz, first):
    """Amplitude per volt of a sine fitted to the samples from first on."""
    k = np.arange(first, len(record.samples) - 2)
    values = np.array([record.samples[index] for index in k])
    phase = 2 * np.pi * frequency_hz / record.fs_hz * k
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(len(k))])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return np.hypot(coefficients[0], coefficients[1]) / record.step_v


def test_step_record_follows_h(runs):
    record = runs["step"]
    assert record.fs_hz == 100e3 and record.step_v == STEP_V
    assert len(record.samples) - 2 == model.record_length(RATIO)
    found = record.step_response()
    expected = closed_form(np.ones(len(found)))
    error = np.max(np.abs(found - expected))
    print(f"filter proof: step record against H(z), worst {error:.2e} of the step")
    assert error < 1e-4
    quoted(f"worst {error:.2e} of the step")


def test_impulse_gives_one_less_a_squared(runs):
    found = runs["impulse"].step_response()
    impulse = np.zeros(len(found))
    impulse[0] = 1
    assert np.max(np.abs(found - closed_form(impulse))) < 1e-4

    # Output K = 3 is y[2]/2, the adder's other input being u[1] = 0
    print(f"filter proof: impulse y[2] = {2 * found[3]:.6f}, 1 - a^2 = {1 - RATIO ** 2:.6f}")
    assert 2 * found[3] == pytest.approx(1 - RATIO ** 2, abs=1e-4)
    quoted(f"y[2] = {2 * found[3]:.6f}")


def test_six_fourteen_null_and_ratio(runs, logs):
    found = null.measure(runs["step"])
    print(f"filter proof: 6/14 null {found.frequency_hz / 1e3:.6f} kHz, a = {found.ratio:.7f}, "
          f"depth {found.depth_db:.1f} dB, {settle_periods(logs['step'])} settled periods")
    assert found.frequency_hz == pytest.approx(36614.0, rel=1e-4)
    assert found.ratio == pytest.approx(0.428571, rel=1e-4)
    assert settle_periods(logs["step"]) == model.settle_length(RATIO) == 21
    quoted(f"{found.frequency_hz / 1e3:.6f} kHz, a = {found.ratio:.7f}", f"depth {found.depth_db:.1f} dB")


def test_eight_ten_null_and_ratio(runs, logs):
    ratio = 8 / 10
    record = runs["ratio_8_10"]
    assert len(record.samples) - 2 == model.record_length(ratio) == 146
    found = null.measure(record)
    print(f"filter proof: 8/10 null {found.frequency_hz / 1e3:.6f} kHz, a = {found.ratio:.7f}, "
          f"depth {found.depth_db:.1f} dB, {settle_periods(logs['ratio_8_10'])} settled periods")
    assert settle_periods(logs["ratio_8_10"]) == model.settle_length(ratio) == 77
    assert found.ratio == pytest.approx(ratio, rel=1e-4)
    assert found.frequency_hz == pytest.approx(model.null_hz(ratio), rel=1e-4)
    quoted(f"{found.frequency_hz / 1e3:.6f} kHz, a = {found.ratio:.7f}", f"depth {found.depth_db:.1f} dB")


def test_open_unit_moves_the_null(runs):
    found = null.measure(runs["open_unit"])
    print(f"filter proof: 5/14 null {found.frequency_hz / 1e3:.6f} kHz")
    assert found.frequency_hz == pytest.approx(42820, abs=5)
    assert found.frequency_hz == pytest.approx(model.null_hz(5 / 14), rel=1e-4)
    quoted(f"{found.frequency_hz / 1e3:.6f} kHz")


def test_top_plate_coupling_moves_no_charge(runs):
    change = np.max(np.abs(runs["coupled"].step_response() - runs["step"].step_response()))
    print(f"filter proof: 59 fF from TOP_A to TOP_B changes the record by {change:.2e} of the step")
    assert change < 1e-4
    quoted(f"record changes by {change:.2e}")


def test_sine_away_from_the_null(runs):
    impulse = runs["step"].impulse_response()
    expected = abs(null.response(impulse, SINE_AWAY_HZ / runs["step"].fs_hz)[0])
    measured = amplitude(runs["sine_away"], SINE_AWAY_HZ, SINE_PERIODS // 2)
    print(f"filter proof: |H| at {SINE_AWAY_HZ / 1e3:g} kHz {measured:.6f} from the sine, {expected:.6f} from the step")
    assert measured == pytest.approx(expected, rel=0.005)
    quoted(f"= {measured:.6f}, and {expected:.6f}")


def test_sine_at_the_null(runs):
    frequency = null.measure(runs["step"]).frequency_hz
    measured = amplitude(runs["sine_null"], frequency, SINE_PERIODS // 2)
    print(f"filter proof: sine at the null {20 * np.log10(measured):.1f} dB")
    assert measured < 1e-3
    quoted(f"{20 * np.log10(measured):.1f} dB")


def test_settled_periods_do_not_matter(runs, logs):
    # The deck's 21 periods put the step in an odd period, and 30 in an even one
    settled = {name: settle_periods(logs[name]) for name in ("step", "settle_30")}
    assert settled == {"step": 21, "settle_30": 30}
    deck, longer = null.measure(runs["step"]), null.measure(runs["settle_30"])
    change = np.max(np.abs(runs["settle_30"].step_response() - runs["step"].step_response()))
    print(f"filter proof: {settled['step']} settled periods {deck.frequency_hz:.3f} Hz, {settled['settle_30']} "
          f"settled periods {longer.frequency_hz:.3f} Hz, records {change:.2e} of the step apart")
    assert longer.frequency_hz == pytest.approx(deck.frequency_hz, rel=1e-6)
    assert longer.ratio == pytest.approx(deck.ratio, rel=1e-6)
    assert change < 1e-5
    quoted(f"{deck.frequency_hz:.3f} Hz both")


def test_stopped_run_prints_no_record(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # Trapezoidal integration rings on the ideal OTAs' loops and stops the transient
    folder = variant(tmp_path / "trapezoidal", {})
    deck = folder / "filter_ideal.sp"
    deck.write_text(deck.read_text().replace(" method=gear", ""))
    code, log, seconds = simulate(folder)
    assert code != 0
    assert "filter_ideal: the transient stopped at" in log
    assert not re.search(r"^sample ", log, flags=re.M)
