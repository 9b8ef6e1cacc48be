"""Switch bench post script."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SCRIPT = ROOT / "benches/switch_levels.py"
CASE = CASES / "switch_run.txt"

specification = importlib.util.spec_from_file_location("switch_levels", SCRIPT)
switch_levels = importlib.util.module_from_spec(specification)
specification.loader.exec_module(switch_levels)
LevelError = switch_levels.LevelError


def case_text():
    return CASE.read_text()


def write_log(directory, text):
    (directory / "run.log").write_text(text)
    return directory


def level_line(level, held_a=0.1, held_b=0.1, nfet_a=-0.2, nfet_b=-0.2):
    return (f"switch level {level:.6g} ron_kohm 1 pedestal_a_mv {held_a:g} pedestal_b_mv {held_b:g} bare_pedestal_mv -5 "
            f"reference_pedestal_mv 0.2 nfet_pedestal_a_mv {nfet_a:g} nfet_pedestal_b_mv {nfet_b:g} nfet_ron_kohm 0.4 "
            f"skew_ps 20")


def run_script(directory, vdd="1.8"):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(directory)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


# Worst picks

@pytest.mark.parametrize("order", [1, -1])
def test_magnitude_pick_keeps_the_sign_in_either_order(order):
    print(f"switch levels: magnitude pick, order {order}")
    assert switch_levels.worst_magnitude([(0.3, 1.5), (1.5, -1.8)][::order]) == (1.5, -1.8)
    assert switch_levels.worst_magnitude([(0.3, -1.5), (1.5, 1.8)][::order]) == (1.5, 1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_pick_in_either_order(order):
    print(f"switch levels: greatest pick, order {order}")
    assert switch_levels.worst_greatest([(0.3, 3.0), (1.5, 4.0)][::order]) == (1.5, 4.0)
    assert switch_levels.worst_greatest([(0.3, -3.0), (1.5, -4.0)][::order]) == (0.3, -3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_ties_go_to_the_lowest_level(order):
    print(f"switch levels: ties, order {order}")
    assert switch_levels.worst_greatest([(0.9, 4.0), (0.3, 4.0)][::order]) == (0.3, 4.0)
    assert switch_levels.worst_magnitude([(1.5, 1.8), (0.3, -1.8)][::order]) == (0.3, -1.8)
    assert switch_levels.worst_magnitude([(0.3, 1.8), (1.5, -1.8)][::order]) == (0.3, 1.8)
    assert switch_levels.worst_magnitude([(0.75, 1.8), (0.75, -1.8)][::order]) == (0.75, -1.8)


def test_empty_pick_fails():
    with pytest.raises(LevelError, match="no values"):
        switch_levels.worst_greatest([])
    with pytest.raises(LevelError, match="no values"):
        switch_levels.worst_magnitude([])


# Parsing and level checks

# Worst figures of the written tt case: A's worst step is -1.43 mV at 0.75 V, B's +1.52 mV at 1.05 V
CASE_FIGURES = {
    "ron_kohm": 2.575,
    "ron_level_v": 1.2,
    "pedestal_mv": 1.52,
    "pedestal_level_v": 1.05,
    "pedestal_a_mv": -1.43,
    "pedestal_b_mv": 1.52,
    "bare_pedestal_mv": 28.492,
    "bare_level_v": 1.5,
    "reference_pedestal_mv": 0.61,
    "nfet_pedestal_mv": -0.55,
    "nfet_pedestal_a_mv": -0.55,
    "nfet_pedestal_b_mv": -0.47,
    "nfet_ron_kohm": 0.3577,
    "skew_ps": 26.5,
}


def test_case_gives_the_worst_figures():
    print("switch levels: the written tt case")
    rows = switch_levels.parse(case_text())
    switch_levels.check_levels(rows, 1.8)
    assert len(rows) == 11
    assert switch_levels.figures(rows) == CASE_FIGURES


@pytest.mark.parametrize("held_a, held_b, worst", [(-1.9, 1.2, -1.9), (1.2, -1.9, -1.9), (2.1, -2.05, 2.1),
                                                   (-2.05, 2.1, 2.1)])
def test_hold_step_is_the_worst_of_both_held_sides(held_a, held_b, worst):
    print(f"switch levels: A held {held_a} mV, B held {held_b} mV at 0.9 V")
    levels = switch_levels.expected_levels(1.8)
    rows = switch_levels.parse("\n".join(level_line(level, *((held_a, held_b) if abs(level - 0.9) < 1e-9 else (0.1, 0.1)))
                                         for level in levels))
    result = switch_levels.figures(rows)
    assert result["pedestal_mv"] == worst
    assert result["pedestal_level_v"] == pytest.approx(0.9)
    assert (result["pedestal_a_mv"], result["pedestal_b_mv"]) == (held_a, held_b)


@pytest.mark.parametrize("nfet_a, nfet_b, worst", [(-2.01, 1.99, -2.01), (1.99, -2.01, -2.01), (0.3, -0.2, 0.3)])
def test_nfet_step_is_the_worst_of_both_held_sides(nfet_a, nfet_b, worst):
    print(f"switch levels: nfet switch, A held {nfet_a} mV, B held {nfet_b} mV")
    rows = switch_levels.parse("\n".join(level_line(level, nfet_a=nfet_a, nfet_b=nfet_b)
                                         for level in switch_levels.expected_levels(1.8)))
    assert switch_levels.figures(rows)["nfet_pedestal_mv"] == worst


def test_levels_at_low_supply_are_accepted_and_differ_from_those_at_1v8():
    print("switch levels: eleven distinct levels at 1.62 V")
    levels = switch_levels.expected_levels(1.62)
    assert len({round(level, 6) for level in levels}) == 11
    rows = switch_levels.parse("\n".join(level_line(level) for level in levels))
    switch_levels.check_levels(rows, 1.62)
    with pytest.raises(LevelError, match="not one of the deck's levels at VDD = 1.8 V"):
        switch_levels.check_levels(rows, 1.8)


def test_level_within_one_millivolt_is_accepted():
    rows = switch_levels.parse(case_text().replace("switch level 0.3 ", "switch level 0.3009 "))
    switch_levels.check_levels(rows, 1.8)


@pytest.mark.parametrize("old, new, message", [
    ("switch level 0.3 ron_kohm 0.3058", "switch level 0.3 ron_kohm 0.3O58", "'0.3O58' is not a number"),
    ("pedestal_a_mv -1.08", "pedestal_a_mv nan", "'nan' is not a finite number"),
    ("pedestal_b_mv 1.52", "pedestal_b_mv 1,52", "'1,52' is not a number"),
    ("skew_ps 26.5", "skew_ps -inf", "'-inf' is not a finite number"),
    ("bare_pedestal_mv 28.492", "bare_pedestal_mv inf", "'inf' is not a finite number"),
    ("bare_pedestal_mv -24.7417", "bare_pedestal_mv -1e999", "'-1e999' is not a finite number"),
    ("switch level 0.45", "switch level 0.45V", "'0.45V' is not a number"),
    (" skew_ps 23.1\nReset", "\nReset", "cannot read 'switch level 0.3 "),
    ("pedestal_a_mv -0.21", "pedestal_mv -0.21", "cannot read 'switch level 0.45 "),
    ("skew_ps 23.4", "skew_ps 23.4 extra 1", "cannot read 'switch level 0.45 "),
    ("pedestal_a_mv -0.21 pedestal_b_mv -0.19", "pedestal_b_mv -0.19 pedestal_a_mv -0.21",
     "cannot read 'switch level 0.45 "),
])
def test_garbled_line_fails(old, new, message):
    print(f"switch levels: refusing '{new}'")
    text = case_text()
    assert old in text
    with pytest.raises(LevelError, match=re.escape(message)):
        switch_levels.parse(text.replace(old, new, 1), "case")


def test_log_without_level_lines_fails():
    with pytest.raises(LevelError, match="holds no 'switch level' lines"):
        switch_levels.parse("Circuit: * run at tt\nNote: Simulation executed from .control section\n")


def replace_level(text, old, new):
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(f"switch level {old} "))
    if new is None:
        del lines[index]
    else:
        lines[index] = lines[index].replace(f"switch level {old} ", f"switch level {new} ")
    return "\n".join(lines)


@pytest.mark.parametrize("old, new, message", [
    ("1.35", "1.2", "level 1.2 V printed 2 times, the deck has it 1 times"),
    ("0.3", None, "level 0.3 V missing (0 of 1 printed)"),
    ("1.5", None, "level 1.5 V missing (0 of 1 printed)"),
    ("0.75", None, "level 0.75 V missing (1 of 2 printed)"),
    ("1.05", None, "level 1.05 V missing (1 of 2 printed)"),
    ("0.45", None, "level 0.45 V missing (0 of 1 printed)"),
    ("0.3", "0.302", "level 0.302 V is not one of the deck's levels"),
    ("1.5", "1.6", "level 1.6 V is not one of the deck's levels"),
])
def test_duplicated_missing_or_foreign_level_fails(old, new, message):
    print(f"switch levels: level {old} V as {new}")
    rows = switch_levels.parse(replace_level(case_text(), old, new))
    with pytest.raises(LevelError, match=re.escape(message)):
        switch_levels.check_levels(rows, 1.8)


def test_repeated_line_fails():
    text = case_text()
    first = next(line for line in text.splitlines() if line.startswith("switch level 0.3 "))
    rows = switch_levels.parse(text + first + "\n")
    with pytest.raises(LevelError, match=re.escape("level 0.3 V printed 2 times")):
        switch_levels.check_levels(rows, 1.8)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(LevelError, match="run.log does not exist"):
        switch_levels.read(tmp_path, "1.8")


def test_missing_or_garbled_supply_fails(tmp_path):
    write_log(tmp_path, case_text())
    with pytest.raises(LevelError, match="SIGNOFF_VDD is not set"):
        switch_levels.read(tmp_path, None)
    with pytest.raises(LevelError, match="'1.8V' is not a number"):
        switch_levels.read(tmp_path, "1.8V")
    with pytest.raises(LevelError, match="SIGNOFF_DIR is not set"):
        switch_levels.read(None, "1.8")


# Script

def test_script_prints_the_figures(tmp_path):
    print("switch levels: script on the written case as run.log")
    run = run_script(write_log(tmp_path, case_text()))
    assert run.returncode == 0, run.stderr
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout))
    assert {name: float(value) for name, value in printed.items()} == CASE_FIGURES
    assert "11 levels at VDD = 1.8 V" in run.stderr


@pytest.mark.parametrize("text, vdd, message", [
    (None, "1.8", "run.log does not exist"),
    ("", "1.8", "holds no 'switch level' lines"),
    ("case", None, "SIGNOFF_VDD is not set"),
    ("case", "1.62", "is not one of the deck's levels at VDD = 1.62 V"),
    ("duplicate", "1.8", "level 1.2 V printed 2 times"),
])
def test_script_fails_with_a_message(tmp_path, text, vdd, message):
    print(f"switch levels: script refusing, expecting '{message}'")
    if text == "case":
        write_log(tmp_path, case_text())
    elif text == "duplicate":
        write_log(tmp_path, replace_level(case_text(), "1.35", "1.2"))
    elif text is not None:
        write_log(tmp_path, text)
    run = run_script(tmp_path, vdd)
    assert run.returncode != 0
    assert message in run.stderr
    assert " = " not in run.stdout
