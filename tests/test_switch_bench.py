"""Switch bench against hand calculations."""

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from signoff_sim import printed_at_tt

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/primitives.sim.switch/spec/switch/tt"
VDD = 1.8
HOLD_F = 100e-15
EPSILON_0 = 8.8541878128e-12

# Levels of the on-resistance check: the lowest, VCMO, the tt worst and the highest
RON_LEVELS = (0.3, 0.9, 1.2, 1.5)
LOW, HIGH = 0.3, VDD - 0.3

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

specification = importlib.util.spec_from_file_location("switch_levels", ROOT / "benches/switch_levels.py")
switch_levels = importlib.util.module_from_spec(specification)
specification.loader.exec_module(switch_levels)


def fingers(cell):
    """(name, model, drain, source) of each transistor in a cell's schematic."""
    found = []
    for line in (ROOT / f"cells/{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) >= 6 and "fet" in words[5]:
            found.append((words[0].lower(), words[5], words[1], words[3]))
    assert found, f"cells/{cell}.spice holds no transistors"
    return found


def device(instance, finger, model):
    return f"m.{instance}.{finger}.m{model}"


def row_at(rows, level):
    row = min(rows, key=lambda row: abs(row["level_v"] - level))
    assert abs(row["level_v"] - level) < 1e-3, f"the bench printed no line at {level} V"
    return row


@pytest.fixture(scope="module")
def bench_rows():
    printed_at_tt("switch", "--schematic", timeout=300)
    _, rows = switch_levels.read(RUN, str(VDD))

    # Printed worst against the levels in the log; signoff's own line shortens a long list of figures
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", (RUN / "post.log").read_text()))
    figures = switch_levels.figures(rows)
    assert set(printed) == set(figures)
    for name, value in figures.items():
        assert float(printed[name]) == pytest.approx(value), name
    return rows


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    """Vectors and model parameters of closed switches at Vds = 0, from one ngspice operating point."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = tmp_path_factory.mktemp("switch_op")
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Closed switches with both sides at one level
    cells = {f"xsw{index}": ("switch_complementary", level) for index, level in enumerate(RON_LEVELS)}
    cells.update({"xbare_low": ("switch_complementary_bare", LOW), "xbare_high": ("switch_complementary_bare", HIGH)})
    lines = [
        "* Closed switch operating point",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f".include {ROOT}/cells/switch_complementary.spice",
        f".include {ROOT}/cells/switch_complementary_bare.spice",
        ".temp 27",
        f"Vdd vdd 0 {VDD}",
    ]
    for instance, (cell, level) in cells.items():
        lines.append(f"V{instance} n{instance} 0 {level}")
        lines.append(f"{instance} n{instance} n{instance} vdd 0 vdd 0 {cell}")

    # Probe every finger
    lines += [".control", "op"]
    devices = []
    for instance, (cell, _) in cells.items():
        for finger, model, _, _ in fingers(cell):
            name = device(instance, finger, model)
            devices.append(name)
            lines.append("print " + " ".join(f"@{name}[{parameter}]" for parameter in ("gds", "vth", "nrd", "nrs", "w", "l")))
            lines.append(f"echo showmod {name}")
            lines.append(f"showmod {name} : rsh toxe epsrox")
    lines += [".endc", ".end", ""]
    (folder / "op.sp").write_text("\n".join(lines))

    print(f"switch bench: ngspice operating point of {len(cells)} closed switches")
    run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, f"ngspice failed:\n{output}"
    assert "Error" not in output, f"ngspice reported an error:\n{output}"

    # Read vectors and model blocks
    values = {name: float(value) for name, value in re.findall(r"(?m)^(@\S+) = (\S+)$", output)}
    models = {}
    for name, block in re.findall(r"(?ms)^showmod (\S+)$(.*?)(?=^showmod |\Z)", output):
        models[name] = {key: float(value) for key, value in re.findall(r"(?m)^\s+(rsh|toxe|epsrox)\s+(\S+)$", block)}
    for name in devices:
        for parameter in ("gds", "vth", "nrd", "nrs", "w", "l"):
            assert f"@{name}[{parameter}]" in values, f"ngspice printed no {parameter} of {name}"
        assert set(models.get(name, {})) == {"rsh", "toxe", "epsrox"}, f"ngspice printed no model of {name}"
    return cells, values, models


def hand_ron_kohm(values, models, instance):
    """Main fingers in parallel, each its channel (1/gds) in series with its diffusion resistance."""
    conductance = channel = 0.0
    for finger, model, drain, source in fingers("switch_complementary"):
        if drain == source:
            continue
        name = device(instance, finger, model)
        gds = values[f"@{name}[gds]"]
        assert gds > 0, f"{name} has gds = {gds}"
        series = models[name]["rsh"] * (values[f"@{name}[nrd]"] + values[f"@{name}[nrs]"])
        conductance += 1 / (1 / gds + series)
        channel += gds
    return 1 / conductance / 1000, 1 / channel / 1000


def hand_step_mv(values, models, instance, level):
    """Half of each conducting channel's charge onto the hold capacitor: electrons pull it down, holes up."""
    charge = 0.0
    for finger, model, _, _ in fingers("switch_complementary_bare"):
        name = device(instance, finger, model)
        oxide = models[name]["epsrox"] * EPSILON_0 / models[name]["toxe"]
        area = values[f"@{name}[w]"] * values[f"@{name}[l]"]
        threshold = abs(values[f"@{name}[vth]"])
        if "nfet" in model:
            charge -= area * oxide * max(0.0, VDD - level - threshold)
        else:
            charge += area * oxide * max(0.0, level - threshold)
    return 0.5 * charge / HOLD_F * 1000


# On-resistance

def test_on_resistance_against_operating_point(bench_rows, operating_point):
    cells, values, models = operating_point
    for instance, (cell, level) in cells.items():
        if cell != "switch_complementary":
            continue
        hand, channel_only = hand_ron_kohm(values, models, instance)
        simulated = row_at(bench_rows, level)["ron_kohm"]
        print(f"switch bench: {level} V, ron {simulated:.4g} kohm simulated, {hand:.4g} kohm by hand "
              f"({channel_only:.4g} kohm from gds alone)")
        assert simulated == pytest.approx(hand, rel=0.05)


# Hold step

def test_bare_switch_steps_more_than_the_dummied_one(bench_rows):
    # Both are held on B
    for row in bench_rows:
        print(f"switch bench: {row['level_v']:g} V, step {row['pedestal_b_mv']:.4g} mV, "
              f"bare {row['bare_pedestal_mv']:.4g} mV")
        assert abs(row["bare_pedestal_mv"]) > abs(row["pedestal_b_mv"])


def test_bare_step_sign_and_size_against_channel_charge(bench_rows, operating_point):
    _, values, models = operating_point
    low_hand = hand_step_mv(values, models, "xbare_low", LOW)
    high_hand = hand_step_mv(values, models, "xbare_high", HIGH)
    low = row_at(bench_rows, LOW)["bare_pedestal_mv"]
    high = row_at(bench_rows, HIGH)["bare_pedestal_mv"]
    print(f"switch bench: bare step at {LOW} V {low:.4g} mV simulated, {low_hand:.4g} mV by hand")
    print(f"switch bench: bare step at {HIGH:g} V {high:.4g} mV simulated, {high_hand:.4g} mV by hand")

    # Electrons of the nfet at the low level, holes of the pfet at the high level
    assert low_hand < 0 and low < 0
    assert high_hand > 0 and high > 0
    assert 0.5 < low / low_hand < 2
