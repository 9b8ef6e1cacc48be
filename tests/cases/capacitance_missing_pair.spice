* Test case: the C_B units have their top plates on VSS, so TOP_B and BOTTOM_B share no capacitance
.subckt small_array TOP_A BOTTOM_A TOP_B BOTTOM_B VSS
XA1 TOP_A BOTTOM_A sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XB1 VSS BOTTOM_B sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XB2 VSS BOTTOM_B sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Cw0 TOP_A TOP_B 59.3f
Cw1 TOP_B VSS 14.9f
.ends small_array
