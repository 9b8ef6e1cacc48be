* Test case: a small array with MIM units in both plate orders, plain capacitors and resistors
.subckt small_array TOP_A BOTTOM_A TOP_B BOTTOM_B VSS
XA1 TOP_A BOTTOM_A sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XA2 BOTTOM_A TOP_A sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
XB1 TOP_B BOTTOM_B sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=3
XB2 TOP_B BOTTOM_B sky130_fd_pr__cap_mim_m3_1
+ w=10 l=5
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Cw0 TOP_A BOTTOM_A 2.5f
Cw1 BOTTOM_A TOP_A 4e-15
Cw2 BOTTOM_B TOP_B 0.01p
Cw3 TOP_B BOTTOM_B 1.5e-15 $ smaller after larger
Cw4 TOP_A TOP_B 59.3f
Cw5 BOTTOM_A untied_substrate 18e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends small_array
