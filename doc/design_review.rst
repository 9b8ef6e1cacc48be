Design review
=============

This table follows every finding of the design review, held on the architecture before any design work, and
of later reviews, to the test or run that covers it. A row stays open until that test exists and passes. The
part in brackets is the part of the project that builds the covering test: the placer and arrays, the switches
and logic cells, the pair and mirrors, the OTA schematic and layout, the filter proof, and the filter
schematic and layout. The failing cases give the reviews' own figures, worked on closed forms, ideal decks and
the plan's numbers; the covering column gives this project's tests and runs.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 20 5

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by (part)
     - Status
   * - O1
     - C_A sampling y[n-2] crossed makes P3 inject C_A (u[n] + y[n-2]). The impulse then gives y[2] = 1 + a^2
       and the null is a 13 dB dip at 36.16 kHz, with the ratio reading 1.9 % high.
     - blocks
     - C_A samples y[n-2] plain. The phase table names plain and crossed for every transfer.
     - behavioural model within 1e-4 of H(z) and y[2] = 1 - a^2 for an impulse (filter proof).
       ``tests/test_filter_ideal.py`` runs ``benches/filter_ideal.sp``: the 6/14 step record is within 4.98e-06 of
       the step of the closed-form H(z), an impulse gives y[2] = 0.816324 against 0.816327, and the post script
       gives 36.613988 kHz and a = 0.4285712. In ``tests/test_null.py`` the record of the crossed table, written
       from its difference equation, gives 36.158 kHz, a 1.89 % high and 13.3 dB of depth, so the printed
       figures expose it.
     - closed
   * - O2
     - An adder that samples in P4 sees only u[n] and -y[n], so it forms 1/2 (F(z^2) + 1). The null then sits
       at fs/4 for any ratio and the open C_A unit moves nothing.
     - blocks
     - The u-capacitor samples OTA1's P1 read-out of S_u crossed, the y-capacitor samples -y[n] crossed in P4,
       and OTA2 averages in P2 and P3. The output is H(z) one period late.
     - behavioural model at a = 6/14 and 5/14, 36.614 kHz and 42.82 kHz (filter proof).
       ``tests/test_filter_ideal.py`` gives 36.613988 kHz for 6/14 and 42.821418 kHz for 5/14.
     - closed
   * - O3
     - Obligations taken from the generator vanish with the ring that the fault removes, so the check passes
       the fault.
     - blocks
     - A committed list of obligations that no generator writes, with devices found in the GDS. Fault patches
       switch the generator's option off as a user would.
     - faults array_off_centroid (placer and arrays) and guard_ring_removed (switches and logic cells), with GDS
       cases for present, absent, open and wrong-type rings. The fault array_off_centroid swaps a unit in the
       committed placement and is caught by the centroid check in ``signoff run signoff/primitives.toml``. The
       fault guard_ring_removed draws the complementary switch with ``guard_ring=False``, and the guard-ring
       check, which finds the gates in the GDS and reads the hand-written obligations, fails on it in the same
       run. The GDS cases are drawn by ``scripts/guard_ring_cases.py`` when ``tests/test_guard_ring_check.py``
       runs. The filter's own fault on the OTA input pair comes with the OTA layout.
     - closed for the primitives
   * - O4
     - Mirror-image half-arrays cancel a linear gradient along the mirror axis in the differential null.
     - degrades the tile and the gradient study
     - The two half-arrays are translated copies with the same orientation. Only their wiring is mirrored.
     - analysis test of the pair-averaged ratio error from unit positions read from the GDS, equal to the
       single-array figure for plain 6/14 (filter layout). The four arrays of the primitives are single arrays,
       and no pair of half-arrays is placed before the filter layout.
     - open
   * - O5
     - A 40-period record truncates the 8/10 response (pole radius 0.894): null -0.10 %, ratio +0.27 % and
       44.6 dB of depth from truncation alone.
     - degrades margin
     - The record is long enough that sqrt(a)^N is under 1e-7: 40 periods for 6/14, 80 for 8/10.
     - post-script tests against the ideal H(z) for all four ratios (filter proof). ``tests/test_null.py`` gives
       every ratio within 0.0004 % and at least 105.63 dB of depth from records of N periods with sqrt(a)^N below
       1e-7, the deck's rule (146 periods for 8/10). Since R8 the post script refuses a record only where the cut
       alone moves the ratio by more than 0.01 %: a record of 80 periods gives 8/10 within 0.00169 % and 80.06 dB
       on the closed form, and is taken.
     - closed
   * - L1
     - Regular-Vt complementary switches at VCMO, ss, 1.62 V, -40 C reach 385 kOhm for 1 um devices.
     - blocks
     - LVT devices in every complementary switch, W of 3 um or more.
     - switch bench at ss_1v62_m40c with points at VCMO +-0.15 V, pedestal at ff_1v98 at 0.3 V and 1.68 V, sf and
       fs crossing runs (switches and logic cells). In ``signoff run signoff/primitives.toml`` the LVT switch of 2
       x 1.5 um gives at most 6.74 kOhm at ss_1v62_m40c (0.94 V), with 1.08 kOhm at VCMO - 0.15 V and 6.09 kOhm at
       VCMO + 0.15 V. Driven from a NAND2 through the phase driver (later review R3), the hold step at ff_1v98, the
       worse of A and B held, is +1.389 mV (-40 C) and +0.327 mV (125 C) at 0.3 V, and +1.262 mV and +0.638 mV at
       1.68 V. The crossings of ``signoff/crossings/switch_crossings.toml``, run by hand with ``signoff sim`` on
       the same drive, give 2.977 kOhm and +0.856 mV at sf and 2.591 kOhm and +2.247 mV at fs; the fs step misses
       the row and is listed as a miss (README, Switch bench).
     - closed
   * - L2
     - The step method depends on the state before the step. Empty banks at power-up turn OTA1's pair off,
       and the leftover state decays only by 0.655 a period.
     - blocks
     - RST clears the banks. The bench waits 20 periods, records a baseline, and the post script fails
       without it.
     - post-script tests with a 1 mV offset, random starting banks and a missing baseline, and one run at
       ss_1v62_m40c with 20 and 30 periods before the step (filter proof, filter schematic).
       ``tests/test_null.py`` leaves the figures unchanged with a 1 mV offset, keeps the null within 0.00085 % for
       banks starting within +-3 mV, and fails a record without either baseline. Banks starting within +-0.32 V,
       as without RST, move the null by up to 0.10343 %. The behavioural bench gives the same figures with 21 and
       30 settled periods (``tests/test_filter_ideal.py``). The run at ss_1v62_m40c waits for the
       transistor-level filter.
     - open
   * - L3
     - The adder has no way to obtain u[n-1] from the bank schedule (the cause of O2).
     - blocks
     - As O2.
     - as O2 (filter proof)
     - closed
   * - L4
     - A regular-Vt PMOS pair at VCMI = 0.45 V leaves the tail -0.03 V at ss, 1.62 V, -40 C.
     - blocks the gain row at that corner
     - LVT input pair.
     - OTA bench at ss_1v62_m40c, printing the tail voltage beside gain_db (OTA schematic). The drawn LVT pair
       (``diff_pair``, 8 x 25/1 um a side, its well on TAIL) at VCMI = 0.45 V with 40 uA leaves 0.494 V across
       the tail mirror at ss_1v62_m40c in the mirror bench of ``signoff run signoff/primitives.toml`` on the
       extracted layout. In ``signoff run signoff/sc_filter_6_14.toml``, on the OTA's schematic, the tail sits
       at 1.126 V at ss_1v62_m40c, 0.494 V below VDD, and gain_db is 67.37 dB there (64.11 dB at the lowest
       corner, ss_1v62_125c); the goal on ``ota_tail_headroom`` holds it above 0.2 V at every corner. The same
       run on the extracted OTA comes with its layout, under the pending row of ``ota_dc_gain``.
     - closed
   * - L5
     - A simple tail mirror with 0.365 V across its output misses its ratio by -8 % to +8 % at the extreme
       corners.
     - blocks the mirror row
     - The tail reference drain is replica-biased to the tail node.
     - mirror bench at the tail's operating point at ss_1v62_m40c and ff_1v98_125c (pair and mirrors). In
       ``signoff run signoff/primitives.toml``, on the extracted layout, each tail mirror feeds the drawn pair:
       at ss_1v62_m40c, with 0.494 V across the output, the simple mirror ``mirror_tail_simple`` misses its
       ratio by -1.668 % and the replica-biased ``mirror_tail`` by -0.0034 %; at ff_1v98_125c they give
       +0.230 % and +0.255 %. ``mirror_ratio_error`` is met at all five corners by every mirror.
     - closed
   * - B1
     - Three more filters with the full 6/14 rows take CI to about 123 minutes on two cores.
     - blocks CI from the later ratios on
     - The limits of the later ratios are written when they are due, from the measured bench time. The CI
       ledger below keeps the measured minutes.
     - null short form timed on one core (filter schematic), ledger below
     - open
   * - B2
     - A 3 mV power-up offset with an early 0.2 V step spreads the null by 1.25 % (3 sigma).
     - blocks the Monte Carlo row if the step is early
     - A 0.5 V differential step after 20 settled periods.
     - post-script test with a 3 mV power-up offset, null within 0.02 %, and the Monte Carlo row (filter proof,
       filter schematic). ``tests/test_null.py`` gives a null -0.00014 % off with the step after the deck's 21
       periods. The Monte Carlo row waits for the transistor-level filter.
     - open
   * - B3
     - The wiring share of the ratio budget was half of what the array row allows, so an array at its limit
       overruns the stated sum.
     - degrades margin
     - Array target 0.1 %, filter wiring its own 0.1 % line.
     - array bench printed against 0.1 % (placer and arrays), null bench on schematic and extracted netlist at tt
       within 0.1 % of each other (filter layout). The array half is done: ``signoff run signoff/primitives.toml``
       gives +0.0137 % to +0.0237 % over the four 6/14 arrays and five corners. The null-bench half is not built.
     - open
   * - B4
     - The gain line overstated its sensitivity and the random line mixed null and ratio figures.
     - cosmetic
     - Both lines restated. Gain boosting only if the 60 dB row is missed.
     - null bench at the corner of lowest gain, ratio error within 20 % of -0.5/(A beta) (filter schematic).
       The ``ota`` bench prints -0.5/(A beta) as ``gain_error_pct``, at P3's beta with the pair's input
       capacitance that it measures (later review R14): -0.0323 % to -0.0567 % over the five corners in ``signoff
       run signoff/sc_filter_6_14.toml`` on the OTA's schematic, the lowest gain at ss_1v62_125c. The null-bench
       half waits for the filter.
     - open

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 20 5

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by (part)
     - Status
   * - R1
     - The hold and storage banks alternate, so a bank mismatch leaves an offset of +d, -d, +d at the output.
       One baseline of one parity turns it into 2d(-1)^n in the differenced record, which never decays.
       ``scripts/baseline_parity_case.py`` (ideal H(z), d = 0.25 mV, 0.5 V step, 40 periods) moves the null
       +0.349 % and the ratio -0.508 % when the step comes in an even period, and +0.185 % and -0.270 % in an
       odd one. The case holds.
     - blocks the null row
     - The null bench records the last two periods before the step. The post script subtracts from each later
       sample the baseline of its own parity before it takes differences, and fails without both. The same
       script gives 36.6140 kHz and 0.428571 with own-parity baselines.
     - post-script test with an alternating offset of +-0.25 mV (filter proof). ``tests/test_null.py`` leaves the
       null and the ratio unchanged with the step in an even and in an odd period.
     - closed

