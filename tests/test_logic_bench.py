"""Logic bench against a second simulation and hand calculations."""

import re
from pathlib import Path

import pytest

from midac.analysis.figures import finite
from signoff_sim import kit_header, ngspice, printed_at_tt

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/primitives.sim.logic/spec/logic/tt"
VDD = 1.8

DELAYS = ("inverter_tphl_ps", "inverter_tplh_ps", "nand2_a_tphl_ps", "nand2_a_tplh_ps",
          "nand2_b_tphl_ps", "nand2_b_tplh_ps")
CAPACITANCES = ("inverter_cin_ff", "nand2_cin_a_ff", "nand2_cin_b_ff")
FIGURES = DELAYS + CAPACITANCES

# Arcs: the cell's pins with the input under test, the other input at VDD
ARCS = {
    "inverter": "{input} {output} vdd 0 inverter",
    "nand2_a": "{input} vdd {output} vdd 0 nand2",
    "nand2_b": "vdd {input} {output} vdd 0 nand2",
}
CIN = {"inverter": "inverter_cin_ff", "nand2_a": "nand2_cin_a_ff", "nand2_b": "nand2_cin_b_ff"}
FANOUT = 4

# Input sweep of the small-signal method
STEPS = 180
FREQUENCY = 1e6

# Source of the replica, as the bench drives its inverters
EDGE = 50e-12
RISE = 1e-9
FALL = 3e-9

# Tolerances
CIN_TOLERANCE = 0.03
REPLICA_TOLERANCE = 0.15
SENSE_TOLERANCE = 0.20

class FigureError(Exception):
    """A run log whose figures are missing, garbled or not finite."""


def parse(text, source="run.log"):
    """The bench's nine figures from a run log, each printed once as 'name = number'."""
    found = {}
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in FIGURES:
            continue
        where = f"{source}:{index} {words[0]}"
        if len(words) != 3 or words[1] != "=":
            raise FigureError(f"{where}: cannot read '{line.strip()}'")
        if words[0] in found:
            raise FigureError(f"{where}: {words[0]} printed twice")
        found[words[0]] = finite(words[2], where, FigureError)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise FigureError(f"{source} lacks {', '.join(missing)}")
    return found


def gate(arc, name, input, output):
    return f"X{name} " + ARCS[arc].format(input=input, output=output)


def loaded_gate(arc, input):
    """The gate under test of an arc with its four loads, each on the input under test."""
    output = f"{arc}_y"
    lines = [gate(arc, arc, input, output)]
    lines += [gate(arc, f"{arc}_load{index}", output, f"{arc}_load{index}") for index in range(1, FANOUT + 1)]
    return lines


def header(title):
    return kit_header(title, ("inverter", "nand2"), VDD)


def crossing(times, values, level, rising):
    """The first time that values cross level in one direction, interpolated."""
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            return times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} V")


@pytest.fixture(scope="module")
def bench_log():
    printed = printed_at_tt("logic", "--schematic", timeout=300)
    log = RUN / "run.log"
    assert log.is_file(), f"signoff sim left no {log}"
    return log.read_text(errors="replace"), printed


@pytest.fixture(scope="module")
def bench(bench_log):
    text, printed_figures = bench_log
    figures = parse(text, str(RUN / "run.log"))

    # Printed figures against the log
    for name, value in figures.items():
        print(f"logic bench: {name} = {value:.4g}")
        assert float(printed_figures[name]) == pytest.approx(value, rel=1e-4), name
    return figures


