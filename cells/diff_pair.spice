* Common-centroid LVT input pair of the OTA
.subckt diff_pair INP INN DP DN TAIL WELL

* Dummy fingers at both ends, gates and outer diffusion on the well
XD1 WELL WELL TAIL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XD2 TAIL WELL WELL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1

* INP device: units 1, 4, 5 and 8 of the row, two fingers each
XA1 DP INP TAIL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XA2 DP INP TAIL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XA3 DP INP TAIL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XA4 DP INP TAIL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XA5 DP INP TAIL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XA6 DP INP TAIL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XA7 DP INP TAIL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XA8 DP INP TAIL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1

* INN device: units 2, 3, 6 and 7
XB1 DN INN TAIL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XB2 DN INN TAIL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XB3 DN INN TAIL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XB4 DN INN TAIL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XB5 DN INN TAIL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XB6 DN INN TAIL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XB7 DN INN TAIL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XB8 DN INN TAIL WELL sky130_fd_pr__pfet_01v8_lvt W=25 L=1

.ends
