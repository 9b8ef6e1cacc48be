.. datasheet:: config signoff/sc_filter_6_14.toml

Capacitor-ratio filter
======================

The filter measures the ratio a = C_A/C_B of one capacitor array by the frequency of its transmission null.
It is a switched-capacitor elliptic filter, clocked at fs = 100 kHz, with the transfer function

    H(z) = 1/2 (F(z^2) + z^-1),   F(z) = (a + z^-1)/(1 + a z^-1)

F is an allpass for any a, so the two paths of H cancel at one frequency only, the null:

    w_n = acos((a - 1)/(2a)),   a = 1/(1 - 2 cos w_n)

For a = 6/14 the null lies at 36.614 kHz, and one C_A unit open (5/14) moves it to 42.82 kHz (both from the
formula above). H(z) also has a
zero at fs/2, so the null is searched between fs/20 and 0.45 fs. This page describes the filter's phase table
as the behavioural bench ``benches/filter_ideal.sp`` builds it, with ideal switches, capacitors and OTAs, the
post script that turns a step record into the null, the ratio and the depth, and then the filter at transistor
level, ``cells/sc_filter_6_14.spice``, on its schematic. Its layout is not drawn yet.

Signal flow
-----------

The filter is fully differential, and a sign change is a crossing of the two halves. Three OTAs do the work:

=====  ========================  ==================================================================
OTA    Stage                     Function
=====  ========================  ==================================================================
OTA0   input sample-and-hold     two hold capacitors in ping-pong, so that u[n] is held all period n
OTA1   allpass                   y[n] = u[n-2] + a (u[n] - y[n-2]), from storage banks and the array
OTA2   adder                     averages y[n-1] and u[n-2] on two equal capacitors
=====  ========================  ==================================================================

The output in P2 and P3 of period n is 1/2 (y[n-1] + u[n-2]), which is H(z) one period late. The multiplier a
is the charge of C_A (na units) into C_B (nb units), and every other transfer flips a capacitor around an OTA,
whose gain does not depend on its value.

Phase table
-----------

Each 10 us period holds four phases, P1 to P4, in 2.5 us slots. In period n the bank p = n mod 2 is used, and
"plain" keeps each half on its own side while "crossed" swaps the halves. Every capacitor below exists once in
each half. Each sampling switch on a top plate opens on the early copy of its phase (bottom-plate sampling).

=========================  =====================================  ============================================
Capacitor                  Samples                                Works
=========================  =====================================  ============================================
H0, H1 (1 pF)              the input, in P4 of the other parity   around OTA0 for a whole period of its parity
S_u[p] (1 pF)              OTA0 crossed (-u[n]), in P4            around OTA1 in P1 (-u[n-2])
S_y[p] (1 pF)              OTA1 crossed (y[n]), in P4             around OTA1 in P2 (y[n-2])
C_B (nb units of 100 fF)   OTA1 plain (-u[n-2]), in P1            around OTA1 in P3 and P4
C_A (na units of 100 fF)   OTA1 plain (y[n-2]), in P2             bottom plate to OTA0 plain (u[n]), top plate
                                                                  to OTA1's input, in P3 and P4
C_U (1 pF)                 OTA1 crossed (u[n-2]), in P1           around OTA2 in P2 and P3
C_Y (1 pF)                 OTA1 crossed (y[n]), in P4             around OTA2 in P2 and P3
=========================  =====================================  ============================================

In P3 C_A moves a (u[n] - y[n-2]) of charge into C_B, and OTA1 settles to -y[n]. In P4 and P1 OTA2 is reset
with its inputs held at VCMI and its two outputs shorted together. Its outputs then sit at VCMO, and a reset
that shorted each input to an output would pull the input pair's gates there and take the tail's headroom. While RST is high, every hold and storage capacitor has its top plate at VCMI and its
bottom plate at VCMO, OTA2 is reset, and the hold capacitors do not sample the input. The bench holds RST for
the first two periods.