@pytest.fixture(scope="module")
def second_method(tmp_path_factory):
    """Input capacitance by the small-signal method, and pull-up and pull-down currents, at tt."""
    folder = tmp_path_factory.mktemp("logic_second_method")
    lines = header("Small-signal input charge and drive currents")

    # Gates under test at a swept input with a 1 V AC part, loaded as in the bench
    for arc in ARCS:
        lines.append(f"V{arc} {arc}_in 0 dc 0 ac 1")
        lines += loaded_gate(arc, f"{arc}_in")

    # Output held at its start and at VDD/2, input under test at VDD (pull-down) or 0 (pull-up)
    holds = {}
    for arc in ARCS:
        for pull, input, start in (("down", "vdd", VDD), ("up", "0", 0.0)):
            for level in (start, VDD / 2):
                name = f"{arc}_{pull}_{'start' if level == start else 'half'}"
                lines.append(f"Vhold_{name} {name}_y 0 {level}")
                lines.append(gate(arc, f"hold_{name}", input, f"{name}_y"))
                holds[name] = f"vhold_{name}"

    # Sweep the input, one AC point per level
    lines += [".control", "set num_threads=1", "let step = 0", f"while step <= {STEPS}",
              f"  let level = step*{VDD}/{STEPS}"]
    lines += [f"  alter v{arc} dc = $&level" for arc in ARCS]
    lines.append(f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    lines += [f"  let c_{arc} = -imag(i(v{arc}))/(2*pi*{FREQUENCY:g})" for arc in ARCS]
    lines.append("  echo \"cin $&level " + " ".join(f"$&c_{arc}" for arc in ARCS) + "\"")
    lines += ["  destroy all", "  let step = step + 1", "end"]

    # Read the held outputs' currents
    lines.append("op")
    lines += [f"let current_{name} = abs(i({source}))" for name, source in holds.items()]
    lines += [f"echo \"current {name} $&current_{name}\"" for name in holds]
    lines.append(".endc")

    print(f"logic bench: ngspice small-signal sweep, {STEPS + 1} levels from 0 to {VDD} V at {FREQUENCY:g} Hz")
    output = ngspice(folder, "second_method.sp", lines)

    # Integrate the small-signal capacitance over the swing
    rows = [[float(word) for word in line.split()[1:]] for line in output.splitlines() if line.startswith("cin ")]
    assert len(rows) == STEPS + 1, f"ngspice printed {len(rows)} levels of {STEPS + 1}"
    assert rows[0][0] == pytest.approx(0, abs=1e-9) and rows[-1][0] == pytest.approx(VDD)
    capacitance = {}
    for column, arc in enumerate(ARCS, 1):
        assert all(row[column] > 0 for row in rows), f"{arc}: a small-signal input capacitance is not positive"
        charge = sum((after[0] - before[0]) * (after[column] + before[column]) / 2
                     for before, after in zip(rows, rows[1:]))
        capacitance[arc] = charge / VDD * 1e15
        peak = max(row[column] for row in rows) * 1e15
        print(f"logic bench: {arc} input charge over VDD {capacitance[arc]:.4g} fF by the small-signal sweep "
              f"(peak {peak:.4g} fF)")

    # Average the drive currents over the first half of the swing
    currents = {name: float(value) for name, value in re.findall(r"(?m)^current (\S+) (\S+)$", output)}
    assert set(currents) == set(holds), "ngspice printed not every drive current"
    drive = {}
    for arc in ARCS:
        for pull in ("down", "up"):
            drive[arc, pull] = (currents[f"{arc}_{pull}_start"] + currents[f"{arc}_{pull}_half"]) / 2
            print(f"logic bench: {arc} pull-{pull} current {drive[arc, pull] * 1e3:.4g} mA, "
                  f"averaged over the output's first half swing")
    return capacitance, drive


@pytest.fixture(scope="module")
def replica(tmp_path_factory, second_method):
    """Delays with each load lumped into a linear capacitor of four times the small-signal input charge."""
    capacitance, _ = second_method
    folder = tmp_path_factory.mktemp("logic_replica")
    lines = header("Delays into lumped loads")
    lines.append(f"Vin in 0 pulse(0 {VDD} {RISE:g} {EDGE:g} {EDGE:g} {FALL - RISE - EDGE:g} 10n)")
    for arc in ARCS:
        lines.append(gate("inverter", f"{arc}_driver", "in", f"{arc}_a"))
        lines.append(gate(arc, arc, f"{arc}_a", f"{arc}_y"))
        lines.append(f"C{arc}_load {arc}_y 0 {FANOUT * capacitance[arc]:.6g}f")
    nodes = " ".join(f"v({arc}_a) v({arc}_y)" for arc in ARCS)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "tran 0.5p 5n 0 1p", f"wrdata replica.txt {nodes}", ".endc"]

    print("logic bench: ngspice transient into lumped loads")
    ngspice(folder, "replica.sp", lines)

    # Read crossings at VDD/2
    table = (folder / "replica.txt").read_text().split("\n")
    names = table[0].split()
    columns = list(zip(*([float(word) for word in line.split()] for line in table[1:] if line.strip())))
    wave = dict(zip(names, columns))
    delays = {}
    for arc in ARCS:
        times, input, output = wave["time"], wave[f"v({arc}_a)"], wave[f"v({arc}_y)"]
        for edge, input_rising in (("tphl", True), ("tplh", False)):
            start = crossing(times, input, VDD / 2, input_rising)
            delays[f"{arc}_{edge}_ps"] = (crossing(times, output, VDD / 2, not input_rising) - start) * 1e12
    for name, value in delays.items():
        print(f"logic bench: {name} {value:.4g} into the lumped load")
    return delays


