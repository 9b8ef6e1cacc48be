.. datasheet:: config signoff/primitives.toml

Current mirrors
===============

The mirrors bias the folded-cascode OTA from its 10 uA reference, IREF, and the sinks from a 5 uA branch of it.
Each is drawn from equal units of two fingers about a shared drain, with the sources on the rail shared between
neighbouring units. The units run in a palindrome, so the reference and every output have the same centroid, and
a dummy finger on the rail closes each end of the row. Each row sits in its own guard ring.

================== ========= ============== ===== ============================================================
Cell               Style     Units          Ratio Use in the OTA
================== ========= ============== ===== ============================================================
mirror_tail        replica   pfet 2 x 4/2   1:4   tail, 40 uA into the input pair
mirror_tail_simple simple    pfet 2 x 4/2   1:4   none; the tail's units without the replica, for comparison
mirror_sinks       replica   nfet 2 x 2/2   1:4:4 folding sinks, 20 uA from each folding node
mirror_loads       cascode   pfet 2 x 4/2   1:2:2 cascode loads, 20 uA into each output
================== ========= ============== ===== ============================================================

W and L are in um, for one finger. The unit orders are O O R O O for the tails, P N N P R P N N P for the
sinks and P N R N P for the loads, where R is the reference, O the output, and P and N the two outputs.

Styles
------

A simple mirror takes its reference as a diode, so the reference's drain sits at its gate voltage. Where the
output's drain sits elsewhere, the two units see different drain voltages and the ratio moves with their output
conductance.

In a replica-biased mirror the reference's drain, REPLICA, is held at the output's drain voltage by a replica:
a copy of the device that sets the output's drain, at the same current density, between REPLICA and IN. IREF
flows through the reference and the replica, and IN is the gate of every unit.

- ``mirror_tail``: the replica is half a side of the input pair, four LVT fingers of 25/1 um at 10 uA, with its
  gate on VCMI and its own n-well on REPLICA, as the pair's well is on its source. REPLICA then sits where the
  pair puts the tail. The replica row has its own n+ ring.
- ``mirror_sinks``: the replica is two fingers of 2/1 um at 5 uA, against a folding cascode of four fingers
  of 4/1 um at 20 uA: the same length and current density, 1.25 uA per um of width. Its gate, CASCODE, is the
  folding cascodes' gate, so REPLICA sits at the folding nodes' voltage. Both rows are in p+ rings on VSS, with
  their rails joined.

In the cascode mirror every branch has a cascode device above its unit, and the reference's bottom gate is
taken from IN, above its cascode (a wide-swing connection). The bottom units of ``mirror_loads`` are
regular-threshold pfets, the cascodes LVT pfets of 2 x 4/0.5 um. The cascode row groups OUTP, the reference and
OUTN, with a dummy finger between groups. Its end dummies are shorted to the end group's middle node, so that no
dummy connects VDD to a branch: an LVT finger that is off still leaks at 125 C.

Layout
------

