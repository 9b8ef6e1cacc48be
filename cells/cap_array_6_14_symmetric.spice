* 6/14 MIM array, symmetric arrangement, in a dummy ring
.subckt cap_array_6_14_symmetric TOP_A BOTTOM_A TOP_B BOTTOM_B VSS

* C_A units
XA1 TOP_A BOTTOM_A sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XA2 TOP_A BOTTOM_A sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XA3 TOP_A BOTTOM_A sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XA4 TOP_A BOTTOM_A sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XA5 TOP_A BOTTOM_A sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XA6 TOP_A BOTTOM_A sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* C_B units
XB1 TOP_B BOTTOM_B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XB2 TOP_B BOTTOM_B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XB3 TOP_B BOTTOM_B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XB4 TOP_B BOTTOM_B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XB5 TOP_B BOTTOM_B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XB6 TOP_B BOTTOM_B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XB7 TOP_B BOTTOM_B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XB8 TOP_B BOTTOM_B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XB9 TOP_B BOTTOM_B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XB10 TOP_B BOTTOM_B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XB11 TOP_B BOTTOM_B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XB12 TOP_B BOTTOM_B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XB13 TOP_B BOTTOM_B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XB14 TOP_B BOTTOM_B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* Dummy ring, both plates on VSS
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD2 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD3 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD4 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD5 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD6 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD7 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD8 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD9 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD10 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD11 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD12 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD13 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD14 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD15 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD16 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD17 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD18 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD19 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD20 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD21 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD22 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
.ends
