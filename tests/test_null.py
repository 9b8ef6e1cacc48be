"""Null post script on closed-form records."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import filter_model as model
from midac.analysis import null

ROOT = Path(__file__).resolve().parent.parent
RUN_LOG = ROOT / "tests/cases/filter_ideal_run.txt"
RATIO = 6 / 14
PERIODS = model.record_length(RATIO)
SETTLE = model.settle_length(RATIO)


def figures(text):
    found = null.measure(null.parse(text))
    print(f"null: {found.frequency_hz / 1e3:.6f} kHz, a = {found.ratio:.7f}, depth {found.depth_db:.2f} dB")
    return found


def errors_pct(found, ratio=RATIO):
    return (found.frequency_hz / model.null_hz(ratio) - 1) * 100, (found.ratio / ratio - 1) * 100


def refused(text, message):
    """The refusal's message, after checking it."""
    with pytest.raises(null.RecordError, match=message) as refusal:
        null.measure(null.parse(text))
    return str(refusal.value)


@pytest.mark.parametrize("count_a, count_b", [(6, 14), (8, 16), (6, 10), (8, 10)])
def test_four_ratios_against_the_closed_form(count_a, count_b):
    ratio = count_a / count_b
    found = figures(model.write(model.step_outputs(ratio, model.record_length(ratio))))
    null_error, ratio_error = errors_pct(found, ratio)
    assert abs(null_error) < 0.01
    assert abs(ratio_error) < 0.01
    assert found.depth_db > 70


def test_six_fourteen_null_by_hand():
    found = figures(model.write(model.step_outputs(RATIO, PERIODS)))
    assert found.frequency_hz == pytest.approx(36614.0, rel=1e-4)
    assert found.ratio == pytest.approx(0.428571, rel=1e-4)


def test_output_offset_is_removed():
    found = figures(model.write(model.step_outputs(RATIO, PERIODS) + 1e-3))
    assert max(map(abs, errors_pct(found))) < 0.01


@pytest.mark.parametrize("settle, parity", [(20, "even"), (21, "odd")])
def test_alternating_bank_offset_is_removed(settle, parity):
    outputs = model.step_outputs(RATIO, PERIODS, settle=settle)

    # The record starts two periods before the step, settle - 2 after reset
    offset = 0.25e-3 * (-1.0) ** (settle - 2 + np.arange(len(outputs)))
    print(f"null: +-0.25 mV by bank, step in an {parity} period")
    found = figures(model.write(outputs + offset))
    assert max(map(abs, errors_pct(found))) < 0.01


def test_power_up_offset_has_decayed():
    outputs = model.step_outputs(RATIO, PERIODS)
    decaying = 3e-3 * math.sqrt(RATIO) ** (SETTLE - 2 + np.arange(len(outputs)))
    print(f"null: 3 mV from power-up, decaying by sqrt(a) a period, step after {SETTLE} settled periods")
    found = figures(model.write(outputs + decaying))
    null_error, ratio_error = errors_pct(found)
    print(f"null: null {null_error:+.5f} %, a {ratio_error:+.5f} %")
    assert abs(null_error) < 0.02 and abs(ratio_error) < 0.01


def test_settle_lengths_of_the_deck():
    for count_a, count_b, settle in ((6, 14, 21), (8, 10, 77)):
        ratio = count_a / count_b
        print(f"null: {count_a}/{count_b} settles {model.settle_length(ratio)} periods, sqrt(a)^{settle - 1} = "
              f"{math.sqrt(ratio) ** (settle - 1):.3g}, sqrt(a)^{settle} = {math.sqrt(ratio) ** settle:.3g}")
        assert model.settle_length(ratio) == settle
        assert math.sqrt(ratio) ** (settle - 1) > 2e-4 > math.sqrt(ratio) ** settle


# The worst 3 mV state of one bank, S_y and S_u 3 mV off in opposite directions: (y[-2], y[-1], u[-2], u[-1])
BANK_STATES = {"even": (-3e-3, 0.0, 3e-3, 0.0), "odd": (0.0, -3e-3, 0.0, 3e-3)}


