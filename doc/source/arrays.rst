.. datasheet:: config signoff/primitives.toml

Unit-capacitor arrays
=====================

A 6/14 array holds the two capacitors of the filter's ratio, C_A of 6 units and C_B of 14, on a 4 by 5 grid of
cap_mim_m3_1 units (W = L = 6.92 um, about 100 fF each by the kit's formula) inside a ring of 22 dummy units. The
four cells differ only in which sites are A and which are B. Every unit is drawn alike, on an 8.75 um pitch, with
its bottom plate on met3 and its top plate taken up to met4 through via3.

Each active unit feeds its top plate through one via4 to a met5 row line and its bottom plate through one via2
to a met2 row line. Both lines of both capacitors pass over or under every active unit, and only the position of
the two vias tells an A unit from a B unit, so every unit sees the same wiring. A lines join a trunk over the
left dummy column and B lines a trunk over the right one. Dummy units have both plates tied to VSS, and the ring
is joined on met4.

A p+ tap ring in the substrate surrounds the dummy ring, about 1 um from its plates on every side, and is contacted
all round with licon under li1 like the guard rings of the switches. A via stack of mcon, via, via2 and via3 ties
it to the top plate of the top-left dummy unit, so the substrate under the array is VSS and the array keeps its one
VSS port. The stack's met3 lies 1.34 um from the nearest capm, the kit's least space from capm to other met3.
Without the tie Magic extracts the substrate under the array as a net of its own, untied_substrate, coupled to
TOP_A and TOP_B by unequal amounts, so that the two top plates, which are OTA inputs, would take unequal parts of
any substrate noise (Design review, Cases of the review of the switch and arrays, R5). With the tie these couplings
go to VSS and are part of TOP_A-VSS and TOP_B-VSS in the table below. ``midac check-layout`` holds every array to
this ring, as a group of device kind mim in ``midac/checks/obligations.toml``.

Connecting the top plates
-------------------------

In the filter each top plate sits at VCMI while its capacitor samples, and both top plates join the input of
OTA1, a virtual ground, in P3 and P4, where the charge is counted. The bottom plates are the switched side. They
are driven from low-impedance nodes, and their larger capacitance to the substrate is charged from those nodes
and never reaches the virtual ground.

The met5 lines of TOP_A and TOP_B run side by side over every unit, and they couple the two top plates by more
than half a unit (TOP_A-TOP_B in the table below). That coupling moves no charge only while both top plates sit
at one potential. A volt between them puts as many fC on the coupling as it has fF, which is counted into one
capacitor and out of the other, so both top plates must be at the same voltage whenever charge is counted, as they
are at OTA1's input. In P1 and P2 the top plate of the capacitor that does not sample floats, and the charge that
the coupling takes then stays on the two top plates and cancels when both join OTA1's input (the filter guide,
section Phase table). Do not connect one top plate to a virtual ground and the other to a driven node.

The couplings from a bottom plate to the other capacitor's top plate (TOP_A-BOTTOM_B and TOP_B-BOTTOM_A in the
table below) are a small part of a unit. The array bench counts them as the filter would, each bottom plate
stepping alone into both held top plates.

.. datasheet:: coupling cap_array_6_14_plain cap_array_6_14_symmetric cap_array_6_14_correlated cap_array_6_14_centroid_correlated

   C_A           = TOP_A BOTTOM_A
   C_B           = TOP_B BOTTOM_B
   TOP_A-TOP_B   = TOP_A TOP_B
   TOP_A-BOTTOM_B = TOP_A BOTTOM_B
   TOP_B-BOTTOM_A = TOP_B BOTTOM_A
   TOP_A-VSS     = TOP_A VSS
   TOP_B-VSS     = TOP_B VSS

C_A and C_B include the MIM units, by the kit's formula at the typical corner, and the wiring that Magic extracts
between the two plates (C_A of the table above less six units).

Ports
-----