# Figures of the log

def test_bench_prints_every_figure(bench):
    assert set(bench) == set(FIGURES)
    for name in FIGURES:
        assert bench[name] > 0, f"{name} = {bench[name]}"


def test_parser_refuses_a_missing_figure(bench_log):
    text, _ = bench_log
    for name in FIGURES:
        kept = "\n".join(line for line in text.splitlines() if not line.startswith(f"{name} ="))
        with pytest.raises(FigureError, match=name):
            parse(kept)
    print(f"logic bench: each of {len(FIGURES)} figures, left out, is refused")


@pytest.mark.parametrize("value", ["none", "nan", "NaN", "inf", "-inf"])
def test_parser_refuses_a_value_that_is_no_finite_number(bench_log, value):
    text, _ = bench_log
    garbled = re.sub(r"(?m)^inverter_cin_ff = \S+$", f"inverter_cin_ff = {value}", text)
    assert garbled != text
    with pytest.raises(FigureError, match="inverter_cin_ff"):
        parse(garbled)
    print(f"logic bench: inverter_cin_ff = {value} is refused")


# The last is what ngspice echoes for a vector that a failed measure left undefined
@pytest.mark.parametrize("line", ["nand2_a_tplh_ps = 76.5 ps", "nand2_a_tplh_ps 76.5", "nand2_a_tplh_ps = 7.6e+1e",
                                  "nand2_a_tplh_ps : 76.5", "nand2_a_tplh_ps = "])
def test_parser_refuses_an_unreadable_line(bench_log, line):
    text, _ = bench_log
    garbled = re.sub(r"(?m)^nand2_a_tplh_ps = \S+$", line, text)
    assert garbled != text
    with pytest.raises(FigureError, match="nand2_a_tplh_ps"):
        parse(garbled)
    print(f"logic bench: '{line}' is refused")


def test_parser_refuses_a_figure_printed_twice(bench_log):
    text, _ = bench_log
    with pytest.raises(FigureError, match="twice"):
        parse(text + "\ninverter_tphl_ps = 40\n")
    print("logic bench: a figure printed twice is refused")


# Input capacitance

def test_input_charge_against_small_signal_sweep(bench, second_method):
    capacitance, _ = second_method
    for arc, figure in CIN.items():
        print(f"logic bench: {figure} {bench[figure]:.4g} fF in the bench, {capacitance[arc]:.4g} fF by the "
              f"small-signal sweep ({bench[figure] / capacitance[arc] - 1:+.2%}, tolerance {CIN_TOLERANCE:.0%})")
        assert bench[figure] == pytest.approx(capacitance[arc], rel=CIN_TOLERANCE)


# Delays

def test_delays_against_lumped_load(bench, replica):
    for name in DELAYS:
        print(f"logic bench: {name} {bench[name]:.4g} ps in the bench, {replica[name]:.4g} ps into the lumped "
              f"load ({bench[name] / replica[name] - 1:+.1%}, tolerance {REPLICA_TOLERANCE:.0%})")
        assert bench[name] == pytest.approx(replica[name], rel=REPLICA_TOLERANCE)


def test_edges_follow_their_drive_currents(bench, second_method):
    """tpHL over tpLH against the pull-up over the pull-down current, into the same load."""
    _, drive = second_method
    for arc in ARCS:
        simulated = bench[f"{arc}_tphl_ps"] / bench[f"{arc}_tplh_ps"]
        hand = drive[arc, "up"] / drive[arc, "down"]
        print(f"logic bench: {arc} tpHL/tpLH {simulated:.3g} in the bench, pull-up over pull-down current "
              f"{hand:.3g} ({simulated / hand - 1:+.1%}, tolerance {SENSE_TOLERANCE:.0%})")
        assert simulated == pytest.approx(hand, rel=SENSE_TOLERANCE)


def test_input_nearest_vss_is_slower(bench):
    """Input A moves the stack's middle node too: discharged with Y when A rises, charged with Y when A falls."""
    for edge in ("tphl", "tplh"):
        a, b = bench[f"nand2_a_{edge}_ps"], bench[f"nand2_b_{edge}_ps"]
        print(f"logic bench: nand2 {edge} {a:.4g} ps from A (nfet nearest VSS), {b:.4g} ps from B")
        assert a > b