Cases of the review of the switch and arrays
--------------------------------------------

These cases were run on the extracted netlists of the signed-off switch and arrays with ``signoff sim``, or read
from the extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 20 5

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by (part)
     - Status
   * - R2
     - The complementary switch coupled A to CLKB by 2.00 fF and to CLK by 1.03 fF (B: 0.31 and 0.33 fF). Held on A
       instead of B it stepped 12.8 to 17.7 mV over the five corners, against the 2 mV row that it met held on B.
       The nfet switch at 0.45 V stepped 2.3 to 4.1 mV held on A.
     - blocks the hold-step row as the filter uses the switch
     - The two halves of each switch are drawn as each other's image with CLK and CLKB exchanged: the nfet row
       at the pfet row's finger pitch, each row's main-gate bar towards the channel, mirrored bus orders, signal
       buses next to the rows and the clock jumpers past the left end. The nfet switch is two rows of half the
       finger width, the upper one with its dummies' bar towards the channel. The bench holds each side in turn
       and prints the worst.
     - switch bench, both sides held, five corners (switches and logic cells). ``tests/test_switch_coupling.py``
       holds each terminal's difference under 0.03 fF on Magic's extraction: A 0.5555 and 0.5567 fF, B 0.3899
       and 0.3924 fF to CLK and CLKB in the complementary switch, A 0.4164 and 0.4168 fF, B 0.2878 and 0.2874 fF
       in the nfet switch. In ``signoff run signoff/primitives.toml`` the worse side of the complementary switch
       steps -1.385 to +1.449 mV over the five corners.
     - closed
   * - R3
     - The bench drove CLK and CLKB from two inverters with ideal 50 ps edges. From one decoder output (NAND2,
       then one and two inverters) they arrived 43 to 104 ps apart with a 379 ps NAND2 edge, and the step reached
       8.73 mV at ff_1v98_m40c.
     - blocks the hold-step row under the filter's drive
     - A phase driver cell (``phase_driver``): two small inverters sharpen the NAND2's edge, an input inverter
       makes X, the CLK path inverts X twice and the CLKB path passes it through a pass gate and inverts it once.
       The bench drives every switch from its own NAND2 and phase driver and prints the skew; the two-inverter
       drive stays as a reference that no row judges.
     - switch bench from the NAND2 and phase driver, five corners and crossings (switches and logic cells). In
       ``signoff run signoff/primitives.toml`` CLKB rises 16.3 to 40.4 ps after CLK falls, greatest over the
       levels, and ``switch_pedestal`` is met at every corner. Of the six crossings, run by hand (README, Switch
       bench), fs_1v8_27c misses the row with +2.247 mV at 1.5 V and is listed as
       ``miss:switch_pedestal_fs_1v8_27c``.
     - closed
   * - R4
     - With bottom-plate sampling only the nfet top-plate switch at VCMI moves counted charge, and it had no
       hold-step row: -0.13 to -1.36 mV held on B, 2.3 to 4.1 mV held on A, 0.65 to 5.40 mV on the decoder
       drive, up to 0.54 fC into C_A.
     - degrades the bank offsets that the baselines must remove
     - The project's own row ``nfet_pedestal``, -2 to 2 mV, both sides held, from the phase driver.
     - switch bench, nfet switch, five corners (switches and logic cells). In ``signoff run
       signoff/primitives.toml`` it steps -0.549 to +0.467 mV, the worse of its two sides.
     - closed
   * - R5
     - The array cells had no substrate tie: Magic named ``untied_substrate``, with TOP_A 4.84 fF and TOP_B 6.09 fF
       to it. The top plates are OTA inputs and would see substrate noise 26 % apart.
     - degrades; rejected at a layout review
     - A p+ tap ring about 1 um outside every array's dummy ring, contacted all round and tied to VSS by a via
       stack at the top-left dummy unit. The obligations list a ring of kind ``mim`` around each array's capm
       shapes.
     - extraction of every array names no untied substrate (placer and arrays). The guard-ring check passes the
       four arrays' rings, and its GDS cases hold a capm group in a closed ring, in none, in an open one and in
       an n+ one. The extracted plain array now has 17.08 fF from TOP_A and 19.94 fF from TOP_B to VSS.
     - closed

