* Null bench: step record of the 6/14 filter for the null post script

* Unit counts of C_A and C_B, for the settled periods
.param na = 6
.param nb = 14

* Clock: P1 to P4 in 2.5 us slots with 50 ns gaps, early copies falling 20 ns sooner
.param fs = 100k
.param period = {1/fs}
.param quarter = {period/4}
.param gap = 50n
.param early = 20n
.param edge = 1n

* Periods settled after the two of RST, enough that sqrt(a)^N is below 2e-4
.param settle = {ceil(2*ln(2e-4)/ln(na/nb))}

* Recorded periods after the step: the least that the post script takes for every a within 0.5 % of 6/14
.param record = 24

* Largest time step. The record is taken 200 ns before P3 falls, 7.25 us into the period, which is on the
* grid of any step that divides 250 ns.
.param time_step = 250n

* KLU solves this circuit about a quarter faster than the default sparse solver
.options klu

* References, and the differential input at VCMO: a step, or a sine from the step on where sine_hz is not 0
.param vcmi = 0.45
.param iref = 10u
.param step_v = 0.5
.param sine_hz = 0

* Step in the middle of P2 of the period before the recorded ones, where no switch reads the input
.param step_period = {settle + 2}
.param step_time = {(step_period - 1)*period + 1.5*quarter}

.csparam fs_hz = {fs}
.csparam step_volts = {step_v}
.csparam settle_periods = {settle}
.csparam first = {step_period}
.csparam count = {record}
.csparam period_time = {period}
.csparam quarter_time = {quarter}
.csparam time_step = {time_step}
.csparam sample_offset = {3*quarter - gap - 200n}
.csparam stop_time = {(step_period + record)*period}

Vdd vdd 0 {vdd}
Vvcmo vcmo 0 {vdd/2}
Vvcmi vcmi 0 {vcmi}
Iref iref 0 {iref}

* Phases at logic levels
Vp1 p1 0 pulse(0 {vdd} {gap} {edge} {edge} {quarter - 2*gap - 2*edge} {period})
Vp2 p2 0 pulse(0 {vdd} {quarter + gap} {edge} {edge} {quarter - 2*gap - 2*edge} {period})
Vp3 p3 0 pulse(0 {vdd} {2*quarter + gap} {edge} {edge} {quarter - 2*gap - 2*edge} {period})
Vp4 p4 0 pulse(0 {vdd} {3*quarter + gap} {edge} {edge} {quarter - 2*gap - 2*edge} {period})
Vp1e p1e 0 pulse(0 {vdd} {gap} {edge} {edge} {quarter - 2*gap - 2*edge - early} {period})
Vp2e p2e 0 pulse(0 {vdd} {quarter + gap} {edge} {edge} {quarter - 2*gap - 2*edge - early} {period})
Vp3e p3e 0 pulse(0 {vdd} {2*quarter + gap} {edge} {edge} {quarter - 2*gap - 2*edge - early} {period})
Vp4e p4e 0 pulse(0 {vdd} {3*quarter + gap} {edge} {edge} {quarter - 2*gap - 2*edge - early} {period})
Veven even 0 pulse(0 {vdd} {gap/2} {edge} {edge} {period - gap - 2*edge} {2*period})
Vodd odd 0 pulse(0 {vdd} {period + gap/2} {edge} {edge} {period - gap - 2*edge} {2*period})
Vrst rst 0 pwl(0 {vdd} {2*period - edge} {vdd} {2*period} 0)

* Differential input
Binput signal 0 V = {step_v}*(time >= {step_time})*({sine_hz} > 0 ? sin(2*pi*{sine_hz}*(time - {step_time})) : 1)
Binp inp 0 V = {vdd/2} + v(signal)/2
Binn inn 0 V = {vdd/2} - v(signal)/2

Xdut inp inn outp outn vcmo vcmi iref p1 p2 p3 p4 p1e p2e p3e p4e even odd rst vdd 0 sc_filter_6_14

* Start each OTA near its operating point
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.o0p)={vdd/2} v(xdut.o0n)={vdd/2}
.nodeset v(xdut.o1p)={vdd/2} v(xdut.o1n)={vdd/2}
.nodeset v(xdut.cmc0)=0.7 v(xdut.cmc1)=0.7 v(xdut.cmc2)=0.7
.nodeset v(xdut.cmref0)=0.7 v(xdut.cmref1)=0.7 v(xdut.cmref2)=0.7
.nodeset v(xdut.xota0.tail)=1.1 v(xdut.xota1.tail)=1.1 v(xdut.xota2.tail)=1.1
.nodeset v(xdut.xota0.fold_cascode)=1 v(xdut.xota1.fold_cascode)=1 v(xdut.xota2.fold_cascode)=1

.control
set noaskquit
set num_threads=1
save outp outn vdd i(vdd) xdut.xota2.tail xdut.xota0.tail xdut.xota1.tail
save @m.xdut.xota0.xtail.xo1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota1.xtail.xo1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xota2.xtail.xo1.msky130_fd_pr__pfet_01v8[id]
tran $&time_step $&stop_time 0 $&time_step

* Refuse a run that stopped short
let reached = time[length(time) - 1]
if reached < stop_time*0.999999
  echo "null: the transient stopped at $&reached s of $&stop_time s"
  quit 1
end

* Supply current over the whole periods after RST
let supply_start = 2*period_time
meas tran idd_mean avg i(vdd) from=$&supply_start to=$&stop_time
let idd_ua = -idd_mean*1e6
print idd_ua

* OTA2's tail headroom while it is reset, P4 and P1 before the step
let reset_start = (first - 2)*period_time + 3*quarter_time
let reset_stop = (first - 1)*period_time + quarter_time
let headroom = v(vdd) - v(xdut.xota2.tail)
meas tran ota2_reset_least min headroom from=$&reset_start to=$&reset_stop
let ota2_reset_headroom_v = ota2_reset_least
print ota2_reset_headroom_v
meas tran ota0_tail_v avg v(xdut.xota0.tail) from=$&reset_start to=$&reset_stop
meas tran ota1_tail_v avg v(xdut.xota1.tail) from=$&reset_start to=$&reset_stop
meas tran ota2_tail_v avg v(xdut.xota2.tail) from=$&reset_start to=$&reset_stop

* Each OTA's tail current, one of its eight output fingers times eight
meas tran ota0_finger avg @m.xdut.xota0.xtail.xo1.msky130_fd_pr__pfet_01v8[id] from=$&supply_start to=$&stop_time
meas tran ota1_finger avg @m.xdut.xota1.xtail.xo1.msky130_fd_pr__pfet_01v8[id] from=$&supply_start to=$&stop_time
meas tran ota2_finger avg @m.xdut.xota2.xtail.xo1.msky130_fd_pr__pfet_01v8[id] from=$&supply_start to=$&stop_time
let ota0_tail_ua = 8*ota0_finger*1e6
let ota1_tail_ua = 8*ota1_finger*1e6
let ota2_tail_ua = 8*ota2_finger*1e6
print ota0_tail_ua ota1_tail_ua ota2_tail_ua

* Print the record: the headers, two baselines, then the output at the end of P3 of each period
linearize outp outn
let output = v(outp) - v(outn)
echo "fs_hz = $&fs_hz"
echo "step_v = $&step_volts"
echo "settle_periods = $&settle_periods"
let k = -2
while k < count
  let index = floor(((first + k)*period_time + sample_offset)/time_step + 0.5)
  let value = output[index]
  echo "sample $&k $&value"
  let k = k + 1
end
.endc

.end
