"""Filter schematic writer."""

from midac.placer import ARRANGEMENTS
from midac.shapes import LayoutError

UNIT = "sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92"
HALVES = ("P", "N")
OTHER = {"P": "N", "N": "P"}

PORTS = ["INP", "INN", "OUTP", "OUTN", "VCMO", "VCMI", "IREF", "P1", "P2", "P3", "P4", "P1E", "P2E", "P3E",
         "P4E", "EVEN", "ODD", "RST", "VDD", "VSS"]

# Units of each capacitor outside the arrays
HOLD_UNITS = 10

# Control lines: name, the logic that decodes it, and the low-active driver input
# An AND line is a NAND2 of its two inputs. An OR line is the inverse of a NAND2 of inverted inputs.
DECODERS = [
    ("even", "nand", ("EVEN", "VDD")),
    ("odd", "nand", ("ODD", "VDD")),
    ("rst", "nand", ("RST", "VDD")),
    ("hold0_sample", "nand", ("P4", "ODD_RUN")),
    ("hold0_top", "nand", ("P4E", "ODD_RUN")),
    ("hold1_sample", "nand", ("P4", "EVEN_RUN")),
    ("hold1_top", "nand", ("P4E", "EVEN_RUN")),
    ("p1_even", "nand", ("P1", "EVEN")),
    ("p1_odd", "nand", ("P1", "ODD")),
    ("p2_even", "nand", ("P2", "EVEN")),
    ("p2_odd", "nand", ("P2", "ODD")),
    ("p4_even", "nand", ("P4", "EVEN")),
    ("p4_odd", "nand", ("P4", "ODD")),
    ("p4e_even", "nand", ("P4E", "EVEN")),
    ("p4e_odd", "nand", ("P4E", "ODD")),
    ("p1", "nand", ("P1", "VDD")),
    ("p1e", "nand", ("P1E", "VDD")),
    ("p2", "nand", ("P2", "VDD")),
    ("p2e", "nand", ("P2E", "VDD")),
    ("p4", "nand", ("P4", "VDD")),
    ("p4e", "nand", ("P4E", "VDD")),
    ("p34", "or", ("P3B", "P4B")),
    ("p23", "or", ("P2B", "P3B")),
    ("sense", "same", "p23"),
    ("refresh", "net", "P41B"),
    ("adder_reset", "or", ("P41B", "RSTB")),
]


def control(line):
    return f"{line.upper()}_CLK {line.upper()}_CLKB"


class Netlist:
    def __init__(self):
        self.lines = []

    def comment(self, text):
        self.lines += ["", f"* {text}"]

    def add(self, text):
        self.lines.append(text)

    def complementary(self, name, a, b, line):
        self.add(f"X{name} {a} {b} {control(line)} VDD VSS switch_complementary")

    def nfet(self, name, a, b, line):
        self.add(f"X{name} {a} {b} {control(line)} VSS switch_nfet")

    def capacitor(self, name, top, bottom, units=HOLD_UNITS):
        for index in range(1, units + 1):
            self.add(f"XC{name}{index} {top} {bottom} {UNIT}")


