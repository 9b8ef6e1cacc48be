.. datasheet:: config signoff/primitives.toml

Complementary switch
====================

The complementary switch (``switch_complementary``) connects A to B while CLK is high and CLKB is low. An nfet
and a pfet, both low-threshold (LVT) devices of two 1.5 um fingers each, conduct in parallel, so the
on-resistance stays low from 0.3 V to VDD - 0.3 V. The nfet row and the pfet row each hold one dummy on the
A side and one on the B side. A dummy is a shorted finger of half the main width, driven by the opposite
phase, so it takes back the half of the channel charge that flows to its side when the switch opens.

The nfet switch (``switch_nfet``) has the same nfet fingers, drawn as two rows of half their width. You use it
for nodes that sit near the OTA input common mode (VCMI, about 0.45 V), where the pfet would barely conduct.

Each row sits in its own guard ring, a p+ ring in the substrate for the nfets and an n+ ring in the n-well for the
pfets. A held node moves by about 18 mV (1.8 V over 100 fF) for each fF of coupling that it has to one clock
more than to the other, and the filter holds A at some edges and B at others. The two halves of each switch
are therefore drawn as each other's image with CLK and CLKB exchanged. In the complementary switch the nfet row
stands at the finger pitch of the pfet row, so that the rows line up finger for finger, and each row has the bar
of its own main gates towards the channel: CLK for the nfets, CLKB for the pfets. The nfet switch's upper row
has its dummies' bar, CLKB, towards the channel. The halves stack their buses in mirrored order, the signal
buses next to the rows, so that only the clock pads' drops cross them, and the clock jumpers pass the left end.
Whatever couples A or B to one clock in one half then couples it to the other clock in the other half.

Driving the switch
------------------

Drive each switch from its own phase driver (``phase_driver``, see the logic page), fed by the NAND2 that
decodes its phase, as the bench does. The dummies cancel the channel charge only while CLK and CLKB switch
together. A dummy that turns on before its main finger is off takes part of its charge through the main finger
from the driven side, and a slow edge lets more of the main finger's charge flow back to the driven side. The
phase driver lets CLKB rise a little after CLK falls, which suits the mid-range levels, where the nfet's
charge dominates and its dummy must not turn on early. Two inverters fed with complementary 50 ps edges, the
drive of the earlier bench, are still run beside it as a reference that no row judges. CLK and CLKB taken from
one and two inverters after a decoder arrive far apart and step a held node well past the row's limit (Design
review, Cases of the review of the switch and arrays, R3).

Layout
------

.. figure:: pictures/switch_complementary.png
   :alt: Layout of switch_complementary

   ``switch_complementary``: the nfet row in its p+ ring below, the pfet row in its n+ ring and n-well above,
   and the met2 buses in the channel between them.

.. figure:: pictures/switch_nfet.png
   :alt: Layout of switch_nfet

   ``switch_nfet``: the nfet row alone in its p+ ring.

.. figure:: pictures/switch_complementary_bare.png
   :alt: Layout of switch_complementary_bare

   ``switch_complementary_bare``: the main fingers of the complementary switch without dummies.

.. datasheet:: cells switch_complementary switch_nfet switch_complementary_bare

Ports
-----

.. datasheet:: ports switch_complementary

   A     Signal terminal, held in half of the bench's runs
   B     Signal terminal, held in the other half
   CLK   Gate of the nfet fingers, high to close the switch
   CLKB  Gate of the pfet fingers, the complement of CLK
   VDD   Supply and n-well (pfet body), 1.62 V to 1.98 V
   VSS   Ground and p-substrate (nfet body)

The nfet switch has the same ports without VDD.

Devices
-------

Each row lists like fingers of one cell, with W and L in um. The cells are ``switch_complementary`` (the
complementary switch), ``switch_nfet`` (the nfet switch), ``switch_complementary_bare`` (the bare switch, for
comparison only) and ``inverter`` (the reference drive). The phase driver's devices are on the logic page.

.. datasheet:: devices

   switch_complementary       main
   switch_nfet                main
   switch_complementary_bare  main
   inverter                   reference

Results
-------

.. datasheet:: source

The on-resistance is the worst over eleven input levels (nine from 0.3 V to VDD - 0.3 V, and VCMO -+ 0.15 V).
It is measured with 1 uA through the closed switch. The hold step is the change of the voltage held on 100 fF
from 0.1 ns before the decoder's input falls to 4 ns after, with each switch driven from a NAND2 through its
own phase driver. The complementary switch is run with B held and A driven, and again with A held and B driven,
and the row takes the worst of both at every level; that worst is the one of greatest magnitude, with its sign.
The nfet switch is run the same way at 0.45 V, and ``nfet_pedestal``, a row of the project's own with the
complementary switch's limit, takes the worst of its two sides. The skew is CLKB's rising edge less CLK's
falling edge, both at VDD/2, greatest over the levels. A margin is the distance to the nearer limit, and a
negative margin means the row is missed. The columns without a margin are recorded only. The bare switch
(``switch_complementary_bare``) has the same main fingers without dummies, and the reference column gives the
complementary switch, B held, driven by two inverters from complementary 50 ps edges.

.. datasheet:: verdict switch_on_resistance switch_pedestal nfet_pedestal

.. datasheet:: rows switch_on_resistance switch_pedestal nfet_pedestal driver_skew reference_pedestal

.. datasheet:: corners switch

   Ron (kohm)       = switch_on_resistance
   at (V)           = ron_level_v
   margin           = margin switch_on_resistance
   Step (mV)        = switch_pedestal
   at (V)           = pedestal_level_v
   margin           = margin switch_pedestal
   A held (mV)      = pedestal_a_mv
   B held (mV)      = pedestal_b_mv

.. datasheet:: corners switch

   nfet step (mV)   = nfet_pedestal
   margin           = margin nfet_pedestal
   Skew (ps)        = driver_skew
   Reference (mV)   = reference_pedestal
   Bare step (mV)   = bare_pedestal_mv
   nfet Ron (kohm)  = nfet_ron_kohm

Crossings
---------

Outside CI the bench was run on the extracted layout, with the same drive, at tt and at each crossing of
``signoff/crossings/switch_crossings.toml``, which holds the three rows as the primitives do.

.. datasheet:: results doc/results/switch_crossings.csv

At fs_1v8_27c, with fast pfets, the step misses the 2 mV limit near the top of the range. There the pfet
carries most of the charge, and with CLKB late (Skew) its dummy turns on before the main finger is off. A
smaller skew would bring the mid-range levels at ff_1v98_125c past -2 mV instead, so the case stays listed in
``signoff/pending`` as ``miss:switch_pedestal_fs_1v8_27c``. The hold capacitor of the bench is ideal and the
switches hold no resistor or MIM, so the passive corners move nothing, and ss_1v62_m40c_low_rc and
ff_1v98_125c_high_rc give the figures of ss_1v62_m40c and ff_1v98_125c.
