* Pair bench: input offset of the drawn differential pair

* Operating point of the OTA's input stage
* The filter holds both inputs at VCMI. The folding sinks below the drains need about 0.2 V to stay
* saturated at 40 uA, and the folding cascodes' bias puts the folding nodes near 0.3 V.
.param vcmi = 0.45
.param fold = 0.3
.param tail_current = 40u

Vdd vdd 0 {vdd}
Itail vdd tail {tail_current}
Vinn inn 0 {vcmi}
Vdifference inp inn 0
Vdp fold_p dp 0
Vdn fold_n dn 0
Vfold_p fold_p 0 {fold}
Vfold_n fold_n 0 {fold}

* The pair's well on its tail, as in the OTA
Xpair inp inn dp dn tail tail diff_pair

.control
set noaskquit
set num_threads=1

* Sweep the differential input in 50 uV steps; the currents flow from the drains into the meters
dc Vdifference -20m 20m 50u
let imbalance = i(Vdp) - i(Vdn)
meas dc offset_v when imbalance=0
let offset_mv = offset_v*1e3
print offset_mv

* Bias point with the inputs together
op
let tail_v = v(tail)
let drain_current_ua = -i(Vdp)*1e6

* Print the figures
print tail_v
print drain_current_ua
.endc

.end
