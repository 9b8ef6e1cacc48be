* Cascode loads of the OTA, 1:2:2, wide-swing reference
.subckt mirror_loads IN OUTP OUTN CASCODE VDD

* Bottom row: units P N R N P, dummy fingers at both ends; the reference's gate is IN, above its cascode
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XR1 MIDDLE_IN IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XR2 MIDDLE_IN IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XP1 MIDDLE_OUTP IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XP2 MIDDLE_OUTP IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XP3 MIDDLE_OUTP IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XP4 MIDDLE_OUTP IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XN1 MIDDLE_OUTN IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XN2 MIDDLE_OUTN IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XN3 MIDDLE_OUTN IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XN4 MIDDLE_OUTN IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2

* Cascode row: OUTP, reference and OUTN groups; dummy fingers between groups, and at the ends shorted
* to the end group's middle node
XCD1 MIDDLE_OUTP VDD MIDDLE_OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
XCD2 MIDDLE_OUTP VDD MIDDLE_IN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
XCD3 MIDDLE_IN VDD MIDDLE_OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
XCD4 MIDDLE_OUTN VDD MIDDLE_OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
XCR1 IN CASCODE MIDDLE_IN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
XCR2 IN CASCODE MIDDLE_IN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
XCP1 OUTP CASCODE MIDDLE_OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
XCP2 OUTP CASCODE MIDDLE_OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
XCP3 OUTP CASCODE MIDDLE_OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
XCP4 OUTP CASCODE MIDDLE_OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
XCN1 OUTN CASCODE MIDDLE_OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
XCN2 OUTN CASCODE MIDDLE_OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
XCN3 OUTN CASCODE MIDDLE_OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
XCN4 OUTN CASCODE MIDDLE_OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5

.ends
