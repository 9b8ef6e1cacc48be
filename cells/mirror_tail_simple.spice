* Simple tail mirror, 1:4, the tail's units without the replica
.subckt mirror_tail_simple IN OUT VDD

* Output, output, reference, output, output units, dummy fingers at both ends
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XR1 IN IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XR2 IN IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XO1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XO2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XO3 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XO4 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XO5 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XO6 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XO7 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XO8 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2

.ends
