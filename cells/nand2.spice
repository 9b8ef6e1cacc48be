* Two-input NAND for phase decoding
.subckt nand2 A B Y VDD VSS

* NMOS stack
XN1 MID A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XN2 Y B MID VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15

* PMOS pair
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15

.ends
