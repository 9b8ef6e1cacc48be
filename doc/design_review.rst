Design review
=============

This table follows every finding of the design review, held on the architecture before any design work, and
of later reviews, to the test or run that covers it. A row stays open until that test exists and passes. The
part in brackets is the part of the project that builds the covering test: the placer and arrays, the switches
and logic cells, the pair and mirrors, the OTA schematic and layout, the filter proof, and the filter
schematic and layout.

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
       gives 36.613818 kHz and a = 0.4285741. In ``tests/test_null.py`` the record of the crossed table, written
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
       ``tests/test_filter_ideal.py`` gives 36.613818 kHz for 6/14 and 42.821418 kHz for 5/14.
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
       every ratio within 0.0004 % and at least 105.6 dB of depth from records of N periods with sqrt(a)^N below
       1e-7. That rule asks 145 periods for 8/10, where the fix names 80. A record of 80 periods gives 8/10 within
       0.0017 % and 80.1 dB on the closed form, and the post script refuses it as too short.
     - closed
   * - L1
     - Regular-Vt complementary switches at VCMO, ss, 1.62 V, -40 C reach 385 kOhm for 1 um devices.
     - blocks
     - LVT devices in every complementary switch, W of 3 um or more.
     - switch bench at ss_1v62_m40c with points at VCMO +-0.15 V, pedestal at ff_1v98 at 0.3 V and 1.68 V, sf and
       fs crossing runs (switches and logic cells). In ``signoff run signoff/primitives.toml`` the LVT switch of 2
       x 1.5 um gives at most 6.74 kOhm at ss_1v62_m40c (0.94 V), with 1.08 kOhm at VCMO - 0.15 V and 6.09 kOhm at
       VCMO + 0.15 V. The hold step at ff_1v98 is +0.95 mV (-40 C) and -0.69 mV (125 C) at 0.3 V, and -0.22 mV and
       -1.00 mV at 1.68 V. The crossings of ``signoff/crossings/switch_crossings.toml``, run by hand with
       ``signoff sim``, give 2.98 kOhm and -0.50 mV at sf and 2.59 kOhm and -0.83 mV at fs.
     - closed
   * - L2
     - The step method depends on the state before the step. Empty banks at power-up turn OTA1's pair off,
       and the leftover state decays only by 0.655 a period.
     - blocks
     - RST clears the banks. The bench waits 20 periods, records a baseline, and the post script fails
       without it.
     - post-script tests with a 1 mV offset, random starting banks and a missing baseline, and one run at
       ss_1v62_m40c with 20 and 30 periods before the step (filter proof, filter schematic).
       ``tests/test_null.py`` leaves the figures unchanged with a 1 mV offset, keeps the null within 0.0017 % for
       banks starting within +-3 mV, and fails a record without either baseline. Banks starting within +-0.32 V,
       as without RST, move the null by up to 0.18 %. The behavioural bench gives the same figures with 20 and 30
       settled periods. The run at ss_1v62_m40c waits for the transistor-level filter.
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
       at 1.126 V at ss_1v62_m40c, 0.494 V below VDD, and gain_db is 67.39 dB there (64.17 dB at the lowest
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
       filter schematic). ``tests/test_null.py`` gives -0.0002 % with the step after 20 periods. The Monte Carlo
       row waits for the transistor-level filter.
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
       The ``ota`` bench prints -0.5/(A beta) at beta = 0.65 as ``gain_error_pct``: -0.028 % to -0.048 % over
       the five corners in ``signoff run signoff/sc_filter_6_14.toml`` on the OTA's schematic, the lowest gain
       at ss_1v62_125c. The pair's gate capacitance, 493 fF a side, makes beta about 0.56 in P3 with C_B and C_A
       of 14 and 6 units (``tests/test_ota_bench.py``). The null-bench half waits for the filter.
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
     - the project's environment built in ``build/venv`` from PyPI, pytest (518 tests in 271 s, among them the
       placer's heuristic against every small optimum, the switch, logic, pair, mirror and OTA bench tests, the
       layout pictures and the filter proof's seven ngspice runs), the centroid and guard-ring checks, then drc,
       lvs, pex of fourteen cells, the array bench of four 6/14 arrays, the switch, logic and mirror benches at
       five corners and the pair bench over 30 seeds at tt (the spec check took 73 s), the rebuilt placement and
       report, and the faults array_off_centroid and guard_ring_removed; SIGNOFF PASS
     - 7.9 with the next line
     - ``.ci/run`` on a clean clone of the commit that added the OTA schematic, with an empty HOME, pinned to
       two cores of the developers' machine (474 s in all, both configurations)
   * - sc_filter_6_14
     - the ``ota`` and ``cmfb`` benches at five corners on the OTA's schematic (the spec check took 103 s), the
       goals, and the four faults, open until their patches are written; SIGNOFF OPEN
     - in the line above
     - the same run
   * - filter proof, one run
     - ``benches/filter_ideal.sp`` for 6/14 (62 periods, the step record of 40), then the null post script on
       its log
     - 0.12
     - ``ngspice -b`` on the deck and the post script on its log, each pinned to one core of the developers'
       machine with ``taskset``: ngspice 7.1 s and 6.8 s in two runs, the post script 0.11 s
