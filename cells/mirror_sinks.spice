* Folding sinks of the OTA, 1:4:4, reference drain held by a replica of the folding cascode
.subckt mirror_sinks IN OUTP OUTN CASCODE REPLICA VSS

* Mirror row: units P N N P R P N N P, dummy fingers at both ends
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XR1 REPLICA IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XR2 REPLICA IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XP1 OUTP IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XP2 OUTP IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XP3 OUTP IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XP4 OUTP IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XP5 OUTP IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XP6 OUTP IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XP7 OUTP IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XP8 OUTP IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XN1 OUTN IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XN2 OUTN IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XN3 OUTN IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XN4 OUTN IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XN5 OUTN IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XN6 OUTN IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XN7 OUTN IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XN8 OUTN IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2

* Replica row: two fingers of half a folding cascode's width, at its length and current density;
* dummy fingers shorted to REPLICA
XC1 IN CASCODE REPLICA VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XC2 IN CASCODE REPLICA VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XCD1 REPLICA VSS REPLICA VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XCD2 REPLICA VSS REPLICA VSS sky130_fd_pr__nfet_01v8 W=2 L=1

.ends