Cases of the review of the filter proof
---------------------------------------

These cases were worked on copies of the ideal deck and on closed-form records through the null post script.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 20 5

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by (part)
     - Status
   * - R6
     - The plan said that both top plates sit at one potential at the end of every phase. In the proved table
       C_A's top plate floats in P1 and C_B's in P2. With 59 fF between them, 5 fF of switch charge on each top
       plate, 10 % larger in one half, and the array's substrate figures, the ideal deck moves the ratio by
       +0.0065 %, and at 60 dB of gain floating costs 0.02 % of a against a table with both plates held. The
       moves are differential but do not depend on the signal, so the baselines remove them.
     - none at 6/14; the claim was wrong
     - Each top plate is held, or floats with moves that do not depend on the signal, and both join OTA1's input
       before reset. A table that holds them must still open the top plate first.
     - transistor-level null bench on the filter schematic, against a bench variant with both top plates held
       (filter schematic). In the ideal deck 59 fF from TOP_A to TOP_B in each half changes the record by
       2.00e-06 of the step (``tests/test_filter_ideal.py``). On the schematic the variant that holds C_A's top
       plate at VCMI in P1 and C_B's in P2 (``make variants``) reads a = 0.4284497 at tt and 0.4287215 at
       ss_1v62_125c, against 0.4284252 and 0.4287400 with the plates floating: +0.0057 % and -0.0043 % of the
       ratio, under 0.02 % (``signoff sim signoff/by_hand/sc_filter_6_14_null.toml null`` with and without
       ``-D cells=build/variants/held_top_plates``, one run a corner, outside CI).
     - closed
   * - R7
     - Twenty settled periods leave sqrt(a)^20 of the power-up response, 2.1e-4 for 6/14 but 0.107 for 8/10,
       ringing near the 8/10 null. With a 3 mV power-up state the 8/10 ratio reads about +-0.095 %, ten times
       the bench budget of 0.01 %.
     - blocks the accuracy of the 8/10 ratio row
     - The deck settles the least number of periods for which sqrt(a) to that power is under 2e-4: 21 for 6/14
       (sqrt(a)^20 is 2.09e-4, just over) and 77 for 8/10.
     - post-script test on an 8/10 record with a 3 mV power-up state (filter proof). In ``tests/test_null.py``
       3 mV left in the even bank reads a +0.1678 % after 20 settled periods and -0.00024 % after 77, and in
       the odd bank +0.1022 % and +0.00008 %. In ``tests/test_filter_ideal.py`` the deck prints 21 settled
       periods for 6/14 and 77 for 8/10, and the 8/10 deck gives a = 0.7999997.
     - closed
   * - R8
     - The post script held sqrt(a)^N under 1e-7 for the measured a, while the deck sets N from the nominal one,
       so an 8/10 record reading 0.3 % high, inside the row, was refused at N = 146.
     - blocks measuring a part inside the 8/10 band
     - The refusal follows from the bench budget: a record is refused only where cutting the ideal response of
       the measured a at the record's length moves the ratio by more than 0.01 %.
     - post-script tests (filter proof). In ``tests/test_null.py`` an 8/10 record 0.5 % high at the deck's 146
       periods is measured within -0.00031 % of its own a, 8/10 records of 73 and 74 samples are refused and
       taken (-0.01081 % and -0.00794 % from the cut), 6/14 records of 23 and 24 likewise, and the script's
       predicted shift at 60 periods, -0.01134 %, agrees with the -0.01121 % that the cut record reads.
     - closed
   * - R9
     - The depth against OTA gain is weakest at 8/10: 47.6 dB at 60 dB of gain (65.1 dB for 6/14) and 37.8 dB
       at 50 dB, which misses the 40 dB row. OTA1's coupling from input to output also moves the ratio: 1.5 fF
       gives +0.067 %, 4.4 fF +0.20 %.
     - degrades margin
     - The OTA's 60 dB gain row protects the 8/10 depth, and OTA1's coupling from input to output is budgeted
       at 1 fF in the filter layout.
     - OTA bench at five corners, and the coupling read from the extracted filter (OTA schematic and layout,
       filter layout). ``signoff run signoff/sc_filter_6_14.toml`` gives at least 64.11 dB of gain on the OTA's
       schematic (ss_1v62_125c). The drawn OTA couples each input to the opposite output by more than four
       times this budget, and with the drawn cells extracted the filter's ratio fails its row, so the row stays
       open.
     - open

