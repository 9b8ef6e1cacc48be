* Complementary LVT switch without dummies, for comparison
.subckt switch_complementary_bare A B CLK CLKB VDD VSS

* NMOS fingers
XN1 A CLK B VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15
XN2 B CLK A VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15

* PMOS fingers
XP1 A CLKB B VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35
XP2 B CLKB A VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35

.ends