.. datasheet:: ports cap_array_6_14_plain cap_array_6_14_symmetric cap_array_6_14_correlated cap_array_6_14_centroid_correlated

   TOP_A     Top plate of C_A, labelled on met5; goes to a virtual ground
   BOTTOM_A  Bottom plate of C_A, labelled on met2; the switched side
   TOP_B     Top plate of C_B, labelled on met5; goes to the same virtual-ground voltage as TOP_A
   BOTTOM_B  Bottom plate of C_B, labelled on met2; the switched side
   VSS       Dummy ring, both plates of every dummy unit and the substrate's tap ring, labelled on met4

The four arrays have these ports in this order.

Arrangements
------------

The placer writes the four arrangements for 6 and 14 units into ``cells/cap_array_6_14.placement``, and each
cell draws one of them. The correlation uses a spatial correlation of 0.9 to the power of the distance between
unit centres in pitches. The centroid distance is in unit pitches, and the error per gradient is the
first-order ratio error for a gradient of one unit capacitance per pitch, in the worst direction. The figures
below are computed from the committed matrices.

.. datasheet:: arrangements cells/cap_array_6_14.placement

In the pictures, A units are marked in vermilion with a square and B units in sky blue with a diamond. Dummy
units are unmarked.

.. figure:: pictures/cap_array_6_14_plain.png
   :alt: Layout of cap_array_6_14_plain with A and B units marked

   ``cap_array_6_14_plain``

.. figure:: pictures/cap_array_6_14_symmetric.png
   :alt: Layout of cap_array_6_14_symmetric with A and B units marked

   ``cap_array_6_14_symmetric``

.. figure:: pictures/cap_array_6_14_correlated.png
   :alt: Layout of cap_array_6_14_correlated with A and B units marked

   ``cap_array_6_14_correlated``

.. figure:: pictures/cap_array_6_14_centroid_correlated.png
   :alt: Layout of cap_array_6_14_centroid_correlated with A and B units marked

   ``cap_array_6_14_centroid_correlated``

Devices
-------

Each row lists like units of one cell, with W and L in um. The dummy units have both plates on VSS.

.. datasheet:: devices

   cap_array_6_14_plain                active
   cap_array_6_14_symmetric            active
   cap_array_6_14_correlated           active
   cap_array_6_14_centroid_correlated  active

Results
-------

.. datasheet:: cells cap_array_6_14_plain cap_array_6_14_symmetric cap_array_6_14_correlated cap_array_6_14_centroid_correlated

.. datasheet:: source

The array bench holds both top plates at 0 V in sources that serve as ammeters. BOTTOM_A steps by VDD/4 from
VDD/2 while BOTTOM_B is held, and then BOTTOM_B steps alone. The charge of each top plate over its own step
gives C_A/C_B, and the ratio error is 100 ((C_A/C_B)/(6/14) - 1) in %. The margin is the distance to the nearer
limit of the row.

.. datasheet:: verdict array_ratio_error

.. datasheet:: rows array_ratio_error

.. datasheet:: corners array

   plain (%)                = plain_ratio_error_pct of array_ratio_error
   margin                   = margin plain_ratio_error_pct of array_ratio_error
   symmetric (%)            = symmetric_ratio_error_pct of array_ratio_error
   margin                   = margin symmetric_ratio_error_pct of array_ratio_error
   correlated (%)           = correlated_ratio_error_pct of array_ratio_error
   margin                   = margin correlated_ratio_error_pct of array_ratio_error
   centroid_correlated (%)  = centroid_correlated_ratio_error_pct of array_ratio_error
   margin                   = margin centroid_correlated_ratio_error_pct of array_ratio_error

In every array C_A holds slightly more than 6/14 of C_B (the coupling table above), which gives the positive
error. The slow corners give the least error, because their units are larger, and the fast corners the
greatest. These figures hold the drawn layout against an exact ratio. They contain no random mismatch and no
gradient, which the arrangements are chosen to reject.