Cases of the review of the OTA and mirrors
------------------------------------------

These cases were run on copies of the project's decks at the named corner: the OTA and CMFB schematics, the
pair and the mirrors. The Design review of the midac plan (Later reviews) records that a second reviewer ran
the new reset of OTA2 of R10 in the ideal deck; this project ran it again in ``tests/test_filter_ideal.py``.
The rows' transistor-level figures come from the null bench on the filter's schematic, run outside CI with
``signoff/by_hand/sc_filter_6_14_null.toml`` (the filter page, Results on the schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 20 5

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by (part)
     - Status
   * - R10
     - The phase table resets OTA2 by shorting each input to an output. Under the CMFB the outputs sit at VCMO,
       so the pair's gates go to VCMO. An operating point of ``cells/ota.spice`` with each input tied to its
       opposite output leaves 0.149 V of tail headroom at ss_1v62_m40c (0.49 V at VCMI, budget 0.2 V), IDD
       falls from 109.1 to 102.8 uA and CMC - CMREF moves to -12.6 mV.
     - blocks OTA2 at the cold slow corner
     - OTA2 is reset with its inputs held at VCMI and its outputs shorted together. The ideal deck proves the
       changed table first (H(z) within 1e-4, the null within 0.01 %); the second reviewer's run of it gave
       H(z) within 9.3e-6 and the null within 0.001 %.
     - ideal deck with the new reset, and the transistor-level null bench at ss_1v62_m40c printing OTA2's tail
       headroom in reset (filter proof, filter schematic). With the new reset the ideal deck's 6/14 step record is
       within 4.98e-06 of the step of H(z) and gives 36.613988 kHz and a = 0.4285712 (``tests/test_filter_ideal.py``).
       On the schematic OTA2 keeps 0.490 V from VDD to its tail in reset at ss_1v62_m40c and 0.779 to 1.313 V at
       the other corners (the filter page, Results on the schematic).
     - closed
   * - R11
     - Each OTA's IREF pin is the diode of its tail mirror, so three OTAs on the block's one 10 uA pin share it:
       at tt the three draw 115 uA in all against 3 x 110.9 uA, each tail runs near 13 uA and FOLD_CASCODE falls
       from 1.03 to 0.74 V. The pin sits at 0.25 V at ss_1v62_m40c, where a plain nfet sink of 4 x 2/2 um gives
       9.5 uA.
     - blocks every filter row
     - A bias splitter in the block, drawn from the library's mirror units, gives each OTA its own 10 uA from
       the one pin, each output within 2 % down to 0.25 V, and its current counts in the supply current.
     - the splitter bench at five corners (OTA schematic), the null bench's supply current against a hand sum,
       and each OTA's tail current printed at five corners (filter schematic). ``bias_splitter`` gives each
       output within -1.55 to +1.51 % of the block's 10 uA, OUT2 held at 0.25 V (``splitter_error``, a goal in
       ``signoff run signoff/sc_filter_6_14.toml``). In the filter each tail carries 39.68 to 40.64 uA at the five
       corners, and at tt the supply current, 361.45 uA, is 0.80 % above three OTA benches and the splitter
       bench, 358.59 uA (``scripts/null_comparisons.py``).
     - closed
   * - R12
     - One OTA with its CMFB takes 31 to 41 s on one core for 20 periods (``cmfb`` bench, 5 ns step), so three
       OTAs over the 6/14 bench's 47 periods take about 220 s a run, and the configuration's 36 or so null runs
       about 66 minutes on two cores, against a 60-minute CI. About 22 recorded periods are refused by the post
       script for a part 0.5 % low; 24 are within the truncation budget. A 50 ns step runs the ``cmfb`` bench in
       a fifth of the time and moves its settled output by 0.022 %.
     - blocks CI
     - The record holds the periods that the truncation budget needs for every a in the row's window (24 for
       6/14). The step is chosen on the filter: the short form's ratio at tt is compared once, outside CI, with a
       run at a tenth of its step, and the difference must stay under 0.02 %. The short form must finish in 60 s
       on one core, never past 100 s.
     - the null bench timed on one core at tt in the CI ledger, and the step comparison recorded once (filter
       schematic). The filter's schematic holds 2,528 MOSFETs and 268 MIM units, not three OTAs: 109 switches
       and 26 phase drivers are 1,808 of the MOSFETs. Over the two periods of RST, at tt on one core, ngspice
       takes 1,068 time points and 5,821 Newton iterations at a 50 ns step, 11 ms an iteration, and most points
       fall on the switching edges, so the step barely matters. Three attempts at the run time, each over those
       two periods with a plain nfet mirror in place of the bias splitter: KLU in place of the default sparse solver, 111 s against 144 s; a 250 ns step, 102 s
       against 111 s; Gear integration, 146 s (and trtol = 20 with the sparse solver, 126 s). With KLU and a
       250 ns step a whole run took 36 min 20 s at tt, with 9 to 11 runs sharing the machine's 8 cores, so
       the short form misses its 60 s target by about 35 times, and the configuration's 36 runs would take
       about 10 hours on two cores. The bench is therefore kept out of the configuration that CI runs
       (``signoff/by_hand/sc_filter_6_14_null.toml``). The step comparison misses as well: at tt a run at a
       tenth of the step, 25 ns, reads a = 0.4282559 against 0.4284252 at 250 ns, +0.0395 % of the ratio,
       past 0.02 %. A third run at 50 ns reads 0.4285297, +0.0639 % from 25 ns and +0.0244 % from 250 ns, so the
       ratio moves by up to 0.06 % from step to step without settling as the step shrinks. The largest step does
       not set this error, and the solver's tolerances are the next attempt. The three runs shared the machine
       with up to 13 others, so their times are not the bench's.
     - open; blocks CI and the filter's rows on the schematic
   * - R13
     - ``ota_swing_gain`` gates the small-signal slope with each output 0.32 V from VCMO (47.3 dB at
       ss_1v62_125c), but the filter's ratio follows the large-signal, secant gain, 57.9 dB there from a DC
       sweep. With each corner's measured transfer in the ideal deck the ratio moves -0.014 to -0.032 % and the
       depth falls to 57.4 dB at ss_1v62_125c.
     - degrades the depth margin; the row measures the wrong thing
     - The ``ota`` bench prints the secant gain at the swing, ``swing_secant_db``, beside the slope, and the
       stretch row ``ota_swing_secant_gain`` (60 dB) records it; ``ota_swing_gain`` stays a stretch row. The
       null bench holds the depth itself.
     - OTA bench at five corners (OTA schematic). ``tests/test_ota_bench.py`` holds the secant of both signs
       within 1 dB of an open-loop DC sweep at tt. In ``signoff run
       signoff/sc_filter_6_14.toml`` the secant is 57.25 dB at ss_1v62_125c, where the slope is 47.20 dB, and
       63.22 to 68.32 dB at the other corners; the stretch row is missed at ss_1v62_125c only.
     - closed
   * - R14
     - ``benches/ota.sp`` took a feedback factor of 0.65 for ``settle_ns`` and ``gain_error_pct``. With the
       pair's 493 fF a side P3's factor is about 0.56, so -0.0476 % at ss_1v62_125c is really -0.055 %.
     - cosmetic; figures misstated
     - The bench takes beta = C_B/(C_B + C_A + C_in) from P3's capacitors and C_in that it measures at 100 kHz
       as the charge of the INP source.
     - ``tests/test_ota_bench.py`` holds the bench's beta within 5 % of the same formula with the pair's cgg from
       the kit's model at tt, and C_in within 10 % of cgg. In ``signoff run
       signoff/sc_filter_6_14.toml`` C_in is 459.2 to 566.8 fF, beta 0.5454 to 0.5693, and the gain error
       -0.0323 to -0.0567 % (ss_1v62_125c).
     - closed
   * - R15
     - The sinks' replica was W = 4, L = 0.5 at 2.5 uA a finger, while the OTA's folding cascodes are W = 4,
       L = 1 at 5 uA a finger, a quarter of the current density. SINKS_REPLICA sat 37 mV above FOLDP at tt (49
       mV at ss_1v62_125c), and the mirror bench ran the sinks from 10 uA under 4/0.5 um cascodes, so its figure
       was not the OTA's.
     - degrades; the mirror row measured another circuit
     - The replica is two fingers of 2/1 um at 5 uA, the folding cascodes' length and current density. The mirror
       bench runs the sinks from the OTA's 5 uA through RN under the OTA's own folding cascodes of 4 x 4/1 um.
     - mirror bench at the OTA's operating point at five corners, and SINKS_REPLICA less FOLDP printed by the
       OTA bench (pair and mirrors, OTA schematic). In ``signoff run signoff/primitives.toml``, on
       the extracted layout, the sinks' error is +0.035 to +0.063 % over the five corners and REPLICA sits 1.96
       to 4.50 mV below the folding node; in ``signoff run signoff/sc_filter_6_14.toml`` SINKS_REPLICA less
       FOLDP is -4.84 to +0.79 mV. ``tests/test_ota_bench.py`` holds the replica's length and width ratio to the
       folding cascodes' and SINKS_REPLICA within 10 mV of FOLDP at tt.
     - closed