@pytest.mark.parametrize("bank", ["even", "odd"])
def test_power_up_state_of_8_10_has_decayed(bank):
    ratio = 8 / 10
    settle, periods = model.settle_length(ratio), model.record_length(ratio)
    errors = {}
    for periods_settled in (20, settle):
        print(f"null: 8/10, 3 mV state in the {bank} bank, {periods_settled} settled periods")
        outputs = model.step_outputs(ratio, periods, settle=periods_settled, state=BANK_STATES[bank])
        errors[periods_settled] = errors_pct(figures(model.write(outputs)), ratio)[1]
    print(f"null: 8/10, {bank} bank, a {errors[20]:+.4f} % after 20 settled periods, {errors[settle]:+.5f} % after "
          f"the deck's {settle}")
    assert abs(errors[settle]) < 0.01
    assert abs(errors[20]) > 0.05


def test_random_banks_after_reset():
    generator = np.random.default_rng(2026)
    worst = 0
    for draw in range(5):
        state = tuple(generator.uniform(-3e-3, 3e-3, 4))
        worst = max(worst, abs(errors_pct(figures(model.write(model.step_outputs(RATIO, PERIODS, state=state))))[0]))
    print(f"null: worst of five random starts within 3 mV, {worst:.5f} %")
    assert worst < 0.02


def test_full_swing_banks_need_the_reset():
    generator = np.random.default_rng(2026)
    worst = 0
    for draw in range(5):
        state = tuple(generator.uniform(-0.32, 0.32, 4))
        worst = max(worst, abs(errors_pct(figures(model.write(model.step_outputs(RATIO, PERIODS, state=state))))[0]))
    print(f"null: worst of five random starts within 0.32 V, {worst:.5f} %")
    assert worst > 0.02


def test_adder_mismatch_depth_by_hand():
    mismatch = 1e-3
    weights = (0.5 * (1 + mismatch / 2), 0.5 * (1 - mismatch / 2))
    found = figures(model.write(model.step_outputs(RATIO, PERIODS, weights=weights)))

    # |F| = 1, so at the null the two paths leave their difference, mismatch/2 of the DC gain of 1
    assert found.depth_db == pytest.approx(20 * math.log10(2 / mismatch), abs=0.1)
    assert abs(errors_pct(found)[0]) < 0.01


def test_crossed_phase_table_is_exposed():
    found = figures(model.write(model.step_outputs(RATIO, PERIODS, crossed=True)))
    ratio_error = (found.ratio / RATIO - 1) * 100
    assert found.frequency_hz == pytest.approx(36160, abs=50)
    assert 1.5 < ratio_error < 2.3
    assert found.depth_db < 20


def test_impulse_of_the_lattice():
    impulse = np.zeros(PERIODS)
    impulse[0] = 1
    outputs = model.outputs(impulse, RATIO, weights=(1, 0))
    assert outputs[3] == pytest.approx(1 - RATIO ** 2)
    assert model.outputs(impulse, RATIO, crossed=True, weights=(1, 0))[3] == pytest.approx(1 + RATIO ** 2)


@pytest.mark.parametrize("count_a, count_b, short, long", [(6, 14, 23, 24), (8, 10, 73, 74)])
def test_record_length_limit(count_a, count_b, short, long):
    ratio = count_a / count_b
    for periods in (short, long):
        print(f"null: {count_a}/{count_b} cut at {periods} periods moves a by "
              f"{null.truncation_shift(ratio, periods) * 100:+.5f} % on the ideal H(z)")

    # The shift rings at fs/4, so shorter records can fall inside the budget again, but no longer one leaves it
    worst = max(abs(null.truncation_shift(ratio, periods)) for periods in range(long, model.record_length(ratio) + 1))
    print(f"null: {count_a}/{count_b} cut at {long} to {model.record_length(ratio)} periods, a moves by "
          f"{worst * 100:.5f} % at most")
    assert worst <= null.BUDGET
    print("null: " + refused(model.write(model.step_outputs(ratio, short)),
                             f"holds {short} samples .* past the budget of 0.01 % on the ratio; {long} samples would "
                             "be within it"))
    found = figures(model.write(model.step_outputs(ratio, long)))
    assert abs(errors_pct(found, ratio)[1]) < 0.01