Each unit in the pictures is marked by the net of its drain: OUTP with a vermilion triangle, OUTN with a sky
blue cross, OUT with a bluish green triangle, REPLICA (the reference's drain) with a reddish purple square and IN
(a replica's drain) with a yellow octagon. Units whose drain is an inner node, the cascode mirror's bottom row,
are not marked. The rows read left to right as the unit orders above.

.. figure:: pictures/mirror_tail.png
   :alt: Layout of mirror_tail

   ``mirror_tail``: the mirror row in its n+ ring below, the replica row in its own ring and n-well above.

.. figure:: pictures/mirror_tail_simple.png
   :alt: Layout of mirror_tail_simple

   ``mirror_tail_simple``: the tail's mirror row alone.

.. figure:: pictures/mirror_sinks.png
   :alt: Layout of mirror_sinks

   ``mirror_sinks``: the mirror row below, P N N P R P N N P, and the replica row of two 2/1 um fingers above,
   both in p+ rings.

.. figure:: pictures/mirror_loads.png
   :alt: Layout of mirror_loads

   ``mirror_loads``: the bottom units below, the cascode row above, both rings on VDD.

.. datasheet:: cells mirror_tail mirror_tail_simple mirror_sinks mirror_loads

Ports
-----

.. datasheet:: ports mirror_tail

   IN       Reference input; draw IREF out of it. The gate of every unit
   OUT      Output, 4 x IREF out of the cell
   VCMI     Gate of the replica; connect to the OTA's input common mode
   REPLICA  The reference's drain and the replica's source and well
   VDD      Supply, n-well and ring of the mirror row

.. datasheet:: ports mirror_tail_simple

   IN       Reference input and diode; draw IREF out of it
   OUT      Output, 4 x IREF out of the cell
   VDD      Supply, n-well and ring

.. datasheet:: ports mirror_sinks

   IN       Reference input; feed IREF into it. The gate of every unit
   OUTP     Output, 4 x IREF into the cell
   OUTN     Output, 4 x IREF into the cell
   CASCODE  Gate of the replica; connect to the folding cascodes' gate
   REPLICA  The reference's drain and the replica's source
   VSS      Ground, substrate and both rings

.. datasheet:: ports mirror_loads

   IN       Reference input; draw IREF out of it. The gate of every bottom unit
   OUTP     Output, 2 x IREF out of the cell
   OUTN     Output, 2 x IREF out of the cell
   CASCODE  Gate of every cascode
   VDD      Supply, n-wells and both rings

Devices
-------

.. datasheet:: devices

   mirror_tail         tail
   mirror_tail_simple  tail without replica
   mirror_sinks        folding sinks
   mirror_loads        cascode loads

Results
-------

.. datasheet:: source

The mirror bench runs each mirror at its operating point in the OTA, with its reference from an ideal source:

- Each tail mirror, from 10 uA, feeds a drawn pair with both gates at VCMI = 0.45 V and its drains at 0.3 V,
  so its output sits where the pair puts the tail.
- The sinks run as in the OTA. Their 5 uA reference flows into the folding cascodes' gate and through the
  OTA's RN, a 2 kOhm/sq poly resistor, into IN. Each output is a folding node under the OTA's folding cascode
  of 4 x 4/1 um, its drain at VDD/2. In the OTA the pair's 20 uA into each folding node and the common-mode
  control's 20 uA out of it cancel, so the bench leaves both out.
- The loads, from 10 uA, have their outputs at VDD/2 and their cascode gate at VDD - 1.25 V from a source, so
  that they are judged apart from the OTA's cascode bias branch.

The error is the output current over the reference current, against the drawn ratio, and the row judges every
output of every mirror.

.. datasheet:: rows mirror_ratio_error

.. datasheet:: verdict mirror_ratio_error

Tail mirrors, with the tail voltage that the pair takes:

.. datasheet:: corners mirror

   Replica (%)           = tail_error_pct of mirror_ratio_error
   margin                = margin tail_error_pct of mirror_ratio_error
   Simple (%)            = simple_error_pct of mirror_ratio_error
   margin                = margin simple_error_pct of mirror_ratio_error
   VDD - tail (V)        = tail_across_v
   REPLICA - tail (mV)   = replica_minus_tail_mv
   IN (V)                = tail_in_v

Folding sinks, each output under its folding cascode:

.. datasheet:: corners mirror

   Sinks P (%)          = sinks_p_error_pct of mirror_ratio_error
   margin               = margin sinks_p_error_pct of mirror_ratio_error
   Sinks N (%)          = sinks_n_error_pct of mirror_ratio_error
   margin               = margin sinks_n_error_pct of mirror_ratio_error
   Fold (V)             = fold_v
   REPLICA - fold (mV)  = sinks_replica_minus_fold_mv
   CASCODE (V)          = sinks_cascode_v
   IN (V)               = sinks_in_v

Cascode loads:

.. datasheet:: corners mirror

   Loads P (%)  = loads_p_error_pct of mirror_ratio_error
   margin       = margin loads_p_error_pct of mirror_ratio_error
   Loads N (%)  = loads_n_error_pct of mirror_ratio_error
   margin       = margin loads_n_error_pct of mirror_ratio_error
   IN (V)       = loads_in_v

At ss_1v62_m40c the tail has the least voltage across its output (VDD - tail in the tail table), far less
than across the simple mirror's diode, and there the simple mirror loses the most current while the
replica-biased tail holds its ratio. At ff_1v98_125c the two come out alike. IN rises there above VCMI plus the
LVT replica's threshold, so the replica leaves saturation and REPLICA sits well above the tail (REPLICA - tail).
The output's conductance is small at that drain voltage, and the ratio stays inside the row.

Mismatch
--------

The row holds each mirror without mismatch. With the kit's mismatch the mirror bench was run outside CI over
30 fixed seeds at tt on the extracted layout, errors in %.

.. datasheet:: results doc/results/mirror_mismatch.csv

Three sigma of any output is more than the row allows for the systematic error. Most of it comes from the
reference, one unit against four for each output of the tails and the sinks, and against two for each output of
the loads. In the OTA these errors move bias currents, and the difference between the two sinks, or the two
loads, adds to the OTA's input offset.

Crossings
---------

Outside CI the bench was run on the extracted layout at tt and at each crossing of
``signoff/crossings/mirror_crossings.toml``, which holds ``mirror_ratio_error`` as the primitives do.

.. datasheet:: results doc/results/mirror_crossings.csv

Things to know
--------------

- The tail's IN sits lowest at ss_1v62_m40c (IN in the tail table). Whatever draws IREF out of it must work
  down to that voltage.
- With IREF from an ideal source, the DC solver can settle on a state with a reference node far below ground,
  which no real current source reaches. The bench sets a ``.nodeset`` on each reference node.
- ``mirror_sinks`` holds its ratio only if CASCODE is the folding cascodes' own gate and the folding cascodes
  have the replica's length and current density, as the OTA's four fingers of 4/1 um at 20 uA do.