The top plate of C_A or C_B sits at VCMI while its capacitor samples, and both sit at OTA1's virtual ground
in P3 and P4. In P1 and P2 the top plate of the capacitor that does not sample floats. The array's top-plate
lines couple TOP_A to TOP_B by about 59 fF (the arrays' datasheet). That coupling's charge stays on the two top plates until both
join OTA1's input in P3, where it cancels, and every move of a floating plate is the same in both halves. In
the bench the coupling changes the record by 2.00e-06 of the step (Proof, below).

Clocks
------

=================  ===============================================================================
Signal             High
=================  ===============================================================================
P1 to P4           from 50 ns after the start of its slot to 50 ns before its end, 1 ns edges
P1E, P2E, P4E      as P1, P2, P4, falling 20 ns earlier; P3 samples nothing and needs no early copy
EVEN, ODD          from 25 ns after the start of a period of that parity to 25 ns before its end
RST                the first two periods
=================  ===============================================================================

A bank's switches take the product of a phase and EVEN or ODD. C_B's feedback and C_A's transfer switches
close in P3 and in P4, and open in the gap between them, where the charge on OTA1's input holds.

Step record
-----------

The bench waits N periods after RST, the least N for which sqrt(a)^N, the power-up state left by the
allpass, is below 2e-4: 21 for 6/14 (sqrt(a)^20 is 2.09e-4) and 77 for 8/10. It prints the differential output at
the end of P3 of the last two periods before the step, as one baseline for each bank parity (K = -2 and -1), then
applies a 0.5 V differential step and prints the output of each following period (K = 0, 1, ...). The start of
the record of ``make proof`` reads:

    fs_hz = 100000
    step_v = 0.5
    settle_periods = 21
    sample -2 -7.81819E-13
    sample -1 -7.09544E-13
    sample 0 -1.28948E-10
    sample 1 0.107142
    sample 2 0.357142

K = 0 is an even period when the bench waits an even number of periods. The record holds N samples after the
step, with sqrt(a)^N below 1e-7: 40 for 6/14 and 146 for 8/10. ngspice prints each sample to six significant
digits.

Null post script
----------------

``python3 -m midac.analysis.null [LOG]`` reads a step record and prints three figures. LOG defaults to
``$SIGNOFF_DIR/run.log``, so the script serves as a bench's post script, and it reads a record taken from the
test chip the same way. Lines other than ``fs_hz``, ``step_v`` and ``sample`` are passed over.

=============  ==========================================================================
Figure         Meaning
=============  ==========================================================================
``null_khz``   the deepest minimum of \|H\| strictly inside fs/20 to 0.45 fs
``ratio``      a = 1/(1 - 2 cos w_n)
``depth_db``   the DC gain over the gain at the null
=============  ==========================================================================

The script subtracts from each sample the baseline of its own parity, because the two banks can settle to
offsets of opposite sign. It differences the sequence into the impulse response, evaluates its discrete-time
Fourier transform on 4000 steps of the search range, and refines every minimum of that grid by a golden-section
search to 1e-9 fs. A minimum that the refinement pushes to an end of the range is not a null. The depth is
bounded by the record's float resolution.

The record must be long enough for the bench budget of 0.01 % on the ratio. For the ratio a that it finds, the
script cuts the ideal response of H(z) at the record's length, finds that response's null, and refuses the record
where the cut alone moves a by more than 0.01 %. The message names the least longer record within the budget.
Because the allpass rings at fs/4, the error of the cut does not fall evenly with the length: for 6/14 a record
of 23 samples is refused and one of 24 is taken, and for 8/10 one of 73 is refused and one of 74 taken. A part
that reads 0.5 % high is therefore measured from the deck's record as well.

It exits with 1 and a one-line message on a missing or garbled line, a byte that is not UTF-8, a header or
sample given twice, a missing baseline of either parity, a gap in K, a sample before K = -2, a record that does
not respond to the step or has no DC gain, a record too short for the budget, or no null inside the search
range. A null below fs/4 gives a ratio whose allpass does not decay (a above 1, or negative), and such a record
is refused as too short. Usage errors exit with 2.

Proof
-----

The behavioural bench proves the phase table. Each figure below is printed by
``build/venv/bin/python -m pytest -s tests/test_filter_ideal.py``, which runs ngspice on one thread in a folder of its own
for each variant of the deck and the post script on its log. The same test fails where this table does not give
the figure that it prints.

===========================================  ===============================  ==================================
Run                                          Figure                           Requirement
===========================================  ===============================  ==================================
6/14 step, against the closed-form H(z)      worst 4.98e-06 of the step       within 1e-4 of the step
6/14 impulse                                 y[2] = 0.816324                  1 - a^2 = 0.816327, within 1e-4
6/14 step, post script                       36.613988 kHz, a = 0.4285712     36.614 kHz and 0.428571, 0.01 %
                                             depth 118.1 dB
8/10 step (77 settled periods, a record of   26.994658 kHz, a = 0.7999997     a within 0.01 % of 0.8
146)                                         depth 104.2 dB
5/14 step (one C_A unit open)                42.821418 kHz                    42.82 kHz
59 fF from TOP_A to TOP_B in each half       record changes by 2.00e-06 of    less than 1e-4 of the step
                                             the step
sine at 20 kHz                               \|H\| = 0.966313, and 0.966316   within 0.5 %
                                             from the step record
sine at the null                             -125.6 dB                        below -60 dB
21 and 30 settled periods                    36613.988 Hz both                the same figures
===========================================  ===============================  ==================================

``tests/test_null.py`` holds the post script to records written from the closed-form H(z) by
``tests/filter_model.py``, printed to six digits as ngspice prints them. Each figure below is printed by
``build/venv/bin/python -m pytest -s tests/test_null.py``:

===========================================  ===================================================================
Record                                       Result
===========================================  ===================================================================
6/14, 8/16, 6/10 and 8/10                    a within 0.0004 % (0.5999978 for 6/10), depth 105.63 dB or more
1 mV output offset                           no change (36.613971 kHz)
+-0.25 mV by bank parity, step in an even    no change
or an odd period
3 mV offset from power-up, decaying by       null -0.00014 %, a +0.00020 %
sqrt(a) a period, 21 settled periods
8/10, 3 mV left in the even or the odd bank  a +0.1678 % and +0.1022 % after 20 settled periods, -0.00024 % and
                                             +0.00008 % after the deck's 77
banks starting within +-3 mV, five draws     worst of five random starts within 3 mV, 0.00085 %
banks starting within +-0.32 V (no RST)      worst of five random starts within 0.32 V, 0.10343 %, so RST is
                                             needed
adder capacitors 0.1 % apart                 depth 66.04 dB (66.02 dB by hand)
C_A sampled crossed (the earlier table)      36.158497 kHz, a = 0.4366562 (+1.89 %), depth 13.30 dB
8/10 reading 0.5 % high, 146 periods         a -0.00031 % of its own
8/10 cut at 60 periods                       a -0.01121 % from the record, -0.01134 % predicted, refused
8/10 cut at 80 periods                       a -0.00169 %, depth 80.06 dB, taken
===========================================  ===================================================================

The same file checks the refusals, the length limit (23 samples refused and 24 taken for 6/14, 73 refused and
74 taken for 8/10), a null just inside and just outside each end of the search range, and two minima offered in
both orders.

To run the bench yourself, with ngspice on the PATH:

    make proof

It writes ``build/filter_ideal/run.log`` and prints the three figures. Where ngspice fails, it prints the log's
path and the log's first error line. Each deck below was run twice with ``ngspice -b``, pinned to one core of
the developers' machine with ``taskset``, and the post script on its log the same way. These times are of the
deck before OTA2's reset changed (later review R10), which had one switch less, and were not taken again:

=====  ======================  ================  ==============
Ratio  Periods                 Deck              Post script
=====  ======================  ================  ==============
6/14   21 + 2 + 40 = 63        7.57 s, 7.38 s    0.12 s, 0.11 s
8/10   77 + 2 + 146 = 225      26.63 s, 25.72 s  0.14 s, 0.14 s
=====  ======================  ================  ==============

The deck's parameters set the ratio (``na``, ``nb``), the input (``step_v``, ``impulse``, ``sine_hz``), the
settled periods (``settle``), the record (``record``), the top-plate coupling (``ctop``) and the OTAs' DC gain
and input capacitance (``gain``, ``cin``). The settled periods
and the record length follow from na and nb. The record's rule, sqrt(a)^N below 1e-7, asks 146 periods of 8/10,
about twice what the budget of the post script needs.

Transistor-level filter
-----------------------

``cells/sc_filter_6_14.spice`` builds the phase table from the library's cells and the kit's devices alone. It
is written by ``build/venv/bin/python -m midac filter``, whose ``--arrangement`` option sets the arrays'
arrangement (centroid-correlated by default), because the test-chip tile will carry all four.

=====================================  ==============  ===================================================
Part                                   Count           Cell
=====================================  ==============  ===================================================
OTA0, OTA1, OTA2                       3               ``ota``, each with its own ``cmfb``
6/14 arrays                            1 a half        ``cap_array_6_14_centroid_correlated``
H0, H1, S_u[0..1], S_y[0..1], C_U,     8 a half        10 units of ``sky130_fd_pr__cap_mim_m3_1`` each
C_Y (1 pF)
switches on driven nodes               26 a half, 1    ``switch_complementary``
                                       across OTA2's
                                       outputs
switches on top plates and inputs      27 a half       ``switch_nfet``
control lines                          26              a ``phase_driver`` each, shared by the two halves
decoders                               27 NAND2, 11    ``nand2``, ``inverter``
                                       inverters
bias                                   1               ``bias_splitter`` (OTA page)
=====================================  ==============  ===================================================

In all the schematic holds 2,528 MOSFETs, 268 MIM units (the arrays' dummy rings and the CMFBs' units among
them) and the OTAs' three resistors.

=====================  =========  ===========================================================================
Pin                    Direction  Level
=====================  =========  ===========================================================================
VDD, VSS               supply     1.62 V to 1.98 V
INP, INN               input      differential, common mode at VCMO
OUTP, OUTN             output     valid in P2 and P3 of each period
VCMO                   reference  VDD/2, output and signal common mode
VCMI                   reference  OTA input common mode, 0.45 V
IREF                   input      10 uA drawn out of the pin, counted in the supply current
P1 to P4, P1E to P4E   clock      non-overlapping logic levels; E marks the early edge. P3E drives nothing,
                                  because P3 samples nothing
EVEN, ODD              clock      period parity
RST                    input      holds every hold and storage capacitor at the references and resets OTA2
=====================  =========  ===========================================================================

Each control line drives the matching switches of both halves from one phase driver, so that both halves see
the same edge and their switch charge is common mode. A line of one phase and a bank is a NAND2 of the phase and
EVEN or ODD. A line of one phase alone is a NAND2 of the phase and VDD, so that every line has the same delay.
A line of two phases (P3 or P4, P2 or P3, and the CMFBs' P4 or P1) is a NAND2 of the inverted phases,
inverted. The hold capacitors sample only outside RST, and OTA2 is reset in P4, P1 and RST. The CMFBs refresh
in P4 and P1 and sense in P2 and P3.

Null bench
----------

``benches/null.sp`` drives the filter as the tile will. Its phases are logic-level sources with the timing of
the behavioural bench (50 ns gaps, early copies falling 20 ns sooner), so every switch edge is the one that the
filter's own decoders and phase drivers give. VCMO and VCMI are ideal sources, and IREF is drawn out of its pin
by an ideal 10 uA sink. The bench holds RST for two periods and settles 21 more, and applies a 0.5 V
differential step in P2 of the last of them, where no switch reads the input. It records the output 7.25 us
into each period, 200 ns before P3 ends: the last two settled periods as the baselines, before the hold
capacitors sample the step in P4, then 24 periods, the least that the post script takes for every ratio
inside the row's +-0.5 % window. It runs ngspice's transient with KLU and a largest step
of 250 ns on one thread, and its post script is ``midac.analysis.null``.

==============================  ================================================================================
Figure                          Meaning
==============================  ================================================================================
``null_khz``, ``ratio``,        the post script's figures from the record
``depth_db``
``idd_ua``                      mean VDD current over the 45 periods after RST, IREF included
``ota0_tail_ua`` to             each OTA's tail current, eight times one of its eight output fingers, over the
``ota2_tail_ua``                same periods
``ota2_reset_headroom_v``       VDD less OTA2's tail node, the least over P4 and P1 before the step, where OTA2
                                is reset
==============================  ================================================================================

The tail currents read a device inside the OTA, so the bench runs on the schematic only until the extracted
filter labels that finger.

Results on the schematic
------------------------

The bench ran once at each corner on the schematic, outside CI, because a run takes about half an hour on one
core (Bench time, below).

The table below was printed by ``signoff sim signoff/by_hand/sc_filter_6_14_null.toml null --schematic
--samples 0 -j 5 --out build/results/null_corners``, one run a corner, with the post script's figures from each
run's record. It is typed here rather than written by ``scripts/results_table.py``, because that run printed
OTA2's headroom in a ``meas`` line, which the table's reader does not take; the deck now prints it by name.

=============  ==========  =========  =====  ======  =============================  ==============
Corner         Null (kHz)  Ratio      Depth  IDD     OTA0, OTA1, OTA2 tail (uA)     OTA2 VDD - tail
                                      (dB)   (uA)                                   in reset (V)
=============  ==========  =========  =====  ======  =============================  ==============
tt             36.622480   0.4284252  65.10  361.45  40.229, 40.220, 40.220         0.864
ss_1v62_125c   36.604183   0.4287400  59.41  357.90  39.973, 39.966, 39.965         0.779
ss_1v62_m40c   36.554313   0.4296020  63.30  351.25  39.698, 39.684, 39.683         0.490
ff_1v98_m40c   36.587156   0.4290337  65.82  368.21  40.615, 40.607, 40.607         0.995
ff_1v98_125c   36.612532   0.4285963  67.89  482.80  40.641, 40.634, 40.634         1.313
=============  ==========  =========  =====  ======  =============================  ==============

Every row that the bench judges is met at every corner. These figures hold for the schematic. With the drawn
cells extracted, the ratio reads high, fails its row at ff_1v98_125c and lies at its limit at tt, the largest
share from the OTA's coupling from each input to the opposite output (Design review, R9). The ratio reads
-0.034 % (tt) to +0.240 % (ss_1v62_m40c) from 6/14, so its nearest limit is 0.0011122 away, 0.26 % of the
ratio, at ss_1v62_m40c, and the null's is 0.123 kHz there. The depth is least at ss_1v62_125c, 19.4 dB above
the row's 40 dB, and the supply current greatest at ff_1v98_125c, under half the 1 mA limit and inside the
plan's target of 500 uA. OTA2 keeps 0.490 V from VDD to its tail in reset at ss_1v62_m40c, against the 0.2 V
budget (Design review, R10), and each OTA's tail carries its 40 uA within 1.6 %, from its own output of the
bias splitter (R11).

At tt the supply current divides as below. The OTAs' and the splitter's shares are their own benches' figures
at tt (``signoff sim signoff/sc_filter_6_14.toml ota splitter --corner tt --schematic``), and the rest is what
the null bench draws beyond them.

=======================================  ===========
Block                                    IDD (uA)
=======================================  ===========
three OTAs, each with its 10 uA IREF     333.62
bias splitter, the block's IREF in it    24.97
decoders, drivers and switches           2.86
whole filter (``idd_ua``)                361.45
=======================================  ===========

The measured response at tt lies on the ideal one except in the null, where the schematic's depth ends it
(``build/venv/bin/python scripts/response_plot.py`` on the tt record and on the record of ``make proof``):

.. image:: figures/filter_response.png

Second means
~~~~~~~~~~~~

``build/venv/bin/python scripts/null_comparisons.py`` on the tt run, the OTA and splitter benches at tt and a
sine run at tt compares each kind of figure once:

===============================  ===========================================  =========  =================
Figure                           Against                                      Limit      Result
===============================  ===========================================  =========  =================
ratio                            the behavioural deck with the OTA bench's    0.05 %     -0.0192 %
                                 DC gain (67.40 dB) and input capacitance
                                 (504.6 fF): a = 0.4285076 against 0.4284252
supply current                   three OTA benches and the splitter bench,    10 %       +0.80 %
                                 358.59 uA against 361.45 uA
depth                            a sine run at 36.6345 kHz (the null of an    3 dB       +4.66 dB, missed
                                 earlier run), fitted from period 20 of 40:
                                 69.29 dB from the sine against 64.63 dB
                                 from the step record at that frequency
===============================  ===========================================  =========  =================

The sine reads 4.66 dB more rejection than the step record at the same frequency, past the 3 dB that the
comparison allows. Both lie more than 24 dB inside the row's 40 dB, and at this depth the output of the null is
3.4e-4 of the input, so the comparison does not tell a factor of 2 in the depth apart from a difference of the
two drives. It is the design review's case T2.

Time step
~~~~~~~~~

The bench's largest step is 250 ns. At tt the same schematic read a = 0.4284252 at 250 ns, 0.4285297 at 50 ns and
0.4282559 at 25 ns (``--at time_step=50n`` and ``25n``). The ratio moves by up to 0.064 % between these steps
and does not settle as the step shrinks, so the 0.02 % that the bench budget allows the step is not met, and
every ratio on this page carries that uncertainty (Design review, R12).

Top plates
~~~~~~~~~~

C_A's top plate floats in P1 and C_B's in P2. A bench variant (``make variants``, then the bench with
``-D cells=build/variants/held_top_plates``) holds each at VCMI through an nfet switch on the early edge of the
phase in which it floats. It reads a = 0.4284497 at tt and 0.4287215 at ss_1v62_125c, against 0.4284252 and
0.4287400 with the plates floating, +0.0057 % and -0.0043 % of the ratio, inside the 0.02 % that the design
review allows (R6).

Monte Carlo
~~~~~~~~~~~

The bench was started over the row's 30 seeds at tt and stopped after seed 14, for want of time; seeds 15 to
30 were not run (``signoff sim signoff/by_hand/sc_filter_6_14_null.toml null --corner tt --schematic --samples
30 -j 8``). Two of the fourteen lose the filter. In seed 3 the output no longer follows the input and OTA1's
input common mode sits about 0.25 V above VCMI. In seed 6 OTA0's inputs have run up towards VDD and the post
script refuses the record. ``null_frequency_mc`` therefore fails on the schematic. The other twelve seeds give:

==================  ============  ============  ============  ==============
Figure              Least         Greatest      Mean          Sigma
==================  ============  ============  ============  ==============
null (kHz)          36.590184     36.667903     36.624259     0.023962
ratio               0.4276471     0.4289814     0.4283953     0.0004115
==================  ============  ============  ============  ==============

Their sigma/mean of the null, 6.54e-4, would meet the row's 1.67e-3. The failing seeds are the design review's
case T1.

Bench time
~~~~~~~~~~

One run of the bench covers 47 periods and, at tt, took 36 min 20 s on one core with 9 to 11 runs sharing the
machine's 8 cores. The schematic holds 2,528 MOSFETs, and the switching edges, not the
largest step, set the number of time points. The short form's target is 60 s on one core, and never past 100 s,
so the bench misses it by about 35 times and is kept out of the configuration that CI runs. KLU, a longer step
and Gear integration were tried (Design review, R12).

Sign-off
--------

.. datasheet:: source

In CI the configuration judges the OTA and its common-mode feedback on their extracted layouts, and the bias
splitter on its schematic (OTA page). The filter's locked rows wait in ``signoff/pending`` for its layout. The
null bench outside CI meets the first four at every corner on its schematic, while with the drawn cells
extracted recovered_ratio fails. On the schematic it fails the fifth (Monte Carlo, above):

.. datasheet:: rows null_frequency recovered_ratio null_depth supply_current null_frequency_mc