def test_ratio_half_a_percent_high_from_the_deck_length():
    ratio = 0.8 * 1.005
    periods = model.record_length(0.8)
    print(f"null: 8/10 0.5 % high, {periods} periods as the deck records 8/10")
    found = figures(model.write(model.step_outputs(ratio, periods)))
    print(f"null: a {errors_pct(found, ratio)[1]:+.5f} % of its own")
    assert abs(errors_pct(found, ratio)[1]) < 0.01


def test_predicted_shift_against_a_cut_record():
    ratio = 8 / 10
    text = model.write(model.step_outputs(ratio, 60))
    found = null.ratio_at(null.find_null(null.parse(text).impulse_response())) / ratio - 1
    predicted = null.truncation_shift(ratio, 60)
    print(f"null: 8/10 cut at 60 periods, a {found * 100:+.5f} % from the record, {predicted * 100:+.5f} % predicted")
    assert predicted == pytest.approx(found, rel=0.05)
    print("null: " + refused(text, r"holds 60 samples .* moves the ratio by -0\.011\d %"))


def test_search_for_a_longer_record_stops():
    # A null just above fs/4 gives a = 0.975, whose response rings for hundreds of periods
    print("null: " + refused(model.fir_record([(1, 0.252)], 60),
                             f"no record up to {60 + null.LONGER} samples, where the search stops"))


def test_other_lines_are_passed_over():
    text = model.write(model.step_outputs(RATIO, PERIODS))
    echoed = with_line(text, "step_v", f"step_v = {model.STEP_V:g}\nsettle_periods = {SETTLE}\nngspice note")
    assert f"settle_periods = {SETTLE}" in echoed
    assert figures(echoed) == figures(text)


@pytest.mark.parametrize("missing, parity", [(-2, "even"), (-1, "odd")])
def test_missing_baseline_fails(missing, parity):
    text = model.write(model.step_outputs(RATIO, PERIODS))
    lines = [line for line in text.splitlines() if line != f"sample {missing} 0"]
    assert len(lines) == len(text.splitlines()) - 1
    refused("\n".join(lines), f"no baseline for the {parity} samples")


def with_line(text, start, new):
    """The record with the line that begins with start replaced."""
    lines = text.splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith(start))
    lines[index] = new
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("start, new, message", [
    ("sample 5 ", "sample 5 0.25 V", "is not 'sample K VALUE'"),
    ("sample 5 ", "sample five 0.25", "is not 'sample K VALUE'"),
    ("sample 5 ", "sample 5", "is not 'sample K VALUE'"),
    ("sample 7 ", "sample 7 0.12.3", "'0.12.3' is not a number"),
    ("sample 7 ", "sample 7 nan", "'nan' is not a finite number"),
    ("sample 9 ", "sample 9 inf", "'inf' is not a finite number"),
    ("sample 3 ", "sample 4 0.5", "sample 4 is given twice"),
    ("sample 12 ", "sample 41 0.5", "gap at sample 12"),
    ("sample -2 ", "sample -3 0", "before the baselines"),
    ("fs_hz", "fs_hz = 100 kHz", "is not 'fs_hz = NUMBER'"),
    ("fs_hz", "fs_hz = -100000", "must be positive"),
    ("fs_hz", "fs_hz 100000", "is not 'fs_hz = NUMBER'"),
    ("step_v", "step_v = 0", "step_v is 0"),
    ("step_v", "step_v = nan", "not a finite number"),
    ("step_v", "", "no 'step_v = ' line"),
    ("fs_hz", "", "no 'fs_hz = ' line"),
    ("step_v", "step_v = 0.5\nstep_v = 0.5", "step_v is given twice"),
])
def test_garbled_record_fails(start, new, message):
    refused(with_line(model.write(model.step_outputs(RATIO, PERIODS)), start, new), message)


def test_run_log_with_progress_line_is_measured():
    text = RUN_LOG.read_bytes().decode()
    print(f"null: {RUN_LOG.name} holds {text.count(chr(13))} carriage returns in {text.count(chr(10))} lines")
    assert text.count("\r") > 30
    found = figures(text)
    assert found.frequency_hz == pytest.approx(model.null_hz(RATIO), rel=1e-4)