Findings of the transistor-level filter
---------------------------------------

These cases came from the null bench on the filter's schematic (``signoff/by_hand/sc_filter_6_14_null.toml``),
run outside CI at a 250 ns step unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 20 5

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by (part)
     - Status
   * - T1
     - Mismatch loses the filter in two of the first fourteen seeds at tt. In seed 3 the output sits at -0.124 V
       in every period whatever the input, OTA1's tail node at 1.170 V against 0.916 V without mismatch, and the
       post script reads 37.97 kHz, a = 0.4073 and 14.85 dB. In seed 6 OTA0's tail node sits at 1.736 V with
       27.8 uA in its tail and OTA1's at 0.757 V, and the post script refuses the record (a null at 6.77 kHz).
       The twelve other seeds give sigma/mean of the null of 6.54e-4 (3 sigma 0.196 % of 36.624 kHz) and a
       sigma of the ratio of 0.096 %. An OTA whose input common mode leaves VCMI by a few hundred millivolts
       has run away: each OTA's input common mode is held only by the charge of the top plates, and every
       non-overlap gap leaves an OTA without feedback for 50 to 100 ns, long enough for an offset of a few
       millivolts at 67 dB to slew its outputs by about a volt. This
       mechanism is a reading of the figures, not yet a measured one. Each of the two decks, run again by hand
       with signoff's start-up file, gives the same stuck output, so the failures do not come from the machine's
       load. With every non-overlap gap cut from 50 to 10 ns both seeds stay stuck (seed 3 at -0.1156 V, seed 6
       at -0.0098 V), so the gaps alone are not the cause.
     - blocks ``null_frequency_mc`` and every filter row under mismatch
     - Not designed yet. Candidates: hold each OTA's input common mode with a reset to VCMI once a period, and
       find which loop the stuck seeds lock, from the OTAs' inner nodes over the first periods.
     - the null bench over its 30 seeds at tt (filter schematic); seeds 15 to 30 were not run
     - open
   * - T2
     - A sine at 36.6345 kHz, fitted from period 20 of 40, reads 69.29 dB of rejection at tt, and the step
       record of the same schematic 64.63 dB at that frequency, 4.66 dB apart against the 3 dB that the
       comparison allows. At this depth the null's output is 3.4e-4 of the input.
     - none for the 40 dB row; the second means does not hold the depth to 3 dB
     - Not found yet. A longer sine record, and the step and the sine at a smaller amplitude, would tell a
       difference of the drives from a fault of the post script.
     - ``scripts/null_comparisons.py`` on the tt run and a sine run (filter schematic)
     - open

