* Inverter for switch drivers
.subckt inverter A Y VDD VSS

* Two NMOS fingers
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XN2 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15

* Two PMOS fingers
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
XP2 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15

.ends
