.. datasheet:: config signoff/primitives.toml

Current mirrors
===============

The mirrors bias the folded-cascode OTA from its 10 uA reference, IREF. Each is drawn from equal units of two
fingers about a shared drain, with the sources on the rail shared between neighbouring units. The units run in
a palindrome, so the reference and every output have the same centroid, and a dummy finger on the rail closes
each end of the row. Each row sits in its own guard ring.

================== ========= ============== ===== ============================================================
Cell               Style     Units          Ratio Use in the OTA
================== ========= ============== ===== ============================================================
mirror_tail        replica   pfet 2 x 4/2   1:4   tail, 40 uA into the input pair
mirror_tail_simple simple    pfet 2 x 4/2   1:4   none; the tail's units without the replica, for comparison
mirror_sinks       replica   nfet 2 x 2/2   1:4:4 folding sinks, 40 uA into each folding node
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
- ``mirror_sinks``: the replica is half a folding cascode, two fingers of 4/0.5 um at 10 uA, against a folding
  cascode of four such fingers at 20 uA. Its gate, CASCODE, is the folding cascodes' gate, so REPLICA sits at
  the folding nodes' voltage. Both rows are in p+ rings on VSS, with their rails joined.

In the cascode mirror every branch has a cascode device above its unit, and the reference's bottom gate is
taken from IN, above its cascode (a wide-swing connection). The bottom units of ``mirror_loads`` are
regular-threshold pfets, the cascodes LVT pfets of 2 x 4/0.5 um. The cascode row groups OUTP, the reference and
OUTN, with a dummy finger between groups. Its end dummies are shorted to the end group's middle node, so that no
dummy connects VDD to a branch: an LVT finger that is off still leaks at 125 C.

Layout
------

.. figure:: pictures/mirror_tail.png
   :alt: Layout of mirror_tail

   ``mirror_tail``: the mirror row in its n+ ring below, the replica row in its own ring and n-well above.

.. figure:: pictures/mirror_tail_simple.png
   :alt: Layout of mirror_tail_simple

   ``mirror_tail_simple``: the tail's mirror row alone.

.. figure:: pictures/mirror_sinks.png
   :alt: Layout of mirror_sinks

   ``mirror_sinks``: the mirror row below, the replica row above, both in p+ rings.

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

The mirror bench runs each mirror at its operating point in the OTA, with IREF from an ideal 10 uA source:

- Each tail mirror feeds a drawn pair with both gates at VCMI = 0.45 V and its drains at 0.3 V, so its output
  sits where the pair puts the tail.
- Each sink output is a folding node: a folding cascode of 4 x 4/0.5 um with its gate at 1.0 V carries 20 uA up
  to an output at VDD/2, and an ideal 20 uA source stands for the pair's drain current.
- The loads' outputs sit at VDD/2 and their cascode gate at VDD - 1.25 V. The OTA's cascode bias network is not
  designed yet.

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
   IN (V)               = sinks_in_v

Cascode loads:

.. datasheet:: corners mirror

   Loads P (%)  = loads_p_error_pct of mirror_ratio_error
   margin       = margin loads_p_error_pct of mirror_ratio_error
   Loads N (%)  = loads_n_error_pct of mirror_ratio_error
   margin       = margin loads_n_error_pct of mirror_ratio_error
   IN (V)       = loads_in_v

At ss_1v62_m40c the simple tail mirror has 0.49 V across its output against about 1.37 V across its diode,
and in the run above it loses 1.67 % of its current; the replica-biased tail holds its ratio to 0.003 %. At
ff_1v98_125c the two come out alike, +0.23 % simple and +0.25 % replica: IN rises to 0.83 V there, above
VCMI plus the LVT replica's threshold, so the replica leaves saturation and REPLICA sits 187 mV above the tail.
The output's conductance is small at that drain voltage, and the ratio stays well inside the row.

Mismatch
--------

The row holds each mirror without mismatch. With the kit's mismatch, ``signoff sim signoff/primitives.toml mirror
--corner tt --samples 30`` gave these sigmas of the error over 30 seeds on the extracted layout, in %:

=========  ======  =======  =======  =======  =======
Replica    Simple  Sinks P  Sinks N  Loads P  Loads N
=========  ======  =======  =======  =======  =======
1.16       1.35    1.27     1.23     1.34     1.02
=========  ======  =======  =======  =======  =======

A 3-sigma mirror therefore moves its current by about 4 %, more than the row allows for the systematic error.
Most of it comes from the reference, one unit against four for each output of the tails and the sinks, and
against two for each output of the loads. In the OTA these errors move bias currents, and the difference
between the two sinks, or the two loads, adds to the OTA's input offset.

Crossings
---------

Outside CI, ``signoff sim signoff/crossings/mirror_crossings.toml mirror --corner NAME`` ran the bench once on
the extracted layout at each crossing. Every output met the row. Errors in %:

====================  =======  ======  ======  ======  ==============
Crossing              Replica  Simple  Sinks   Loads   VDD - tail (V)
====================  =======  ======  ======  ======  ==============
sf_1v8_27c            +0.007   -0.922  +0.023  -0.073  0.746
fs_1v8_27c            +0.009   -0.300  +0.024  -0.058  1.026
ss_1v62_m40c_low_rc   -0.003   -1.668  -0.001  -0.102  0.494
ff_1v62_125c          +0.010   -0.306  +0.015  -0.222  0.959
ss_1v98_m40c          +0.009   -0.742  +0.035  -0.064  0.854
ff_1v98_125c_high_rc  +0.255   +0.230  +0.045  -0.044  1.319
====================  =======  ======  ======  ======  ==============

The two sinks, and the two loads, agree to 0.001 % or better, so each column gives one of them.

Things to know
--------------

- The tail's IN sits at 0.25 V at ss_1v62_m40c (``tail_in_v`` of the mirror bench in the run above).
  Whatever draws IREF out of it must work down to that voltage.
- With IREF from an ideal source, the DC solver can settle on a state with a reference node far below ground,
  which no real current source reaches. The bench sets a ``.nodeset`` on each reference node.
- ``mirror_sinks`` holds its ratio only if CASCODE is the folding cascodes' own gate and each folding cascode
  has four fingers of 4/0.5 um at 20 uA, the replica's current density.
