.. datasheet:: config signoff/sc_filter_6_14.toml

Folded-cascode OTA
==================

The OTA drives every phase of the 6/14 filter. It is fully differential: an LVT pfet input pair folds into
nfet folding cascodes, and pfet cascode loads set the outputs. A switched-capacitor common-mode feedback
(``cmfb``) outside the cell drives its common-mode control, CMC. This page gives the schematics; the layout is
not drawn yet.

Currents at the operating point, each from its drawn mirror:

=========================== ============= ===================================================================
Branch                      Current       Set by
=========================== ============= ===================================================================
tail                        40 uA         ``mirror_tail``, 1:4 from IREF, its reference held by a replica of the pair at VCMI
each side of the pair       20 uA         half the tail
each folding node           20 + 20 uA    ``mirror_sinks`` (1:4 from 5 uA) and eight common-mode control fingers on CMC
each output branch          20 uA         ``mirror_loads``, 1:2 from 10 uA
references                  10 + 5 + 10   IREF through the tail's reference, the sinks' reference, the loads' reference
loads' cascode gate         5 uA          its own branch, below
=========================== ============= ===================================================================

IREF is drawn out of its pin by the bias generator, so it flows from VDD through the tail's reference and
counts in the supply current. Two 5 uA pfet fingers off the tail's gate feed the other references, and nfet
fingers of 2.5 uA off the sinks' gate pull the loads' reference. All of it is drawn from VDD (IDD in the
operating-point table below).

Design
------

Each folding node takes half of its current from the sink mirror and half from eight control fingers whose
gate is CMC. They are a copy of a sink group, so the OTA balances when CMC equals the sinks' gate, which the
cell brings out as CMREF. The CMFB charges its switched units to VCMO - CMREF and puts them across the sense
units between the outputs and CMC, so in steady state the output common mode differs from VCMO by exactly CMC
- CMREF. The ``ota`` bench prints that difference as ``cmc_minus_cmref_mv`` (CMC - CMREF in the
operating-point table below).

