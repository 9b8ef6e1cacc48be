* Test case: a plain capacitor that has lost its value
.subckt small_array TOP_A BOTTOM_A TOP_B BOTTOM_B VSS
XA1 TOP_A BOTTOM_A sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XB1 TOP_B BOTTOM_B sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Cw0 TOP_A BOTTOM_A
Cw1 TOP_B BOTTOM_B 1.5e-15
.ends small_array
