* NMOS LVT switch with half-size dummies, for virtual-ground nodes
.subckt switch_nfet A B CLK CLKB VSS

* Lower row: dummy A, main, dummy B, main
XN1 A CLKB A VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.15
XN2 A CLK B VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.15
XN3 B CLKB B VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.15
XN4 B CLK A VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.15

* Upper row, the same fingers
XN5 A CLKB A VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.15
XN6 A CLK B VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.15
XN7 B CLKB B VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.15
XN8 B CLK A VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.15

.ends
