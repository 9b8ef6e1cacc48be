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
zero at fs/2, so the null is searched between fs/20 and 0.45 fs. This page describes the filter as the
behavioural bench ``benches/filter_ideal.sp`` builds it, with ideal switches, capacitors and OTAs, and the
post script that turns its step record into the null, the ratio and the depth. The transistor-level filter is
not drawn yet.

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
the developers' machine with ``taskset``, and the post script on its log the same way:

=====  ======================  ================  ==============
Ratio  Periods                 Deck              Post script
=====  ======================  ================  ==============
6/14   21 + 2 + 40 = 63        7.57 s, 7.38 s    0.12 s, 0.11 s
8/10   77 + 2 + 146 = 225      26.63 s, 25.72 s  0.14 s, 0.14 s
=====  ======================  ================  ==============

The deck's parameters set the ratio (``na``, ``nb``), the input (``step_v``, ``impulse``, ``sine_hz``), the
settled periods (``settle``), the record (``record``) and the top-plate coupling (``ctop``). The settled periods
and the record length follow from na and nb. The record's rule, sqrt(a)^N below 1e-7, asks 146 periods of 8/10,
about twice what the budget of the post script needs.
