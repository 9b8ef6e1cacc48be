"""OTA and CMFB benches against hand calculations and second simulations at tt."""

import math
import re
import threading

import pytest

from signoff_sim import ROOT, kit_header, ngspice, printed_at_tt

CONFIG = "signoff/sc_filter_6_14.toml"
VDD = 1.8

# Devices of the OUTP branch, one finger each, with the count of fingers that share its nets
FINGERS = {
    "pair": ("xpair.xb1", "pfet_01v8_lvt", 8),
    "sink": ("xsinks.xp1", "nfet_01v8", 8),
    "control": ("xmp1", "nfet_01v8", 8),
    "fold_cascode": ("xcp1", "nfet_01v8", 4),
    "load": ("xloads.xp1", "pfet_01v8", 4),
    "load_cascode": ("xloads.xcp1", "pfet_01v8_lvt", 4),
}

# Closed loop of the settling check: feedback and input capacitors of OTA1 in P3 (C_B and C_A), F
FEEDBACK = 1.4e-12
INPUT = 0.6e-12
LOAD = 2e-12


def bench_body(name):
    """A bench deck's circuit, without its title, its supply and its control block, for the kit's models."""
    text = (ROOT / "benches" / name).read_text()
    body = text[text.index("\n") + 1:text.index(".control")]
    assert "Vdd vdd 0 {vdd}\n" in body, f"benches/{name} does not supply vdd as expected"
    return [f".param vdd={VDD}", body.replace("Vdd vdd 0 {vdd}\n", "")]


def read(output, names):
    values = {}
    for name in names:
        found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", output)
        assert found, f"ngspice printed no {name}"
        values[name] = float(found[1])
    return values


def number(printed, name):
    assert name in printed, f"the bench printed no {name}"
    return float(printed[name].split("..")[0])


@pytest.fixture(scope="module")
def bench():
    return printed_at_tt("ota", "--schematic", config=CONFIG)


@pytest.fixture(scope="module")
def operating(tmp_path_factory):
    """Small-signal parameters of the OUTP branch at the bench's operating point, fingers summed."""
    lines = kit_header("OTA operating point", ["ota"], VDD) + bench_body("ota.sp")
    lines += [".control", "op"]
    names = []
    for role, (path, model, count) in FINGERS.items():
        for parameter in ("gm", "gds", "gmbs", "cgg"):
            lines.append(f"let {role}_{parameter} = {count}*@m.xota.{path}.msky130_fd_pr__{model}[{parameter}]")
            names.append(f"{role}_{parameter}")
    lines += [f"print {name}" for name in names] + [".endc"]
    print("ota bench: ngspice at the bench's operating point, tt")
    return read(ngspice(tmp_path_factory.mktemp("operating"), "operating.sp", lines), names)


def test_gain_against_hand_calculation(bench, operating):
    # gm of the input device times the output resistances of the two cascodes in parallel
    value = operating
    folding = 1 / (value["sink_gds"] + value["control_gds"] + value["pair_gds"])
    lower = (value["fold_cascode_gm"] + value["fold_cascode_gmbs"]) / value["fold_cascode_gds"] * folding
    upper = (value["load_cascode_gm"] + value["load_cascode_gmbs"]) / value["load_cascode_gds"] / value["load_gds"]
    hand = 20 * math.log10(value["pair_gm"] * lower * upper / (lower + upper))
    gain = number(bench, "gain_db")
    print(f"ota bench: gain {gain:.2f} dB, by hand {hand:.2f} dB (cascodes {lower / 1e6:.2f} and "
          f"{upper / 1e6:.2f} MOhm, gm {value['pair_gm'] * 1e6:.1f} uS)")
    # A factor of 2 is 6 dB
    assert abs(gain - hand) < 1.5


def test_unity_gain_frequency_against_gm_over_load(bench, operating):
    hand = operating["pair_gm"] / (2 * math.pi * LOAD) / 1e6
    ugf = number(bench, "ugf_mhz")
    print(f"ota bench: unity-gain frequency {ugf:.2f} MHz, gm over the load {hand:.2f} MHz")
    assert ugf == pytest.approx(hand, rel=0.25)
    assert 60 < number(bench, "phase_margin_deg") < 90