def half(netlist, side, arrangement, held_top_plates):
    """One half of the filter; a net of the other half makes a crossed connection."""
    other = OTHER[side]
    x0, o0, o0x = f"X0{side}", f"O0{side}", f"O0{other}"
    x1, o1, o1x = f"X1{side}", f"O1{side}", f"O1{other}"
    x2, o2 = f"X2{side}", f"OUT{side}"
    s = side

    # Hold capacitors, in turn around OTA0
    for bank, (feedback, sample, top) in enumerate((("even", "hold0_sample", "hold0_top"),
                                                    ("odd", "hold1_sample", "hold1_top"))):
        bottom_net, top_net = f"H{bank}B{s}", f"H{bank}T{s}"
        netlist.comment(f"Hold capacitor H{bank}, half {s}")
        netlist.capacitor(f"H{bank}{s}_", top_net, bottom_net)
        netlist.complementary(f"H{bank}{s}_BOTTOM", bottom_net, o0, feedback)
        netlist.nfet(f"H{bank}{s}_TOP", top_net, x0, feedback)
        netlist.complementary(f"H{bank}{s}_SAMPLE", bottom_net, f"IN{s}", sample)
        netlist.nfet(f"H{bank}{s}_SAMPLE_TOP", top_net, "VCMI", top)
        netlist.complementary(f"H{bank}{s}_RESET", bottom_net, "VCMO", "rst")
        netlist.nfet(f"H{bank}{s}_RESET_TOP", top_net, "VCMI", "rst")

    # Storage banks of OTA1
    for store, read, source in (("SU", "p1", o0x), ("SY", "p2", o1x)):
        for bank, parity in enumerate(("even", "odd")):
            bottom_net, top_net = f"{store}{bank}B{s}", f"{store}{bank}T{s}"
            netlist.comment(f"Storage {store}{bank}, half {s}")
            netlist.capacitor(f"{store}{bank}{s}_", top_net, bottom_net)
            netlist.complementary(f"{store}{bank}{s}_READ", bottom_net, o1, f"{read}_{parity}")
            netlist.nfet(f"{store}{bank}{s}_READ_TOP", top_net, x1, f"{read}_{parity}")
            netlist.complementary(f"{store}{bank}{s}_LOAD", bottom_net, source, f"p4_{parity}")
            netlist.nfet(f"{store}{bank}{s}_LOAD_TOP", top_net, "VCMI", f"p4e_{parity}")
            netlist.complementary(f"{store}{bank}{s}_RESET", bottom_net, "VCMO", "rst")
            netlist.nfet(f"{store}{bank}{s}_RESET_TOP", top_net, "VCMI", "rst")

    # Ratio array
    netlist.comment(f"6/14 array, half {s}")
    netlist.add(f"XARRAY{s} TOP_A{s} BOTTOM_A{s} TOP_B{s} BOTTOM_B{s} VSS cap_array_6_14_{arrangement}")
    netlist.complementary(f"B{s}_SAMPLE", f"BOTTOM_B{s}", o1, "p1")
    netlist.nfet(f"B{s}_SAMPLE_TOP", f"TOP_B{s}", "VCMI", "p1e")
    netlist.complementary(f"B{s}_FEEDBACK", f"BOTTOM_B{s}", o1, "p34")
    netlist.nfet(f"B{s}_FEEDBACK_TOP", f"TOP_B{s}", x1, "p34")
    netlist.complementary(f"A{s}_SAMPLE", f"BOTTOM_A{s}", o1, "p2")
    netlist.nfet(f"A{s}_SAMPLE_TOP", f"TOP_A{s}", "VCMI", "p2e")
    netlist.complementary(f"A{s}_INPUT", f"BOTTOM_A{s}", o0, "p34")
    netlist.nfet(f"A{s}_INPUT_TOP", f"TOP_A{s}", x1, "p34")
    if held_top_plates:
        netlist.comment(f"Bench variant: top plates held at VCMI while the other capacitor samples, half {s}")
        netlist.nfet(f"A{s}_HOLD_TOP", f"TOP_A{s}", "VCMI", "p1e")
        netlist.nfet(f"B{s}_HOLD_TOP", f"TOP_B{s}", "VCMI", "p2e")

    # Adder capacitors around OTA2
    netlist.comment(f"Adder, half {s}")
    for name, sample, top in (("U", "p1", "p1e"), ("Y", "p4", "p4e")):
        bottom_net, top_net = f"{name}B{s}", f"{name}T{s}"
        netlist.capacitor(f"{name}{s}_", top_net, bottom_net)
        netlist.complementary(f"{name}{s}_SAMPLE", bottom_net, o1x, sample)
        netlist.nfet(f"{name}{s}_SAMPLE_TOP", top_net, "VCMI", top)
        netlist.complementary(f"{name}{s}_BOTTOM", bottom_net, o2, "p23")
        netlist.nfet(f"{name}{s}_TOP", top_net, x2, "p23")
    netlist.nfet(f"RESET{s}", x2, "VCMI", "adder_reset")


