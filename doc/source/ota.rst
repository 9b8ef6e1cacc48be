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
fingers of 2.5 uA off the sinks' gate pull the loads' reference. All of it is about 110 uA from VDD (IDD in the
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
the folding cascodes' gate, so RN's drop sets how far the folding nodes sit above the sinks' saturation: 0.25
to 0.34 V over the corners (Fold, below). The loads' cascode gate comes from a 5 uA branch: an LVT cascode
finger, at the loads' cascodes' current density, under a narrow LVT pfet (1/1.5 um) whose gate is that same
node. The narrow device works in triode, and its drop, 0.34 to 0.47 V (Loads' drop, below), is the headroom
of the loads' bottom devices. Tying the cascode gate to the loads' own reference instead would leave them the
difference of a regular and an LVT threshold, and take that from the output's upper swing.

.. datasheet:: blocks ota cmfb

.. datasheet:: devices

   ota  OTA

.. datasheet:: resistors ota

.. datasheet:: devices

   cmfb  CMFB

The CMFB's units are the array's MIM unit, about 100 fF each: two sense units and two switched units a side.
Its switches are the library's complementary switch with half-size dummies. The top-plate switches' charge,
over the switched units, is part of the settled common mode: an earlier version of this cell with one
switched unit a side gave a highest common mode of 17.5 mV at ff_1v98_125c in the ``cmfb`` bench, against
12.3 mV with two.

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
that operating point.

Four budgets gate as the project's own rows: the supply current, the settling time, the tail headroom and the
CMFB's common mode. Each is a stretch row with a ``[[goal]]`` on its schematic figure, because a
gating row that fails for want of a layout would need a pending row that the locked list does not allow.

.. datasheet:: rows ota_dc_gain ota_supply_current ota_settling ota_tail_headroom cmfb_common_mode

.. datasheet:: verdict ota_dc_gain ota_supply_current ota_settling ota_tail_headroom cmfb_common_mode

The design targets are 66 dB at VCMO and 60 dB at the swing:

.. datasheet:: rows ota_dc_gain_target ota_swing_gain

.. datasheet:: verdict ota_dc_gain_target ota_swing_gain

Gain, bandwidth and settling. The settling time is 12 time constants of one pole at a feedback factor of
0.65, and the gain error is -0.5/(A beta) at that factor (finding B4):

.. datasheet:: corners ota

   Gain (dB)           = ota_dc_gain
   margin              = margin ota_dc_gain
   +0.64 V (dB)        = swing_gain_high_db of ota_swing_gain
   -0.64 V (dB)        = swing_gain_low_db of ota_swing_gain
   UGF (MHz)           = ota_unity_gain_frequency
   PM (deg)            = ota_phase_margin
   Settling (ns)       = ota_settling
   Gain error (%)      = gain_error_pct

Operating point:

.. datasheet:: corners ota

   Tail (V)            = ota_tail_voltage
   VDD - tail (V)      = ota_tail_headroom
   Fold (V)            = fold_v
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

At 1.62 V and 125 C the upper output, at VCMO + 0.32 V = 1.13 V, sits 0.49 V below VDD. The loads' bottom devices
take 0.45 V of it there (Loads' drop, above), which leaves their cascodes 0.04 V: they leave saturation. The lower
output, at 0.49 V, is 0.15 V above the folding node (Fold, above). The gain at the swing falls to 47 dB at
ss_1v62_125c, against 64 dB at VCMO (the gain table above). A smaller drop costs gain at VCMO at the hot corners,
where the bottom devices, the drawn ``mirror_loads`` units of 4/2 um at 5 uA a finger, need it. The target needs
wider bottom units in the loads, which the OTA layout can take up; the 60 dB row at VCMO holds with 4.2 dB to spare
(the margin at ss_1v62_125c in the gain table).

Checks against hand calculations
--------------------------------

``tests/test_ota_bench.py`` runs the bench at tt and compares:

- the gain with gm of the input device times the two cascodes' output resistances in parallel, from the
  bench's operating point: 67.43 dB against 67.32 dB by hand (cascodes of 14.6 and 14.7 MOhm, gm 317 uS);
- the unity-gain frequency with gm over the 2 pF load: 24.36 MHz against 25.24 MHz;
- the gain at the swing with the slope of the DC transfer between 0.63 V and 0.65 V: 61.77 dB both;
- the settling figure with a closed-loop step in P3's network (C_B = 1.4 pF fed back, C_A = 0.6 pF in, the
  load made up to 2 pF): the error decays with 11.11 ns, against 11.64 ns from the bench's figure at the
  network's feedback factor of 0.562;
- the CMFB's sense: with VCMO given 10 mV higher to the CMFB, the output common mode moves from 3.13 mV to
  13.32 mV.

The pair's gate capacitance is 493 fF a side, so OTA1's feedback factor in P3 is about 0.56 rather than the
plan's 0.65, if C_B and C_A are the 14 and 6 units of the array.

Mismatch
--------

The rows hold the OTA without mismatch. ``signoff sim signoff/sc_filter_6_14.toml ota --corner tt --schematic
--samples 30`` gave, over 30 seeds on the schematic: input offset sigma 1.31 mV (-2.70 to 2.45 mV), gain 66.71
to 67.94 dB, supply current 107.1 to 114.4 uA (sigma 1.63 uA), and CMC - CMREF sigma 2.44 mV (-3.44 to 6.32
mV). CMC - CMREF moves the CMFB's settled common mode one for one, so at 3 sigma (3 x 2.44 mV) it adds about
7 mV to the figures above.

Crossings
---------

Outside CI, ``signoff sim signoff/crossings/ota_crossings.toml ota --corner NAME --schematic`` ran the bench
once at each crossing. ``ota_dc_gain`` and the supply budget are met at every one:

====================  =========  ==============  =========  ========  ==============  =========  ===============
Corner                Gain (dB)  At swing (dB)   UGF (MHz)  PM (deg)  VDD - tail (V)  IDD (uA)   CMC - CMREF (mV)
====================  =========  ==============  =========  ========  ==============  =========  ===============
tt                    67.43      61.77           24.36      84.7      0.884           110.9      2.31
sf_1v8_27c            66.66      61.97           24.60      84.9      0.746           110.9      1.76
fs_1v8_27c            67.94      60.85           23.77      84.4      1.026           111.0      2.83
ss_1v62_m40c_low_rc   66.99      60.87           28.59      85.1      0.495           109.9      -0.17
ff_1v62_125c          63.18      48.56           20.86      83.7      0.959           110.3      3.19
ss_1v98_m40c          68.52      67.01           28.75      85.2      0.854           111.7      2.33
ff_1v98_125c_high_rc  66.46      60.45           21.00      83.8      1.318           111.8      4.54
====================  =========  ==============  =========  ========  ==============  =========  ===============

The gain at the swing is low again at 1.62 V and 125 C (ff_1v62_125c), for the reason above.
