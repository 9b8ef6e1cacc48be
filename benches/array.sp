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