CI ledger
---------

Measured CI time by configuration. Each figure names the run that made it.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Checks
     - Minutes
     - Run
   * - primitives
     - the project's environment built in ``build/venv`` from PyPI, pytest (858 tests and one listed miss in
       452 s on all cores and 429 s on two, among them the placer's heuristic against every small optimum, the
       switch, logic, pair, mirror, OTA and splitter bench tests, the layout pictures, the guide's commands,
       the filter proof's eight ngspice runs, the filter schematic's and null bench's tests, the comparison
       script's ideal-deck run and the image check of the OTA's and the CMFB's extracted halves), the centroid
       and guard-ring checks, then drc, lvs, pex of fifteen cells, the array bench of four 6/14 arrays, the
       switch bench, the logic and mirror benches at five corners and the pair bench over 30 seeds at tt (the
       spec check took 55 s on all cores and 122 s on two), the rebuilt placement and report, and the faults
       array_off_centroid and guard_ring_removed; SIGNOFF PASS
     - 10.9 on all cores, 12.9 on two, with the next line
     - ``.ci/run`` on two clean clones of 854d9cd with an empty HOME, one after the other with no other run on
       the developers' 8-core machine: one on all cores (656 s in all, both configurations and the page
       check), one pinned to two cores with ``taskset -c 0,1`` (772 s)
   * - sc_filter_6_14
     - drc, lvs and pex of the OTA and the CMFB, the ``ota`` and ``cmfb`` benches at five corners on their
       extracted netlists and the ``splitter`` bench on its schematic (the spec check took 59 s on all cores
       and 140 s on two), the goals, and the fault guard_ring_removed, with the three others open until their
       patches are written; SIGNOFF OPEN. The null bench is not in this configuration. Then every page and
       picture written again from both runs and compared with the committed ones
     - in the line above
     - the same run
   * - filter proof, one run
     - ``benches/filter_ideal.sp`` for 6/14 (63 periods, the step record of 40) and for 8/10 (225 periods, the
       step record of 146), then the null post script on each log
     - 0.13 for 6/14, 0.45 for 8/10
     - ``ngspice -b`` on the deck and the post script on its log, each pinned to one core of the developers'
       machine with ``taskset``: 6/14 took 7.57 s and 7.38 s in two runs and its post script 0.12 s and 0.11 s;
       8/10 took 26.63 s and 25.72 s and its post script 0.14 s both times
   * - null bench, one run (outside CI)
     - ``benches/null.sp`` on the filter's schematic, 47 periods at a 250 ns step with KLU, then the null post
       script
     - 36.3 at tt, with 9 to 11 runs sharing 8 cores
     - ``signoff sim signoff/by_hand/sc_filter_6_14_null.toml null --schematic --samples 0 -j 5``, the five
       corners side by side with four other null runs: tt took 36 min 20 s. Before that, on a plain nfet mirror
       in place of the bias splitter, a 50 ns step took 37 min 44 s with ngspice alone on one pinned core and
       up to nine other runs on the machine, and 14 periods at 250 ns took 9 min 0 s