def decoders(netlist):
    """Inverted phases, run qualifiers, one NAND2 or OR line a control line, and a phase driver each."""
    netlist.comment("Inverted phases and RST")
    for net in ("P1", "P2", "P3", "P4", "RST"):
        netlist.add(f"XINV_{net} {net} {net}B VDD VSS inverter")

    netlist.comment("Banks sample the input only outside RST, and OTA2 is also reset in RST")
    for parity in ("EVEN", "ODD"):
        netlist.add(f"XNAND_{parity}_RUN {parity} RSTB {parity}_STOP VDD VSS nand2")
        netlist.add(f"XINV_{parity}_RUN {parity}_STOP {parity}_RUN VDD VSS inverter")
    netlist.add("XNAND_P41 P4B P1B P41 VDD VSS nand2")
    netlist.add("XINV_P41 P41 P41B VDD VSS inverter")

    netlist.comment("Decoders, low while their line is on")
    for line, kind, inputs in DECODERS:
        decoded = f"{line.upper()}_ON_B"
        if kind == "nand":
            netlist.add(f"XNAND_{line.upper()} {inputs[0]} {inputs[1]} {decoded} VDD VSS nand2")
        elif kind == "or":
            netlist.add(f"XNAND_{line.upper()} {inputs[0]} {inputs[1]} {line.upper()}_ON VDD VSS nand2")
            netlist.add(f"XINV_{line.upper()} {line.upper()}_ON {decoded} VDD VSS inverter")

    netlist.comment("Phase drivers, one a control line, shared by the two halves")
    for line, kind, inputs in DECODERS:
        if kind == "same":
            decoded = f"{inputs.upper()}_ON_B"
        elif kind == "net":
            decoded = inputs
        else:
            decoded = f"{line.upper()}_ON_B"
        netlist.add(f"XDRIVE_{line.upper()} {decoded} {control(line)} VDD VSS phase_driver")


def write(arrangement="centroid_correlated", held_top_plates=False, out="cells/sc_filter_6_14.spice"):
    """The schematic of the 6/14 filter with its arrays in one arrangement. The variant with held top plates
    is for a bench only."""
    if arrangement not in ARRANGEMENTS:
        raise LayoutError(f"no arrangement {arrangement!r}; the arrangements are {', '.join(ARRANGEMENTS)}")
    netlist = Netlist()
    variant = " --held-top-plates" if held_top_plates else ""
    netlist.add(f"* 6/14 capacitor-ratio filter, {arrangement.replace('_', '-')} arrays"
                + (", top plates held (bench variant)" if held_top_plates else ""))
    netlist.add("* written by: build/venv/bin/python -m midac filter "
                f"--arrangement {arrangement}{variant} --out {out}")
    for cell in ("ota", "cmfb", "bias_splitter", "switch_complementary", "switch_nfet", "phase_driver", "nand2",
                 "inverter", f"cap_array_6_14_{arrangement}"):
        netlist.add(f".include {cell}.spice")
    netlist.add(f".subckt sc_filter_6_14 {' '.join(PORTS)}")

    # OTA2's outputs are the block's
    outputs = ["O0P O0N", "O1P O1N", "OUTP OUTN"]
    netlist.comment("OTAs: x nodes of half P on INN, so OUTP falls as X P rises")
    for index in range(3):
        netlist.add(f"XOTA{index} X{index}N X{index}P {outputs[index]} CMC{index} CMREF{index} VCMI IREF{index} "
                    "VDD VSS ota")
    netlist.comment("Common-mode feedback, refreshed in P4 and P1, sensing in P2 and P3")
    for index in range(3):
        netlist.add(f"XCMFB{index} {outputs[index]} CMC{index} CMREF{index} VCMO {control('sense')} "
                    f"{control('refresh')} VDD VSS cmfb")
    netlist.comment("Bias: 10 uA for each OTA from the block's IREF")
    netlist.add("XBIAS IREF IREF0 IREF1 IREF2 VDD VSS bias_splitter")

    for side in HALVES:
        half(netlist, side, arrangement, held_top_plates)

    netlist.comment("OTA2 outputs shorted while it is reset")
    netlist.complementary("RESET_OUTPUT", "OUTP", "OUTN", "adder_reset")
    decoders(netlist)
    netlist.lines += ["", ".ends", ""]
    return "\n".join(netlist.lines)