The sinks' 5 uA reference flows through RN, a 2 kOhm/sq poly resistor, into the sinks' gate. The top of RN is
the folding cascodes' gate, so RN's drop sets how far the folding nodes sit above the sinks' saturation (Fold,
below). The sinks' replica, two fingers of 2/1 um in the reference's branch, runs at the folding cascodes'
length and current density, so SINKS_REPLICA follows the folding nodes (REPLICA - fold, below). The loads'
cascode gate comes from a 5 uA branch: an LVT cascode finger, at the loads' cascodes' current density, under a
narrow LVT pfet (1/1.5 um) whose gate is that same node. The narrow device works in triode, and its drop
(Loads' drop, below) is the headroom of the loads' bottom devices. Tying the cascode gate to the loads' own
reference instead would leave them the difference of a regular and an LVT threshold, and take that from the
output's upper swing.

.. datasheet:: blocks ota cmfb

.. datasheet:: devices

   ota  OTA

.. datasheet:: resistors ota

.. datasheet:: devices

   cmfb  CMFB

The CMFB's units are the array's MIM unit, about 100 fF each: two sense units and two switched units a side.
Its switches are the library's complementary switch with half-size dummies. The top-plate switches' charge,
over the switched units, is part of the settled common mode, so more switched capacitance lowers it.

Ports
-----

.. datasheet:: ports ota

   INP     Non-inverting input; OUTP rises with it
   INN     Inverting input
   OUTP    Output
   OUTN    Output
   CMC     Common-mode control: the gate of the control fingers; drive it from the CMFB
   CMREF   The sinks' gate; the CMFB's reference for CMC
   VCMI    Input common mode, the gate of the tail's replica
   IREF    10 uA reference; draw it out of the pin. The tail mirror's gate
   VDD     Supply and n-wells
   VSS     Ground and substrate

.. datasheet:: ports cmfb

   OUTP      The OTA's output
   OUTN      The OTA's output
   CMC       The OTA's common-mode control
   CMREF     The OTA's CMREF
   VCMO      Output common-mode reference, VDD/2
   SENSE     High while the switched units sit across the sense units
   SENSEB    Complement of SENSE
   REFRESH   High while the switched units charge to VCMO - CMREF
   REFRESHB  Complement of REFRESH
   VDD       Supply of the switches
   VSS       Ground of the switches

Results
-------

.. datasheet:: source

The ``ota`` bench holds both inputs about VCMI = 0.45 V, draws IREF from an ideal 10 uA sink, loads each output
with 2 pF (the filter's heaviest phase) and closes the common-mode loop with an ideal amplifier from the output
common mode to CMC. A DC servo through a 1 GOhm, 1 F low-pass sets the differential input, so the differential
output sits at 0 V for the gain and at +-0.64 V for the gain at the swing: with a 0.5 V step the allpass peaks at
1.245 times the step (1 + a - a^2 for a = 6/14), each output 0.32 V from VCMO. Each gain is the AC gain at 1 Hz at
that operating point. At the swing the bench also prints the secant gain, the change of the differential output
from 0 V to +-0.64 V over the change of the input that it takes. The filter's ratio follows the secant, because
each output travels the whole way in every period, so the slope there understates what the ratio sees.

The feedback factor is OTA1's in P3, beta = C_B/(C_B + C_A + C_in), with C_B = 1.4 pF fed back, C_A = 0.6 pF
in, and C_in the pair's input capacitance a side. The bench measures C_in at 100 kHz, as the charge that the
INP source delivers for its half of the input.

Four budgets gate as the project's own rows: the supply current, the settling time, the tail headroom and the
CMFB's common mode. Each is a stretch row with a ``[[goal]]`` on its schematic figure, because a
gating row that fails for want of a layout would need a pending row that the locked list does not allow.

.. datasheet:: rows ota_dc_gain ota_supply_current ota_settling ota_tail_headroom cmfb_common_mode

.. datasheet:: verdict ota_dc_gain ota_supply_current ota_settling ota_tail_headroom cmfb_common_mode

The design targets are 66 dB at VCMO and 60 dB at the swing, for the slope and for the secant:

.. datasheet:: rows ota_dc_gain_target ota_swing_gain ota_swing_secant_gain

.. datasheet:: verdict ota_dc_gain_target ota_swing_gain ota_swing_secant_gain

Gain and bandwidth, with the gain at the swing as a slope and as a secant at each sign of the output:

.. datasheet:: corners ota

   Gain (dB)           = ota_dc_gain
   margin              = margin ota_dc_gain
   Slope + (dB)        = swing_gain_high_db of ota_swing_gain
   Slope - (dB)        = swing_gain_low_db of ota_swing_gain
   Secant + (dB)       = swing_secant_high_db of ota_swing_secant_gain
   Secant - (dB)       = swing_secant_low_db of ota_swing_secant_gain
   UGF (MHz)           = ota_unity_gain_frequency
   PM (deg)            = ota_phase_margin

Settling at the feedback factor: the settling time is 12 time constants of one pole at beta, and the gain error
is -0.5/(A beta) (finding B4):

.. datasheet:: corners ota

   C_in (fF)           = input_cap_ff
   beta                = beta
   Settling (ns)       = ota_settling
   Gain error (%)      = gain_error_pct

Operating point:

.. datasheet:: corners ota

   Tail (V)            = ota_tail_voltage
   VDD - tail (V)      = ota_tail_headroom
   Fold (V)            = fold_v
   REPLICA - fold (mV) = sinks_replica_minus_fold_mv
   Loads' drop (V)     = loads_headroom_v
   Output CM (V)       = ota_output_common_mode
   IDD (uA)            = ota_supply_current
   CMC - CMREF (mV)    = cmc_minus_cmref_mv

The ``cmfb`` bench closes a gain of -1 around the OTA with 1 pF capacitors and the CMFB in place of the ideal
loop, refreshing in the first half of each 10 us period and sensing in the second, its phases from ideal
sources with 2 ns edges (in the filter the phase driver will drive them). A square wave at fs/2
steps the differential output between -0.64 V and +0.64 V each period. After 20 periods the row takes the
highest and the lowest output common mode of the last period, against VCMO:

.. datasheet:: corners cmfb

   Highest (mV)        = cm_high_mv of cmfb_common_mode
   Lowest (mV)         = cm_low_mv of cmfb_common_mode
   Mean (mV)           = cm_mean_mv
   Period 10 (mV)      = cm_period_10_mv
   CMC (V)             = cmc_v

Gain at the swing
-----------------

At 1.62 V and 125 C the upper output, at VCMO + 0.32 V, sits closest to VDD. The loads' bottom devices take
most of that room there (Loads' drop, above), so their cascodes leave saturation, and the lower output comes
close to the folding node (Fold, above). The slope at the swing therefore falls well below the gain at VCMO at
ss_1v62_125c (the gain table above), and the secant, which averages the transfer from VCMO outwards, less so.
A smaller drop costs gain at VCMO at the hot corners, where the bottom devices, the drawn ``mirror_loads`` units
of 4/2 um at 5 uA a finger, need it. The targets need wider bottom units in the loads, which the OTA layout can
take up; the 60 dB row at VCMO holds (the margin at ss_1v62_125c in the gain table).

Checks against hand calculations
--------------------------------

``tests/test_ota_bench.py`` runs the bench at tt and compares:

- the gain with gm of the input device times the two cascodes' output resistances in parallel, from the
  bench's operating point, within 1.5 dB;
- the unity-gain frequency with gm over the 2 pF load, within 25 %;
- the slope at the swing with the slope of the DC transfer between 0.63 V and 0.65 V, within 1 dB;
- the secant at the swing, both signs, with an open-loop DC sweep of the input in 1 uV steps, from the output's
  zero crossing to each output 0.32 V from VCMO, within 1 dB;
- the feedback factor with C_B/(C_B + C_A + cgg), cgg being the pair's gate capacitance that the kit's model
  reports at the operating point, within 5 %, and the measured C_in with cgg within 10 %;
- the settling figure with a closed-loop step in P3's network (C_B = 1.4 pF fed back, C_A = 0.6 pF in, the
  load made up to 2 pF), the error's decay within 20 % of the bench's time constant;
- the CMFB's sense: with VCMO given 10 mV higher to the CMFB, the output common mode moves 10 mV, within 2 mV.

Mismatch
--------

The rows hold the OTA without mismatch. The bench was run outside CI over 30 fixed seeds at tt on the
schematic.

.. datasheet:: results doc/results/ota_mismatch.csv

CMC - CMREF moves the CMFB's settled common mode one for one, so at 3 sigma it adds three times its sigma to
the common-mode figures above.

Crossings
---------

Outside CI the bench was run on the schematic at tt and at each crossing of
``signoff/crossings/ota_crossings.toml``, which holds ``ota_dc_gain`` and the supply budget as the filter does.

.. datasheet:: results doc/results/ota_crossings.csv

The gain at the swing is low again at 1.62 V and 125 C (ff_1v62_125c), for the reason above.

Bias splitter
-------------

Each OTA's IREF pin is the diode of its tail mirror, so three OTAs on the filter's one IREF pin would share its
10 uA. ``bias_splitter`` sits between them: you draw 10 uA out of its IREF, as out of an OTA's, and each of
OUT0 to OUT2 sinks 10 uA from one OTA's IREF pin. A pfet diode of four 4/4 um fingers at IREF, the W/L of the
tail's reference, copies the current into a reference of four 8/8 um nfet fingers, and each output is four more
such fingers. The outputs see 0.25 V, where an OTA's IREF pin sits at ss_1v62_m40c, up to 0.83 V at
ff_1v98_125c. An LVT cascode, whose gate is a 2/10 um diode at 5 uA, holds the reference's drain inside that
range (Reference, below), so that neither end is far from it. The splitter draws 25 uA from VDD: your 10 uA,
10 uA in the reference and 5 uA in the cascode's bias. The 30 uA that the outputs sink come from the OTAs'
supply.

.. datasheet:: ports bias_splitter

   IREF  10 uA reference; draw it out of the pin. The pfet diode's gate
   OUT0  10 uA sink; tie it to an OTA's IREF
   OUT1  10 uA sink; tie it to an OTA's IREF
   OUT2  10 uA sink; tie it to an OTA's IREF
   VDD   Supply and n-well
   VSS   Ground and substrate

The ``splitter`` bench draws IREF with an ideal 10 uA sink, loads OUT0 and OUT1 with OTAs biased as in the
``ota`` bench, and holds OUT2 at 0.25 V at every corner. Each output's error is its current against the 10 uA
sink; the row takes the worst high and the worst low:

.. datasheet:: rows splitter_error

.. datasheet:: verdict splitter_error

.. datasheet:: corners splitter

   OUT0 (%)           = out0_error_pct
   OUT1 (%)           = out1_error_pct
   OUT2 (%)           = out2_error_pct
   OUT0 (V)           = out0_v
   OUT1 (V)           = out1_v
   OUT2 (V)           = out2_v
   Reference (V)      = reference_v
   IDD (uA)           = idd_ua

``tests/test_splitter_bench.py`` runs the bench at tt and compares the supply current with the reference times
the pfet finger counts, within 3 %, and the outputs' currents with a DC sweep of OUT2 in plain ngspice, OUT0
and OUT1 held at the OTA pins' voltage: within 0.1 % at 0.25 V and at that voltage, and within 2 % of 10 uA
from 0.25 V to 0.83 V.
