.. datasheet:: config signoff/primitives.toml

Inverter, NAND2 and phase driver
================================

The NAND2 (``nand2``) decodes the clock phases, with two series nfets and two parallel pfets of 1 um. Its
output drives a phase driver (``phase_driver``), which makes the complementary gate signals CLK and CLKB of
one switch from that single input, with CLK the complement of A. The inverter (``inverter``), with two nfet
fingers of 2 um and two pfet fingers of 4 um, is the general-purpose driver, and the switch bench's reference
drive is two of them. All are regular-threshold devices of 0.15 um. Each cell has its nfets in a p+ guard ring
and its pfets in an n+ ring with their n-well, joined over a channel of met2 buses in the same way as the
switches.

Phase driver
------------

A switch opens cleanly only when CLK falls and CLKB rises together, because each dummy must turn on just as its
main finger turns off. CLK and CLKB taken from one and two inverters after a decoder arrive 43 to 104 ps apart,
which moves a held node by several mV (later review R3). The phase driver matches the two paths instead:

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices (nfet, pfet)
     - From
     - To
   * - first and second inverter
     - 2 x 0.5 and 2 x 1 um, 2 x 1 and 2 x 2 um
     - A
     - W1, W2
   * - input inverter
     - 4 x 2 um, 4 x 4 um
     - W2
     - X
   * - CLK path: inverter
     - 4 x 1.5 um, 4 x 3 um
     - X
     - Y
   * - CLK path: output inverter
     - 2 x 4 um, 2 x 4 um
     - Y
     - CLK
   * - CLKB path: pass gate, always on
     - 2 x 0.7 um (gate VDD), 2 x 1.4 um (gate VSS)
     - X
     - Z
   * - CLKB path: output inverter
     - 2 x 2 um, 2 x 4 um
     - Z
     - CLKB

The first two inverters sharpen the slow edge of the NAND2, so that the pass gate, which has no gain, passes a
sharp edge to the CLKB output stage. Only the opening edge moves charge onto a held node, so the output stages
are sized for that edge: CLK falls through 8 um of nfet and CLKB rises through 8 um of pfet. The pass gate's
width sets the skew between the paths and was chosen with the switch bench. The switch page gives the skew and
the hold steps that this drive gives at every corner.

Layout
------

.. figure:: pictures/inverter.png
   :alt: Layout of inverter

   ``inverter``: the nfet row in its p+ ring below, the pfet row in its n+ ring and n-well above.

.. figure:: pictures/nand2.png
   :alt: Layout of nand2

   ``nand2``: the series nfets below, the parallel pfets above.

.. figure:: pictures/phase_driver.png
   :alt: Layout of phase_driver

   ``phase_driver``: from the left, the two small inverters, the CLK output stage, the CLK path's inverter,
   the input inverter, the pass gate and the CLKB output stage, nfets below and pfets above.

.. datasheet:: cells inverter nand2 phase_driver

Ports
-----

.. datasheet:: ports inverter

   A    Input
   Y    Output, the complement of A
   VDD  Supply and n-well (pfet body), 1.62 V to 1.98 V
   VSS  Ground and p-substrate (nfet body)

.. datasheet:: ports nand2

   A    Input, the gate of the nfet nearest VSS
   B    Input, the gate of the nfet nearest Y
   Y    Output, low only while A and B are both high
   VDD  Supply and n-well (pfet body), 1.62 V to 1.98 V
   VSS  Ground and p-substrate (nfet body)

.. datasheet:: ports phase_driver

   A     Input, low while the switch is closed; a NAND2 decoder's output
   CLK   Output, the complement of A, to the switch's nfet gates
   CLKB  Output, in phase with A, to the switch's pfet gates
   VDD   Supply and n-well (pfet body), 1.62 V to 1.98 V
   VSS   Ground and p-substrate (nfet body)

Devices
-------

Each row lists like fingers of one cell, with W and L in um.

.. datasheet:: devices

   inverter      driver
   nand2         logic
   phase_driver  driver

Results
-------

.. datasheet:: source

The logic bench drives each gate from one of the library's inverters, fed with 50 ps edges, and loads its
output with four gates of its own kind (a fanout of four), each on the input under test. The delay runs from the
input to the output, both at VDD/2. tpHL is the delay of a falling output and tpLH that of a rising one. A NAND2
input is measured with the other input at VDD. The input capacitance is the charge that the input takes while
the driver swings it from 0 to VDD, divided by VDD. It holds the gate, overlap and Miller charge, so it is the
load that a gate puts on its driver. These rows are recorded only, and no limit of the specification applies
to them.

.. datasheet:: rows inverter_tphl inverter_tplh inverter_cin nand2_a_tphl nand2_a_tplh nand2_b_tphl nand2_b_tplh nand2_cin_a nand2_cin_b

.. datasheet:: corners logic

   Inverter tpHL (ps)  = inverter_tphl
   tpLH (ps)           = inverter_tplh
   Cin (fF)            = inverter_cin

.. datasheet:: corners logic

   NAND2 A tpHL (ps)   = nand2_a_tphl
   A tpLH (ps)         = nand2_a_tplh
   B tpHL (ps)         = nand2_b_tphl
   B tpLH (ps)         = nand2_b_tplh
   Cin A (fF)          = nand2_cin_a
   Cin B (fF)          = nand2_cin_b

The same bench was run outside CI on the schematics.

.. datasheet:: results doc/results/logic_schematic.csv

The drawn NAND2 adds wiring to both inputs besides their gates, and B couples to Y more than A does:

.. datasheet:: coupling nand2

   A-Y     = A Y
   B-Y     = B Y
   A-B     = A B
   A-VSS   = A VSS
   B-VSS   = B VSS
   A-VDD   = A VDD
   B-VDD   = B VDD

Its input capacitance therefore grows on the layout, well beyond the gates alone, and so do its delays, whose
load is four such inputs. On the layout B is the slower input, because its load is the heavier, while on the
schematics A, whose nfet is nearest VSS, is the slower.
