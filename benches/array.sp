* Array bench: charge ratio C_A/C_B of each drawn array

* Both top plates sit at 0 V in sources that are also the ammeters, as at a virtual ground. The filter
* drives one bottom plate at a time (C_B samples in P1, C_A in P2) while the other is held, so BOTTOM_A
* steps alone and then BOTTOM_B. Each top plate then counts its own capacitor only. The coupling between
* the bottom plates, and from one bottom plate to the other top plate, is carried by the stepping source
* and the other ammeter.

* Bottom-plate bias and step
.param bias = {vdd/2}
.param swing = {vdd/4}

* Step times and windows
.param ramp = 100n
.param step_a = 1u
.param step_b = 3u
.param lead = 500n
.param settle = 1u

* Unit counts
.param units_a = 6
.param units_b = 14

* Arrays, each with nets and measures of its own. ngspice failed to evaluate a param measure that was
* continued on a second line, so each stays on one.

* Array plain
Xplain top_a_plain bottom_a_plain top_b_plain
+ bottom_b_plain 0 cap_array_6_14_plain
Vtop_a_plain top_a_plain 0 0
Vtop_b_plain top_b_plain 0 0
Vbottom_a_plain bottom_a_plain 0
+ pwl(0 {bias} {step_a} {bias} {step_a+ramp} {bias+swing})
Vbottom_b_plain bottom_b_plain 0
+ pwl(0 {bias} {step_b} {bias} {step_b+ramp} {bias+swing})
.meas tran plain_charge_a integ i(Vtop_a_plain)
+ from={step_a-lead} to={step_a+ramp+settle}
.meas tran plain_charge_b integ i(Vtop_b_plain)
+ from={step_b-lead} to={step_b+ramp+settle}
.meas tran plain_ratio_error_pct param='100*((plain_charge_a/plain_charge_b)/(units_a/units_b)-1)'
.meas tran ratio_error_pct param='plain_ratio_error_pct'

* Array symmetric
Xsymmetric top_a_symmetric bottom_a_symmetric top_b_symmetric
+ bottom_b_symmetric 0 cap_array_6_14_symmetric
Vtop_a_symmetric top_a_symmetric 0 0
Vtop_b_symmetric top_b_symmetric 0 0
Vbottom_a_symmetric bottom_a_symmetric 0
+ pwl(0 {bias} {step_a} {bias} {step_a+ramp} {bias+swing})
Vbottom_b_symmetric bottom_b_symmetric 0
+ pwl(0 {bias} {step_b} {bias} {step_b+ramp} {bias+swing})
.meas tran symmetric_charge_a integ i(Vtop_a_symmetric)
+ from={step_a-lead} to={step_a+ramp+settle}
.meas tran symmetric_charge_b integ i(Vtop_b_symmetric)
+ from={step_b-lead} to={step_b+ramp+settle}
.meas tran symmetric_ratio_error_pct param='100*((symmetric_charge_a/symmetric_charge_b)/(units_a/units_b)-1)'
.meas tran ratio_error_pct param='symmetric_ratio_error_pct'

* Array correlated
Xcorrelated top_a_correlated bottom_a_correlated top_b_correlated
+ bottom_b_correlated 0 cap_array_6_14_correlated
Vtop_a_correlated top_a_correlated 0 0
Vtop_b_correlated top_b_correlated 0 0
Vbottom_a_correlated bottom_a_correlated 0
+ pwl(0 {bias} {step_a} {bias} {step_a+ramp} {bias+swing})
Vbottom_b_correlated bottom_b_correlated 0
+ pwl(0 {bias} {step_b} {bias} {step_b+ramp} {bias+swing})
.meas tran correlated_charge_a integ i(Vtop_a_correlated)
+ from={step_a-lead} to={step_a+ramp+settle}
.meas tran correlated_charge_b integ i(Vtop_b_correlated)
+ from={step_b-lead} to={step_b+ramp+settle}
.meas tran correlated_ratio_error_pct param='100*((correlated_charge_a/correlated_charge_b)/(units_a/units_b)-1)'
.meas tran ratio_error_pct param='correlated_ratio_error_pct'

* Array centroid_correlated
Xcentroid_correlated top_a_centroid_correlated bottom_a_centroid_correlated top_b_centroid_correlated
+ bottom_b_centroid_correlated 0 cap_array_6_14_centroid_correlated
Vtop_a_centroid_correlated top_a_centroid_correlated 0 0
Vtop_b_centroid_correlated top_b_centroid_correlated 0 0
Vbottom_a_centroid_correlated bottom_a_centroid_correlated 0
+ pwl(0 {bias} {step_a} {bias} {step_a+ramp} {bias+swing})
Vbottom_b_centroid_correlated bottom_b_centroid_correlated 0
+ pwl(0 {bias} {step_b} {bias} {step_b+ramp} {bias+swing})
.meas tran centroid_correlated_charge_a integ i(Vtop_a_centroid_correlated)
+ from={step_a-lead} to={step_a+ramp+settle}
.meas tran centroid_correlated_charge_b integ i(Vtop_b_centroid_correlated)
+ from={step_b-lead} to={step_b+ramp+settle}
.meas tran centroid_correlated_ratio_error_pct param='100*((centroid_correlated_charge_a/centroid_correlated_charge_b)/(units_a/units_b)-1)'
.meas tran ratio_error_pct param='centroid_correlated_ratio_error_pct'

.tran 1n 5u 0 1n

.end
