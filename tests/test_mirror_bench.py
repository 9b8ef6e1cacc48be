"""Mirror bench against a hand calculation from the output conductance."""

import re

import pytest

from signoff_sim import kit_header, ngspice, printed_at_tt

VDD = 1.8
REFERENCE = 10e-6
RATIO = 4

# Half the step of the conductance's difference quotient, V
STEP = 5e-3

# The linear estimate from the conductance at the midpoint agrees with the bench to a few per cent of the error
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def bench():
    return printed_at_tt("mirror", "--schematic")


def number(printed, name):
    assert name in printed, f"the mirror bench printed no {name}"
    return float(printed[name])


def test_bench_prints_every_mirror(bench):
    for name in ("tail_error_pct", "simple_error_pct", "sinks_p_error_pct", "sinks_n_error_pct",
                 "loads_p_error_pct", "loads_n_error_pct", "tail_v", "simple_tail_v", "simple_in_v"):
        number(bench, name)


def test_replica_holds_the_reference_drain_at_the_tail(bench):
    print(f"mirror bench: replica {number(bench, 'replica_minus_tail_mv'):.3f} mV from the tail at tt")
    assert abs(number(bench, "replica_minus_tail_mv")) < 10


def test_simple_mirror_error_against_output_conductance(tmp_path, bench):
    # The simple mirror's output sits at the tail, its reference diode at IN. Held at IN, the output's units
    # carry exactly RATIO times the reference; the output conductance over the difference gives the rest.
    tail, reference_node = number(bench, "simple_tail_v"), number(bench, "simple_in_v")
    middle = (tail + reference_node) / 2
    levels = {"equal": reference_node, "below": middle - STEP, "above": middle + STEP}
    lines = kit_header("simple mirror output conductance", ["mirror_tail_simple"], VDD)
    for name, level in levels.items():
        lines += [f"I{name} {name}_in 0 {REFERENCE}", f"X{name} {name}_in {name}_out vdd mirror_tail_simple",
                  f"V{name} {name}_out 0 {level:.6f}", f".nodeset v({name}_in)={VDD - 1}"]
    lines += [".control", "op", *(f"print i(V{name})" for name in levels), ".endc"]
    print(f"mirror bench: ngspice with the output at {', '.join(f'{level:.4f}' for level in levels.values())} V")
    output = ngspice(tmp_path, "conductance.sp", lines)
    currents = {name: float(re.search(rf"(?m)^i\(v{name}\)\s*=\s*(\S+)", output)[1]) for name in levels}
    assert currents["equal"] == pytest.approx(RATIO * REFERENCE, rel=1e-4)
    conductance = (currents["above"] - currents["below"]) / (2 * STEP)
    estimate = ((currents["equal"] + conductance * (tail - reference_node)) / (RATIO * REFERENCE) - 1) * 100
    error = number(bench, "simple_error_pct")
    print(f"mirror bench: simple mirror error {error:.4f} %, from the output conductance {estimate:.4f} %")
    assert estimate < 0
    assert error == pytest.approx(estimate, rel=TOLERANCE)
