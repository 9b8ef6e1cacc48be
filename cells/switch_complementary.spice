* Complementary LVT switch with half-size dummies on both sides
.subckt switch_complementary A B CLK CLKB VDD VSS

* NMOS row: dummy A, main, dummy B, main
XN1 A CLKB A VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15
XN2 A CLK B VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15
XN3 B CLKB B VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15
XN4 B CLK A VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15

* PMOS row in the same order, gates on the other phase
XP1 A CLK A VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35
XP2 A CLKB B VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35
XP3 B CLK B VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35
XP4 B CLKB A VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35

.ends
