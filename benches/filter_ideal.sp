* Filter proof: the 6/14 phase table with ideal switches, capacitors and OTAs

* Unit counts of C_A and C_B
.param na = 6
.param nb = 14

* Clock and phases
.param fs = 100k
.param period = {1/fs}
.param quarter = {period/4}
.param gap = 50n
.param early = 20n
.param edge = 1n

* Input: a step, a one-period impulse, or a sine where sine_hz is not 0
.param step_v = 0.5
.param impulse = 0
.param sine_hz = 0

* Periods settled before the step, after the two of RST, enough that sqrt(a)^N is below 2e-4
.param settle = {ceil(2*ln(2e-4)/ln(na/nb))}

* Recorded periods after the step, enough that sqrt(a)^N is below 1e-7
.param record = {ceil(-14*ln(10)/ln(na/nb)) + 1}

* TOP_A to TOP_B coupling in each half
.param ctop = 0

* Capacitors, references and OTAs
.param unit = 100f
.param chold = 1p
.param vdd = 1.8
.param vcmo = {vdd/2}
.param vcmi = 0.45
.param gain = 1e6
.param cin = 10f
.param unity = 100meg
.param swing = 0.9

* Step at the middle of P2 of the period before the step, where no switch reads the input
.param step_period = {settle + 2}
.param step_time = {(step_period - 1)*period + 1.5*quarter}

.csparam fs_hz = {fs}
.csparam step_volts = {step_v}
.csparam settle_periods = {settle}
.csparam first = {step_period}
.csparam count = {record}
.csparam period_time = {period}
.csparam sample_offset = {3*quarter - gap - 10n}
.csparam stop_time = {(step_period + record)*period}

.global vcmi vcmo p1 p2 p3 p4 p1e p2e p4e even odd rst
.global p34 p23 adder_reset p1_even p1_odd p2_even p2_odd p4_even p4_odd p4e_even p4e_odd
.global hold0_sample hold0_top hold1_sample hold1_top

.param ron = 100
.param roff = 1e14

* Fully differential OTA: one pole, output common mode held at VCMO, outputs limited to VCMO +- swing. The
* input capacitance (10 fF by default) holds the inputs in the gaps between phases, where no capacitor is
* connected.
.subckt ota xp xn op on
Cinput_p xp 0 {cin}
Cinput_n xn 0 {cin}
Gdifference 0 difference xp xn 1
Rdifference difference 0 {gain}
Cdifference difference 0 {1/(2*3.141592653589793*unity)}
Bp op 0 V = {vcmo} - {swing}*tanh(v(difference)/(2*{swing}))
Bn on 0 V = {vcmo} + {swing}*tanh(v(difference)/(2*{swing}))
.ends

* Switch: conductance from 1/roff to 1/ron, logarithmic in the control voltage from 0 to 1 V. ngspice's sw
* model, whose conductance jumps, stopped the transient where an OTA's loop closed.
.subckt switch a b control
Bswitch a b I = v(a, b)*exp({ln(1/roff)} + {ln(roff/ron)}*min(max(v(control), 0), 1))
.ends

* One half of the filter. Nodes ending in x belong to the other half, and a switch to them is a crossed one.
.subckt filter_half in x0 o0 o0x x1 o1 o1x x2 o2

* OTA0: hold capacitors in ping-pong, H0 in feedback in even periods and H1 in odd ones
Ch0 h0b h0t {chold}
Xh0_bottom h0b o0 even switch
Xh0_top h0t x0 even switch
Xh0_sample h0b in hold0_sample switch
Xh0_sample_top h0t vcmi hold0_top switch
Xh0_reset_bottom h0b vcmo rst switch
Xh0_reset_top h0t vcmi rst switch
Ch1 h1b h1t {chold}
Xh1_bottom h1b o0 odd switch
Xh1_top h1t x0 odd switch
Xh1_sample h1b in hold1_sample switch
Xh1_sample_top h1t vcmi hold1_top switch
Xh1_reset_bottom h1b vcmo rst switch
Xh1_reset_top h1t vcmi rst switch