def test_swing_gain_against_transfer_slope(tmp_path, bench):
    # The bench takes the AC gain at the swing's operating point; here the slope of the DC transfer
    lines = kit_header("OTA transfer at the swing", ["ota"], VDD) + bench_body("ota.sp")
    lines += [".control"]
    for index, target in enumerate((0.63, 0.65)):
        lines += [f"alterparam target = {target}", "reset", "op", f"let input_{index} = v(input)",
                  f"print input_{index}"]
    lines += [".endc"]
    print("ota bench: ngspice with the differential output at 0.63 and 0.65 V")
    inputs = read(ngspice(tmp_path, "transfer.sp", lines), ["input_0", "input_1"])
    slope = 20 * math.log10(0.02 / (inputs["input_1"] - inputs["input_0"]))
    gain = number(bench, "swing_gain_db")
    print(f"ota bench: gain at the swing {gain:.2f} dB, transfer slope {slope:.2f} dB")
    assert abs(gain - slope) < 1


def devices(cell):
    """{name: (drain, gate, W, L)} of the transistors of a schematic in cells/."""
    found = {}
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) == 8 and "fet" in words[5]:
            sizes = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1], words[2], float(sizes["W"]), float(sizes["L"]))
    return found


def test_sinks_replica_matches_the_folding_cascodes():
    # The replica carries the sinks' reference and each side's cascodes the current of one output, so the
    # replica's width must stand to a side's cascode width as the reference's units to an output's
    ota, sinks = devices("ota"), devices("mirror_sinks")
    cascodes = [ota[name] for name in ota if name.startswith("XCP")]
    replica = [sinks[name] for name in ("XC1", "XC2")]
    units = {net: sum(drain == net for drain, gate, _, _ in sinks.values() if gate == "IN")
             for net in ("REPLICA", "OUTP")}
    print(f"ota bench: folding cascodes {len(cascodes)} x {cascodes[0][2]:g}/{cascodes[0][3]:g} um, replica "
          f"{len(replica)} x {replica[0][2]:g}/{replica[0][3]:g} um, sink fingers {units}")
    assert {length for _, _, _, length in cascodes + replica} == {cascodes[0][3]}
    width_ratio = sum(width for _, _, width, _ in cascodes) / sum(width for _, _, width, _ in replica)
    assert width_ratio == pytest.approx(units["OUTP"] / units["REPLICA"])


def test_sinks_replica_sits_at_the_folding_node(bench):
    print(f"ota bench: SINKS_REPLICA less FOLDP {number(bench, 'sinks_replica_minus_fold_mv'):.3f} mV at tt")
    assert abs(number(bench, "sinks_replica_minus_fold_mv")) < 10


def test_feedback_factor_against_hand_calculation(bench, operating):
    # C_B over C_B, C_A and the pair's gate capacitance a side, which the kit's model reports at the bench's
    # operating point; the bench measures that capacitance as the INP source's charge instead
    gate = operating["pair_cgg"]
    hand = FEEDBACK / (FEEDBACK + INPUT + gate)
    beta = number(bench, "beta")
    print(f"ota bench: feedback factor {beta:.4f} with {number(bench, 'input_cap_ff'):.1f} fF a side, "
          f"by hand {hand:.4f} with the pair's cgg of {gate * 1e15:.1f} fF")
    assert beta == pytest.approx(hand, rel=0.05)
    assert number(bench, "input_cap_ff") == pytest.approx(gate * 1e15, rel=0.1)


def test_swing_secant_gain_against_dc_sweep(tmp_path, bench):
    # Open the servo and sweep the differential input by 1 uV steps; the secant runs from the zero crossing
    # of the output to each output 0.32 V from VCMO
    body = bench_body("ota.sp")
    circuit = body[1]
    start = circuit.index("Bservo")
    end = circuit.index("Einp")
    body[1] = circuit[:start] + "Vdifference input 0 dc 0\n" + circuit[end:]
    lines = kit_header("OTA DC transfer", ["ota"], VDD) + body + [
        ".control", "dc Vdifference -2m 2m 1u", "let output = v(outp) - v(outn)",
        "meas dc zero find v(input) when output=0", "meas dc high find v(input) when output=0.64",
        "meas dc low find v(input) when output=-0.64", "print zero high low", ".endc"]
    print("ota bench: DC sweep of the open-loop transfer from -2 to 2 mV, tt")
    inputs = read(ngspice(tmp_path, "sweep.sp", lines), ["zero", "high", "low"])
    for side, name in (("high", "swing_secant_high_db"), ("low", "swing_secant_low_db")):
        swept = 20 * math.log10(0.64 / abs(inputs[side] - inputs["zero"]))
        secant = number(bench, name)
        print(f"ota bench: secant gain {side} {secant:.2f} dB, from the DC sweep {swept:.2f} dB")
        assert abs(secant - swept) < 1
    # The secant over a curve that flattens towards the swing lies above the slope there
    assert number(bench, "swing_secant_db") > number(bench, "swing_gain_db")


