* CMFB bench: settled output common mode of the OTA under its switched-capacitor common-mode feedback

* Operating point in the filter
* The OTA closes a gain of -1 with 1 pF input and feedback capacitors, each output loaded with 2 pF.
* Its inputs sit at VCMI through 1 GOhm. The differential input is a square wave at fs/2, so the
* differential output steps between -0.64 V and +0.64 V each period: each output 0.32 V from VCMO.
* The CMFB refreshes in the first half of each 10 us period and senses in the second, with 20 ns gaps.
.param vcmi = 0.45
.param iref = 10u
.param load = 2p
.param swing = 0.32
.param period = 10u
.param gap = 20n
.param edge = 2n

Vdd vdd 0 {vdd}
Vcmi vcmi 0 {vcmi}
Vcmo vcmo 0 {vdd/2}
Iref iref 0 {iref}

Xota inp inn outp outn cmc cmref vcmi iref vdd 0 ota
Xcmfb outp outn cmc cmref vcmo sense senseb refresh refreshb vdd 0 cmfb
Cloadp outp 0 {load}
Cloadn outn 0 {load}

* Gain of -1 on each side, crossed so that the loop is negative
* The drive is 0 at the operating point and steps to +-0.32 V at each period's start, with edges of a few ns
Bdrivep drivep 0 V = swing*tanh(sin(pi*time/period)/1e-3)
Bdriven driven 0 V = -swing*tanh(sin(pi*time/period)/1e-3)
Cinputp drivep inp 1p
Cinputn driven inn 1p
Cfeedbackp outn inp 1p
Cfeedbackn outp inn 1p
Rbiasp inp vcmi 1g
Rbiasn inn vcmi 1g

* Phases
Vrefresh refresh 0 pulse(0 {vdd} {gap} {edge} {edge} {period/2-2*gap-edge} {period})
Vrefreshb refreshb 0 pulse({vdd} 0 {gap} {edge} {edge} {period/2-2*gap-edge} {period})
Vsense sense 0 pulse(0 {vdd} {period/2+gap} {edge} {edge} {period/2-2*gap-edge} {period})
Vsenseb senseb 0 pulse({vdd} 0 {period/2+gap} {edge} {edge} {period/2-2*gap-edge} {period})

* Power-up state: CMC starts near the sinks' gate, and the OTA near its operating point
.ic v(cmc)=0.7
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(cmref)=0.7 v(iref)={vdd-1.1}
.nodeset v(xota.tail)=1.1 v(xota.tail_replica)=1.1 v(xota.foldp)=0.3 v(xota.foldn)=0.3
.nodeset v(xota.fold_cascode)=1 v(xota.sinks_replica)=0.3 v(xota.loads_in)={vdd-1.1}
.nodeset v(xota.loads_cascode)={vdd-1} v(xota.loads_top)={vdd-0.4}

.control
set noaskquit
set num_threads=1
tran 5n 200u

* Output common mode against VCMO over the last period, and in period 10
let common_mode_mv = ((v(outp) + v(outn))/2 - v(vcmo))*1e3
meas tran cm_mean_mv avg common_mode_mv from=190u to=200u
meas tran cm_high_mv max common_mode_mv from=190u to=200u
meas tran cm_low_mv min common_mode_mv from=190u to=200u
meas tran cm_period_10_mv avg common_mode_mv from=90u to=100u
meas tran swing_high_v max v(outp) from=190u to=200u
meas tran swing_low_v min v(outp) from=190u to=200u
meas tran cmc_v avg v(cmc) from=190u to=200u
print cm_mean_mv cm_high_mv cm_low_mv cm_period_10_mv swing_high_v swing_low_v cmc_v

* The row takes both extremes of the last period
let cm_error_mv = cm_high_mv
print cm_error_mv
let cm_error_mv = cm_low_mv
print cm_error_mv
.endc

.end
