* Phase driver: CLK and CLKB from one logic input with matched delays
.subckt phase_driver A CLK CLKB VDD VSS

* First and second inverters, A to W1 to W2
XN1 W1 A VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XN2 W1 A VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XP1 W1 A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XP2 W1 A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XN3 W2 W1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XN4 W2 W1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XP3 W2 W1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XP4 W2 W1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15

* Input inverter, W2 to X
XN5 X W2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XN6 X W2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XN7 X W2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XN8 X W2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XP5 X W2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XP6 X W2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XP7 X W2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XP8 X W2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15

* CLK path: inverter, X to Y
XN9 Y X VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
XN10 Y X VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
XN11 Y X VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
XN12 Y X VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
XP9 Y X VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15
XP10 Y X VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15
XP11 Y X VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15
XP12 Y X VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15

* CLKB path: pass gate held on, X to Z
XN13 X VDD Z VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15
XN14 Z VDD X VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15
XP13 X VSS Z VDD sky130_fd_pr__pfet_01v8 W=1.4 L=0.15
XP14 Z VSS X VDD sky130_fd_pr__pfet_01v8 W=1.4 L=0.15

* CLK output, falling through 8 um of nfet when the switch opens
XN15 CLK Y VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15
XN16 CLK Y VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15
XP15 CLK Y VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XP16 CLK Y VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15

* CLKB output, rising through 8 um of pfet when the switch opens
XN17 CLKB Z VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XN18 CLKB Z VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XP17 CLKB Z VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XP18 CLKB Z VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15

.ends
