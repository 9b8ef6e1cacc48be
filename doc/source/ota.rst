.. datasheet:: config signoff/sc_filter_6_14.toml

Folded-cascode OTA
==================

The OTA drives every phase of the 6/14 filter. It is fully differential: an LVT pfet input pair folds into
nfet folding cascodes, and pfet cascode loads set the outputs. A switched-capacitor common-mode feedback
(``cmfb``) outside the cell drives its common-mode control, CMC. This page gives the schematics, the layouts of
the OTA and the CMFB, and their figures on the extracted netlists beside those on the schematics.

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

Layout
------

``midac.blocks.ota.draw()`` stacks the OTA's parts in a column, each centred on the input pair's axis. From the
bottom up: RN upright in its p+ ring, the bias branches, the sinks (``mirror_sinks``), the folding cell with the
common-mode control fingers under the folding cascodes, the loads (``mirror_loads``), the input pair
(``diff_pair``) in its n-well ring, and the tail (``mirror_tail``). Each NMOS group sits in a p+ ring and each PMOS
group in an n+ ring. A met3 trunk a net runs in a channel on each side of the column, and a met2 stub joins each
part's bus to its trunk. INP, OUTN and FOLDN take the left channel and their images INN, OUTP and FOLDP the right
one, at the same distances from the column. The inputs lie next to the column, and beyond the folding nodes runs
a quiet trunk (VSS on the left, VCMI on the right), so that TAIL and CMC run beside no image trunk. The ports are
labelled on met3 at the top of their trunks.

.. figure:: pictures/ota.png
   :alt: Layout of the OTA, a column of its parts between two channels of met3 trunks

   ``ota``

``midac.blocks.cmfb.draw()`` puts the CMFB's eight MIM units in a row over its eight complementary switches, one
switch under each unit. The OUTN half is the image of the OUTP half about the axis, where the CMC switches of
both halves meet. The units sit in one p+ ring on VSS. Met4 lines carry the phases and the references across both
halves, and met5 lines the switched units' top plates.

.. figure:: pictures/cmfb.png
   :alt: Layout of the CMFB, eight MIM units in a p+ ring over eight complementary switches

   ``cmfb``

.. datasheet:: cells ota cmfb

The trunks are mirrored, but the parts are not images of themselves about the axis: each stacks its buses one
above the other, so a net and its image lie at different heights, and a stub to the far channel runs along the
buses that it passes. The two halves therefore see different wiring, most at the folding nodes:

.. datasheet:: coupling ota

   INP-TAIL       = INP TAIL
   INN-TAIL       = INN TAIL
   INP-VSS        = INP VSS
   INN-VSS        = INN VSS
   FOLDN-VSS      = FOLDN VSS
   FOLDP-VSS      = FOLDP VSS
   FOLDN-CMC      = FOLDN CMC
   FOLDP-CMC      = FOLDP CMC
   OUTN-VSS       = OUTN VSS
   OUTP-VSS       = OUTP VSS

``tests/test_ota_wiring.py`` compares every coupling of the INP half with its image's, against 0.1 fF. It fails,
and stands as a listed miss. The inputs' difference comes from the pair cell itself, in which INN couples more to
the well, and so to TAIL, than INP does. No moving net other than TAIL couples to one input alone. The CMFB's
halves are images in their wiring too: the same test finds no coupling of its OUTP half, OUTP and the units'
plates, that differs from its image's by more than 0.1 fF.

Floorplan
---------

The stretch row ``area`` bounds the whole filter at 25,000 um2. The filter holds three OTAs with their CMFBs, the
two arrays and 107 switches (``cells/sc_filter_6_14.spice``). Their cells alone, packed with no space between them,
cover twice the row:

======================================  =====  ==============  ==========
Part                                    Count  Cell (um)       Area (um2)
======================================  =====  ==============  ==========
``ota``                                 3      61.87 x 155.09  28,786
``cmfb``                                3      71.32 x 24.06   5,148
``cap_array_6_14_centroid_correlated``  2      63.06 x 54.01   6,812
``switch_complementary``                53     8.34 x 12.22    5,401
``switch_nfet``                         54     7.54 x 10.67    4,344
Total                                                          50,492
======================================  =====  ==============  ==========

One floorplan puts each OTA over its CMFB, side by side, the switches in rows under them and the two arrays at
the bottom, 213.96 x 291.16 um (62,297 um2):

::

    |<----------------------- 213.96 um ----------------------->|
    +-------------------+-------------------+-------------------+  ---
    |                   |                   |                   |   ^
    |      OTA 1        |      OTA 2        |      OTA 3        | 155.09 um
    |  61.87 x 155.09   |                   |                   |   v
    +-------------------+-------------------+-------------------+  ---
    |      CMFB 1       |      CMFB 2       |      CMFB 3       |  24.06 um
    +-------------------+-------------------+-------------------+
    |   switch_complementary, 3 rows of up to 25                |  36.66 um
    +-----------------------------------------------------------+
    |   switch_nfet, 2 rows of up to 28                         |  21.34 um
    +-----------------------------+-----------------------------+
    |  array, half P              |  array, half N              |  54.01 um
    |  63.06 x 54.01              |                             |
    +-----------------------------+-----------------------------+

The phase drivers, the logic, the hold and storage units, the bias splitter and the wiring between the parts come
on top. The three OTAs alone exceed the row, so it is out of reach with this OTA: its column is as wide as the
widest part and its channels, and the input pair's 25/1 um fingers and the loads set most of its height.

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

The rows hold the extracted netlists of the OTA and the CMFB. Four budgets gate as the project's own rows: the
supply current, the settling time, the tail headroom and the CMFB's common mode. Each is a stretch row with a
``[[goal]]`` on its figure, because a gating row that fails for want of a layout would need a pending row that
the locked list does not allow.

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

The same bench on the OTA's schematic, run outside CI, each gain at the swing the lesser of its two signs:

.. datasheet:: results doc/results/ota_schematic.csv

Extraction leaves the gains and the operating point as they are. The wiring and the junctions on the folding
nodes and the outputs lower the phase margin by a few degrees and lengthen the settling time.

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

The same bench on the schematics of the OTA and the CMFB, run outside CI:

.. datasheet:: results doc/results/cmfb_schematic.csv

On the extracted netlists the common mode sits higher at 125 C, closest to the row's bound at ff_1v98_125c, and
hardly moves at 27 C and -40 C. The switches' junctions move it: the extracted netlist gives each device its
drain and source areas, which the schematic leaves out, and at 125 C they leak onto CMC and the units' plates.
Runs of the bench at ff_1v98_125c made by hand outside CI, on the OTA's schematic and the extracted CMFB, bear
this out: taking the devices' areas out brings the mean back near the schematic's, and taking out the wiring's
capacitance from the phase lines to the plates does not.

Gain at the swing
-----------------

At 1.62 V and 125 C the upper output, at VCMO + 0.32 V, sits closest to VDD. The loads' bottom devices take
most of that room there (Loads' drop, above), so their cascodes leave saturation, and the lower output comes
close to the folding node (Fold, above). The slope at the swing therefore falls well below the gain at VCMO at
ss_1v62_125c (the gain table above), and the secant, which averages the transfer from VCMO outwards, less so.
A smaller drop costs gain at VCMO at the hot corners, where the bottom devices, the drawn ``mirror_loads`` units
of 4/2 um at 5 uA a finger, need it. The targets need wider bottom units in the loads, which the drawn OTA does
not have yet; the 60 dB row at VCMO holds (the margin at ss_1v62_125c in the gain table).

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
