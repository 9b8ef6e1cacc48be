* Tail mirror of the OTA, 1:4, reference drain held by a replica of the input pair
.subckt mirror_tail IN OUT VCMI REPLICA VDD

* Mirror row: output, output, reference, output, output units, dummy fingers at both ends
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XR1 REPLICA IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XR2 REPLICA IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XO1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XO2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XO3 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XO4 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XO5 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XO6 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XO7 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XO8 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2

* Replica row: half the pair's fingers at half its current, in its own well on its source
XP1 IN VCMI REPLICA REPLICA sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XP2 IN VCMI REPLICA REPLICA sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XP3 IN VCMI REPLICA REPLICA sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XP4 IN VCMI REPLICA REPLICA sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XPD1 REPLICA REPLICA REPLICA REPLICA sky130_fd_pr__pfet_01v8_lvt W=25 L=1
XPD2 REPLICA REPLICA REPLICA REPLICA sky130_fd_pr__pfet_01v8_lvt W=25 L=1

.ends
