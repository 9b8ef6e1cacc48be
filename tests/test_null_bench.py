"""Null bench of the transistor-level filter: its timing and record, without a run."""

import re
import tomllib
from pathlib import Path

import filter_model as model
from midac.analysis import null

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/null.sp"
BY_HAND = ROOT / "signoff/by_hand/sc_filter_6_14_null.toml"
LIMITS = ROOT / "signoff/sc_filter_6_14.limits.toml"
SUFFIXES = {"n": 1e-9, "u": 1e-6, "k": 1e3}


def parameters():
    """The deck's plain numeric .param values."""
    found = {}
    for name, value in re.findall(r"^\.param (\w+) = (\S+)$", DECK.read_text(), flags=re.M):
        number = re.fullmatch(r"([0-9.]+)([nuk]?)", value)
        if number:
            found[name] = float(number[1]) * SUFFIXES.get(number[2], 1)
    return found


def window():
    limits = tomllib.loads(LIMITS.read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "recovered_ratio")
    return row["min"], row["max"]


def test_settled_periods_follow_the_ratio():
    deck = parameters()
    settle = re.search(r"^\.param settle = \{ceil\(2\*ln\(2e-4\)/ln\(na/nb\)\)\}$", DECK.read_text(), flags=re.M)
    assert settle, "the deck's settled periods are not ceil(2 ln(2e-4)/ln(na/nb))"
    print(f"null bench: {deck['na']:g}/{deck['nb']:g}, {model.settle_length(deck['na'] / deck['nb'])} settled periods")
    assert model.settle_length(deck["na"] / deck["nb"]) == 21


def test_record_is_the_least_that_every_ratio_of_the_row_takes():
    record = int(parameters()["record"])
    low, high = window()
    for ratio in (low, 6 / 14, high):
        shift = null.truncation_shift(ratio, record)
        shorter = null.truncation_shift(ratio, record - 1)
        print(f"null bench: a = {ratio:.7f}, {record} periods move it {shift * 100:+.5f} %, "
              f"{record - 1} periods {shorter * 100:+.5f} %")
        assert abs(shift) <= null.BUDGET
    assert any(abs(null.truncation_shift(ratio, record - 1)) > null.BUDGET for ratio in (low, 6 / 14, high))


def test_sample_falls_late_in_p3():
    deck = parameters()
    quarter = 1 / deck["fs"] / 4
    offset = 3 * quarter - deck["gap"] - 200e-9
    assert ".csparam sample_offset = {3*quarter - gap - 200n}" in DECK.read_text()
    p3_start, p3_end = 2 * quarter + deck["gap"], 3 * quarter - deck["gap"]
    print(f"null bench: sample {offset * 1e6:.3f} us into the period, P3 from {p3_start * 1e6:.3f} to "
          f"{p3_end * 1e6:.3f} us")
    assert p3_start + 2e-6 < offset < p3_end
    # Sample on the output's grid at the deck's step and at a tenth of it
    for step in (deck["time_step"], deck["time_step"] / 10):
        assert abs(offset / step - round(offset / step)) < 1e-9


def test_bench_runs_from_vdd_and_only_by_hand():
    text = DECK.read_text()
    assert re.search(r"^Vdd vdd 0 \{vdd\}$", text, flags=re.M)
    assert "sc_filter_6_14" in re.search(r"^Xdut .*$", text, flags=re.M)[0]
    configuration = tomllib.loads(BY_HAND.read_text())
    bench = next(entry for entry in configuration["bench"] if entry["name"] == "null")
    assert bench["deck"] == "benches/null.sp" and "midac.analysis.null" in bench["post"]
    for path in (ROOT / "signoff").glob("*.toml"):
        listed = [entry.get("name") for entry in tomllib.loads(path.read_text()).get("bench", [])]
        print(f"null bench: {path.name} lists {', '.join(listed) or 'no bench'}")
        assert "null" not in listed


def test_every_figure_is_printed_by_name():
    # The result tables read "name = value" lines, which a meas line with its "at=" does not give
    text = DECK.read_text()
    for name in ("idd_ua", "ota0_tail_ua", "ota1_tail_ua", "ota2_tail_ua", "ota2_reset_headroom_v"):
        print(f"null bench: {name} printed by name")
        assert re.search(rf"^print .*\b{name}\b", text, flags=re.M), f"the deck does not print {name}"
        assert not re.search(rf"^meas \w+ {name} ", text, flags=re.M)