def test_garbled_run_log_names_its_line_counted_on_newlines(tmp_path):
    lines = RUN_LOG.read_bytes().decode().split("\n")
    number = next(index for index, line in enumerate(lines, 1) if line.startswith("sample 7 "))
    assert number == 24 and "\r" in "".join(lines[:number])
    lines[number - 1] = "sample 7 0.51.1243"
    log = tmp_path / "run.log"
    log.write_bytes("\n".join(lines).encode())
    with pytest.raises(null.RecordError, match=f"^{re.escape(str(log))}:24: '0.51.1243' is not a number"):
        null.read(log)


def test_record_without_step_samples_fails():
    refused("fs_hz = 100000\nstep_v = 0.5\nsample -2 0\nsample -1 0\n", "no sample after the step")


def test_record_that_does_not_respond_fails():
    text = "fs_hz = 100000\nstep_v = 0.5\n" + "".join(f"sample {k} 0\n" for k in range(-2, PERIODS))
    refused(text, "does not respond to the step")


def test_record_without_dc_gain_fails():
    refused(model.fir_record([(1, 0), (1, 0.4)], 60), "no DC gain")


@pytest.mark.parametrize("frequency, inside", [
    (null.HIGH - 0.001, True), (null.HIGH - 2e-6, True), (null.HIGH + 0.001, False), (null.HIGH + 2e-6, False),
    (null.LOW + 0.001, True), (null.LOW + 2e-6, True), (null.LOW - 0.001, False), (null.LOW - 2e-6, False),
])
def test_search_range_ends(frequency, inside):
    record = null.parse(model.fir_record([(1, frequency)], 60))
    if inside:
        assert null.find_null(record.impulse_response()) == pytest.approx(frequency, abs=1e-7)
    else:
        with pytest.raises(null.RecordError, match="no null between fs/20 and 0.45 fs"):
            null.find_null(record.impulse_response())


def test_null_just_inside_the_top_end_is_measured():
    frequency = null.HIGH - 0.001
    found = figures(model.fir_record([(1, frequency)], 60))
    assert found.frequency_hz == pytest.approx(frequency * model.FS_HZ, abs=0.01)


def test_null_below_a_quarter_of_fs_has_no_decaying_allpass():
    refused(model.fir_record([(1, null.LOW + 0.001)], 60), "does not decay")


@pytest.mark.parametrize("first, second", [((1, 0.30), (0.9, 0.40)), ((0.9, 0.30), (1, 0.40))])
def test_deepest_of_two_minima_in_either_order(first, second):
    deepest = first if first[0] == 1 else second
    found = figures(model.fir_record([first, second], 80))
    assert found.frequency_hz == pytest.approx(deepest[1] * model.FS_HZ, abs=0.01)


def test_command_line_prints_three_figures(tmp_path, monkeypatch):
    log = tmp_path / "run.log"
    log.write_text("ngspice banner\n" + model.write(model.step_outputs(RATIO, PERIODS)))
    result = subprocess.run([sys.executable, "-m", "midac.analysis.null", str(log)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["null_khz", "ratio", "depth_db"]

    # Read $SIGNOFF_DIR/run.log without an argument
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert null.main([]) == 0


def test_command_line_refusals(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert null.main([]) == 2
    assert null.main([str(tmp_path / "absent.log")]) == 1
    assert "does not exist" in capsys.readouterr().err
    (tmp_path / "empty.log").write_text("")
    assert null.main([str(tmp_path / "empty.log")]) == 1

    # Refuse a log with a byte that is not UTF-8, in one line
    capsys.readouterr()
    record = model.write(model.step_outputs(RATIO, PERIODS)).encode()
    (tmp_path / "latin.log").write_bytes(b"ngspice \xb5 banner\n" + record)
    assert null.main([str(tmp_path / "latin.log")]) == 1
    message = capsys.readouterr().err
    print(message, end="")
    assert message.count("\n") == 1 and "byte 0xb5 at offset 8 is not UTF-8" in message
    assert null.main(["--verbose"]) == 2


def test_eighty_periods_are_enough_for_8_10():
    ratio = 8 / 10
    found = figures(model.write(model.step_outputs(ratio, 80)))
    error, predicted = errors_pct(found, ratio)[1], null.truncation_shift(ratio, 80) * 100
    print(f"null: 8/10 from 80 periods, a {error:+.5f} %, {predicted:+.5f} % predicted from the cut alone")
    assert abs(error) < 0.01 and found.depth_db > 70
    assert error == pytest.approx(predicted, abs=0.0002)