* OTA1 storage S_u: read in P1, loaded crossed from OTA0 in P4, one bank a period parity
Csu0 su0b su0t {chold}
Xsu0_read_bottom su0b o1 p1_even switch
Xsu0_read_top su0t x1 p1_even switch
Xsu0_load su0b o0x p4_even switch
Xsu0_load_top su0t vcmi p4e_even switch
Xsu0_reset_bottom su0b vcmo rst switch
Xsu0_reset_top su0t vcmi rst switch
Csu1 su1b su1t {chold}
Xsu1_read_bottom su1b o1 p1_odd switch
Xsu1_read_top su1t x1 p1_odd switch
Xsu1_load su1b o0x p4_odd switch
Xsu1_load_top su1t vcmi p4e_odd switch
Xsu1_reset_bottom su1b vcmo rst switch
Xsu1_reset_top su1t vcmi rst switch

* OTA1 storage S_y: read in P2, loaded crossed from OTA1 in P4
Csy0 sy0b sy0t {chold}
Xsy0_read_bottom sy0b o1 p2_even switch
Xsy0_read_top sy0t x1 p2_even switch
Xsy0_load sy0b o1x p4_even switch
Xsy0_load_top sy0t vcmi p4e_even switch
Xsy0_reset_bottom sy0b vcmo rst switch
Xsy0_reset_top sy0t vcmi rst switch
Csy1 sy1b sy1t {chold}
Xsy1_read_bottom sy1b o1 p2_odd switch
Xsy1_read_top sy1t x1 p2_odd switch
Xsy1_load sy1b o1x p4_odd switch
Xsy1_load_top sy1t vcmi p4e_odd switch
Xsy1_reset_bottom sy1b vcmo rst switch
Xsy1_reset_top sy1t vcmi rst switch

* C_B: samples OTA1 plain in P1, feedback of OTA1 in P3 and P4
Cb bottom_b top_b {nb*unit}
Xb_sample bottom_b o1 p1 switch
Xb_sample_top top_b vcmi p1e switch
Xb_feedback bottom_b o1 p34 switch
Xb_feedback_top top_b x1 p34 switch

* C_A: samples OTA1 plain in P2, bottom plate to OTA0 plain in P3 and P4
Ca bottom_a top_a {na*unit}
Xa_sample bottom_a o1 p2 switch
Xa_sample_top top_a vcmi p2e switch
Xa_input bottom_a o0 p34 switch
Xa_input_top top_a x1 p34 switch

* Coupling of the array's top-plate lines
Ctop top_a top_b {ctop}

* Adder: u-capacitor samples OTA1 crossed in P1, y-capacitor in P4, both around OTA2 in P2 and P3
Cu ub ut {chold}
Xu_sample ub o1x p1 switch
Xu_sample_top ut vcmi p1e switch
Xu_bottom ub o2 p23 switch
Xu_top ut x2 p23 switch
Cy yb yt {chold}
Xy_sample yb o1x p4 switch
Xy_sample_top yt vcmi p4e switch
Xy_bottom yb o2 p23 switch
Xy_top yt x2 p23 switch
* Reset OTA2 with its input at VCMI; its outputs are shorted at the top level
Xreset x2 vcmi adder_reset switch
.ends

* References
Vvcmo vcmo 0 {vcmo}
Vvcmi vcmi 0 {vcmi}

