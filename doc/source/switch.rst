.. datasheet:: config signoff/primitives.toml

Complementary switch
====================

The complementary switch (``switch_complementary``) connects A to B while CLK is high and CLKB is low. An nfet
and a pfet, both low-threshold (LVT) devices of two 1.5 um fingers each, conduct in parallel, so the
on-resistance stays low from 0.3 V to VDD - 0.3 V. The nfet row and the pfet row each hold one dummy on the
A side and one on the B side. A dummy is a shorted finger of half the main width, driven by the opposite
phase, so it takes back the half of the channel charge that flows to its side when the switch opens.

The nfet switch (``switch_nfet``) is the nfet row alone. You use it for nodes that sit near the OTA input
common mode (VCMI, about 0.45 V), where the pfet would barely conduct.

Each row sits in its own guard ring, a p+ ring in the substrate for the nfets and an n+ ring in the n-well for the
pfets. The clock buses run next to the rows and the signal buses between them, so that every wire of B crosses or
runs beside CLK and CLKB alike. A held node moves by about 18 mV (1.8 V over 100 fF) for each fF of coupling that
it has to one clock more than to the other.

Driving the switch
------------------

Drive CLK and CLKB as complements from two of the library's inverters (``inverter``) with equal delays, and
feed those inverters with edges of about 50 ps, as the bench does. The dummies cancel the channel charge
only while CLK and CLKB switch together. A dummy that turns on before its main finger is off takes part of
its charge through the main finger from the driven side, and a slow edge lets more of the main finger's
charge flow back to the driven side. With 100 ps edges at the inverters' inputs, ``signoff sim
signoff/primitives.toml switch --corner ff_1v98_m40c --at edge=100p`` gave +2.36 mV on the extracted layout,
which misses the hold-step row.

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

   A     Signal terminal
   B     Signal terminal, the held side in the bench
   CLK   Gate of the nfet fingers, high to close the switch
   CLKB  Gate of the pfet fingers, the complement of CLK
   VDD   Supply and n-well (pfet body), 1.62 V to 1.98 V
   VSS   Ground and p-substrate (nfet body)

The nfet switch has the same ports without VDD.

Devices
-------

Each row lists like fingers of one cell, with W and L in um. The cells are ``switch_complementary`` (the
complementary switch), ``switch_nfet`` (the nfet switch), ``switch_complementary_bare`` (the bare switch, for
comparison only) and ``inverter`` (the gate driver).

.. datasheet:: devices

   switch_complementary       main
   switch_nfet                main
   switch_complementary_bare  main
   inverter                   driver

Results
-------

.. datasheet:: source

The on-resistance is the worst over eleven input levels (nine from 0.3 V to VDD - 0.3 V, and VCMO -+ 0.15 V).
It is measured with 1 uA through the closed switch. The hold step is the change of the voltage held on 100 fF
from before the switch opens to 20 ns after, with the gates driven by the library's inverters from 50 ps
edges. Its worst is the one of greatest magnitude, with its sign. A margin is the distance to the nearer
limit, and a negative margin means the row is missed. The last two columns are recorded only. The bare switch
(``switch_complementary_bare``) has the same main fingers without dummies, and the nfet switch is measured
at 0.45 V.

.. datasheet:: verdict switch_on_resistance switch_pedestal

.. datasheet:: rows switch_on_resistance switch_pedestal

.. datasheet:: corners switch

   Ron (kohm)       = switch_on_resistance
   at (V)           = ron_level_v
   margin           = margin switch_on_resistance
   Step (mV)        = switch_pedestal
   at (V)           = pedestal_level_v
   margin           = margin switch_pedestal
   Bare step (mV)   = bare_pedestal_mv
   nfet Ron (kohm)  = nfet_ron_kohm
