.. datasheet:: config signoff/primitives.toml

Differential pair
=================

The differential pair (``diff_pair``) is the input pair of the folded-cascode OTA. Its devices are
low-threshold (LVT) pfets, because the OTA's inputs sit at VCMI, about 0.45 V, and a regular-threshold pair
would leave the tail source no voltage at 1.62 V and -40 C. Each side has eight fingers of W = 25 um and
L = 1 um, drawn as four units of two fingers about a shared drain. The units run A B B A A B B A along one row
(A for INP, B for INN), so both sides have their centroid at the row's middle. The sources of all units are one
net, TAIL, shared between neighbouring units. A dummy finger at each end has its gate and outer diffusion on
WELL, and the row sits in an n+ guard ring in its own n-well, also on WELL.

The OTA draws about 40 uA of tail current, 20 uA a side. The kit gives the LVT pfet a threshold mismatch of
10.89 mV um for one device, so the pair's offset has a sigma of sqrt(2) x 10.89 mV um / sqrt(W L) for a side's
gate area W L. With 200 um2 a side that is 1.09 mV, against the row's 3 mV.

Connect WELL to TAIL, as the benches do. The well then follows the source, the devices see no body effect,
and the tail keeps most of its headroom at 1.62 V and -40 C (the corner table below). With WELL on VDD the thresholds
rise and that headroom shrinks.

Layout
------

.. figure:: pictures/diff_pair.png
   :alt: Layout of diff_pair

   ``diff_pair``: sixteen fingers and two end dummies in one row inside the n+ ring, the INP gates joined by the
   poly bar above the row and the INN gates by the bar below it, and the met2 buses above the ring. Each unit is
   marked by its drain: DP with an orange square, DN with a sky blue triangle.

.. datasheet:: cells diff_pair

The INP bar lies between the row and the buses, so every drain strap crosses it on the way up. Each gate still
couples to its own drain about as much as the other does:

.. datasheet:: coupling diff_pair

   INP-DP  = INP DP
   INP-DN  = INP DN
   INN-DP  = INN DP
   INN-DN  = INN DN

Ports
-----

.. datasheet:: ports diff_pair

   INP   Gate of the A units
   INN   Gate of the B units
   DP    Drain of the A units
   DN    Drain of the B units
   TAIL  Sources of both sides, fed by the tail mirror
   WELL  n-well, guard ring and end dummies; connect to TAIL

Devices
-------

W and L are in um, for one finger.

.. datasheet:: devices

   diff_pair  input pair

Results
-------

.. datasheet:: source

The pair bench holds the drains at 0.3 V, where the OTA's folding nodes sit, feeds TAIL from an ideal 40 uA
source, and sweeps INP - INN in 50 uV steps around VCMI = 0.45 V. The offset is the input difference at which
both drains carry the same current. The row takes its sigma over 30 fixed seeds at tt.

.. datasheet:: samples pair_offset_sigma

.. datasheet:: verdict pair_offset_sigma

Compare the sigma of the extracted pair with the Pelgrom estimate above. A sigma from thirty seeds is itself
uncertain by about 13 % (1/sqrt(2 x 29)). The same bench was run outside CI over 30 fixed seeds on the
schematic.

.. datasheet:: results doc/results/pair_schematic_mismatch.csv

The mirror bench feeds the drawn pair from each tail mirror, with both gates at VCMI and the drains at 0.3 V.
The tail voltage that the pair takes there is the tail mirror's operating point:

.. datasheet:: corners mirror

   Tail (V)        = tail_v
   VDD - tail (V)  = tail_across_v

The least voltage across the tail mirror, at ss_1v62_m40c, must stay above the 0.2 V that the OTA needs.