* Phases: P1 to P4 with gaps, early copies falling first, period parity, RST for two periods. P3 samples
* nothing, so it has no early copy.
Vp1 p1 0 pulse(0 1 {gap} {edge} {edge} {quarter - 2*gap - 2*edge} {period})
Vp2 p2 0 pulse(0 1 {quarter + gap} {edge} {edge} {quarter - 2*gap - 2*edge} {period})
Vp3 p3 0 pulse(0 1 {2*quarter + gap} {edge} {edge} {quarter - 2*gap - 2*edge} {period})
Vp4 p4 0 pulse(0 1 {3*quarter + gap} {edge} {edge} {quarter - 2*gap - 2*edge} {period})
Vp1e p1e 0 pulse(0 1 {gap} {edge} {edge} {quarter - 2*gap - 2*edge - early} {period})
Vp2e p2e 0 pulse(0 1 {quarter + gap} {edge} {edge} {quarter - 2*gap - 2*edge - early} {period})
Vp4e p4e 0 pulse(0 1 {3*quarter + gap} {edge} {edge} {quarter - 2*gap - 2*edge - early} {period})
Veven even 0 pulse(0 1 {gap/2} {edge} {edge} {period - gap - 2*edge} {2*period})
Vodd odd 0 pulse(0 1 {period + gap/2} {edge} {edge} {period - gap - 2*edge} {2*period})
Vrst rst 0 pwl(0 1 {2*period - edge} 1 {2*period} 0)

* Decoders
Bp34 p34 0 V = max(v(p3), v(p4))
Bp23 p23 0 V = max(v(p2), v(p3))
Badder_reset adder_reset 0 V = max(max(v(p4), v(p1)), v(rst))
Bp1_even p1_even 0 V = v(p1)*v(even)
Bp1_odd p1_odd 0 V = v(p1)*v(odd)
Bp2_even p2_even 0 V = v(p2)*v(even)
Bp2_odd p2_odd 0 V = v(p2)*v(odd)
Bp4_even p4_even 0 V = v(p4)*v(even)
Bp4_odd p4_odd 0 V = v(p4)*v(odd)
Bp4e_even p4e_even 0 V = v(p4e)*v(even)
Bp4e_odd p4e_odd 0 V = v(p4e)*v(odd)

* Hold capacitors sample the input in P4 of the other parity, never during RST
Bhold0_sample hold0_sample 0 V = v(p4)*v(odd)*(1 - v(rst))
Bhold0_top hold0_top 0 V = v(p4e)*v(odd)*(1 - v(rst))
Bhold1_sample hold1_sample 0 V = v(p4)*v(even)*(1 - v(rst))
Bhold1_top hold1_top 0 V = v(p4e)*v(even)*(1 - v(rst))

* Differential input at VCMO
Binput signal 0 V = {step_v}*(time >= {step_time})*({sine_hz} > 0
+ ? sin(2*pi*{sine_hz}*(time - {step_time}))
+ : ({impulse} > 0 ? time < {step_time + period} : 1))
Binp inp 0 V = {vcmo} + v(signal)/2
Binn inn 0 V = {vcmo} - v(signal)/2

* OTAs and the two halves
Xota0 x0p x0n o0p o0n ota
Xota1 x1p x1n o1p o1n ota
Xota2 x2p x2n o2p o2n ota
Xhalf_p inp x0p o0p o0n x1p o1p o1n x2p o2p filter_half
Xhalf_n inn x0n o0n o0p x1n o1n o1p x2n o2n filter_half
Xreset_output o2p o2n adder_reset switch

* Integrate by Gear's method, because trapezoidal integration rings on the OTA loops and stops the transient
.options reltol=1e-4 method=gear noinit

.control
set num_threads=1
tran 10n $&stop_time 0 500n

* Refuse a run that stopped short
let reached = time[length(time) - 1]
if reached < stop_time*0.999999
  echo "filter_ideal: the transient stopped at $&reached s of $&stop_time s"
  quit 1
end

linearize v(o2p) v(o2n)
let output = v(o2p) - v(o2n)

* Print the record: the headers, two baselines, then one sample a period at the end of P3
echo "fs_hz = $&fs_hz"
echo "step_v = $&step_volts"
echo "settle_periods = $&settle_periods"
let k = -2
while k < count
  let index = floor(((first + k)*period_time + sample_offset)/10n + 0.5)
  let value = output[index]
  echo "sample $&k $&value"
  let k = k + 1
end
.endc

.end
