* Bias splitter of the filter: one 10 uA IREF into three 10 uA sinks
* IREF is the block's pin: 10 uA drawn out of it flows from VDD through the pfet diode. OUT0 to OUT2 each sink
* 10 uA from an OTA's IREF pin; that current comes from the OTA's own supply.
* The splitter's own 15 uA from VDD: 10 uA through the copy into the sinks' reference, 5 uA through the
* cascode gate's bias diode. VDD carries 25 uA in all, the block's 10 uA included.
* The sinks' reference drain sits at 0.32 to 0.43 V under its cascode, inside the outputs' range: 0.25 V, an
* OTA's IREF pin at ss_1v62_m40c, up to 0.83 V at ff_1v98_125c. Neither end is then far from it.
.subckt bias_splitter IREF OUT0 OUT1 OUT2 VDD VSS

* Pfet row: units C R C R B B R C R C, dummy fingers at both ends
* R is the diode at IREF, 4 x 4/4 um, the W/L of the OTA's tail reference (2 x 4/2 um), so that IREF sits
* near an OTA's IREF pin
XPD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4
XPD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4
XPR1 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4
XPR2 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4
XPR3 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4
XPR4 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4
XPC1 GATE IREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4
XPC2 GATE IREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4
XPC3 GATE IREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4
XPC4 GATE IREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4
XPB1 CASCODE IREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4
XPB2 CASCODE IREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4

* Sink row: units 0 1 2 R R 2 1 0 0 1 2 R R 2 1 0, dummy fingers at both ends
* 8/8 um fingers: the length keeps the output conductance low, and four a sink, W/L = 4, hold the current
* at 0.25 V and 125 C
XND1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8
XND2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8
XNR1 REFERENCE GATE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8
XNR2 REFERENCE GATE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8
XNR3 REFERENCE GATE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8
XNR4 REFERENCE GATE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8
XN01 OUT0 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8
XN02 OUT0 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8
XN03 OUT0 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8
XN04 OUT0 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8
XN11 OUT1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8
XN12 OUT1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8
XN13 OUT1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8
XN14 OUT1 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8
XN21 OUT2 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8
XN22 OUT2 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8
XN23 OUT2 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8
XN24 OUT2 GATE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8

* Cascode row: the reference's cascode, LVT; dummy fingers shorted to REFERENCE
XK1 GATE CASCODE REFERENCE VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
XK2 GATE CASCODE REFERENCE VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
XKD1 REFERENCE VSS REFERENCE VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
XKD2 REFERENCE VSS REFERENCE VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2

* Cascode gate: a narrow regular diode at 5 uA; REFERENCE is its Vgs less the LVT cascode's
XBD CASCODE CASCODE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=10

.ends