def test_settling_against_closed_loop_step(tmp_path, bench, operating):
    # P3: C_B from each output back to the opposite input, C_A from a step source to each input. The external
    # load makes the output's total load the bench's 2 pF, so the loop's time constant is the bench's
    # at the feedback factor that the network and the pair's gate capacitance give.
    gate = operating["pair_cgg"]
    beta = FEEDBACK / (FEEDBACK + INPUT + gate)
    external = LOAD - FEEDBACK * (INPUT + gate) / (FEEDBACK + INPUT + gate)
    body = bench_body("ota.sp")[1]
    body = body.replace("Cloadp outp 0 {load}", f"Cloadp outp 0 {external:.4e}")
    body = body.replace("Cloadn outn 0 {load}", f"Cloadn outn 0 {external:.4e}")
    start = body.index("* Differential input about VCMI")
    end = body.index("Xota")
    body = body[:start] + "\n".join([
        "Vstep step 0 pulse(0 10m 50n 0.1n 0.1n 1 2)",
        "Estepp drivep 0 step 0 0.5", "Estepn driven 0 step 0 -0.5",
        f"Cinputp drivep inp {INPUT}", f"Cinputn driven inn {INPUT}",
        f"Cfeedbackp outn inp {FEEDBACK}", f"Cfeedbackn outp inn {FEEDBACK}",
        "Rbiasp inp vcmi 1g", "Rbiasn inn vcmi 1g", ""]) + body[end:]
    # The step reaches the output through the capacitors at once, in the wrong sense, so the time constant is
    # taken from the error's decay between 20 ns and 60 ns after the step
    lines = kit_header("OTA closed-loop step", ["ota"], VDD) + [
        f".param vdd={VDD}", body, ".control", "tran 0.05n 1u", "let output = v(outp) - v(outn)",
        "meas tran before find output at=45n", "meas tran after find output at=1u",
        "meas tran early find output at=70n", "meas tran late find output at=110n",
        "print before after early late", ".endc"]
    print(f"ota bench: closed-loop step at a feedback factor of {beta:.3f}, pair gate {gate * 1e15:.0f} fF")
    measured = read(ngspice(tmp_path, "step.sp", lines), ["before", "after", "early", "late"])
    # A gain of 0.6/1.4 from the 10 mV step, of either sign through the crossed feedback
    assert abs(measured["after"] - measured["before"]) == pytest.approx(0.01 * INPUT / FEEDBACK, rel=0.05)
    errors = [abs(measured["after"] - measured[name]) for name in ("early", "late")]
    measured["tau"] = 40e-9 / math.log(errors[0] / errors[1])
    predicted = number(bench, "settle_ns") / 12 * number(bench, "beta") / beta * 1e-9
    print(f"ota bench: time constant {measured['tau'] * 1e9:.2f} ns, from the bench {predicted * 1e9:.2f} ns")
    assert measured["tau"] == pytest.approx(predicted, rel=0.2)


def test_common_mode_follows_the_refresh_level(tmp_path):
    # The switched units are charged to VCMO - CMREF, so the settled output common mode moves with the VCMO
    # that the CMFB is given, volt for volt
    shift = 0.01
    decks = {}
    for name, offset in (("base", 0.0), ("shifted", shift)):
        body = bench_body("cmfb.sp")
        body[1] = body[1].replace("Xcmfb outp outn cmc cmref vcmo ", "Xcmfb outp outn cmc cmref given ")
        body.append(f"Vgiven given vcmo {offset}")
        decks[name] = kit_header("CMFB with its level shifted", ["ota", "cmfb"], VDD) + body + [
            ".control", "tran 5n 200u",
            "let common_mode_mv = ((v(outp) + v(outn))/2 - v(vcmo))*1e3",
            "meas tran mean_mv avg common_mode_mv from=190u to=200u", "print mean_mv", ".endc"]
    outputs = {}

    def simulate(name):
        folder = tmp_path / name
        folder.mkdir()
        outputs[name] = ngspice(folder, f"{name}.sp", decks[name])

    print("cmfb bench: ngspice on the bench and with VCMO given 10 mV higher, 200 us each")
    threads = [threading.Thread(target=simulate, args=(name,)) for name in decks]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    base = read(outputs["base"], ["mean_mv"])["mean_mv"]
    shifted = read(outputs["shifted"], ["mean_mv"])["mean_mv"]
    print(f"cmfb bench: common mode {base:.2f} mV, {shifted:.2f} mV with VCMO given 10 mV higher")
    assert shifted - base == pytest.approx(shift * 1e3, abs=2)
