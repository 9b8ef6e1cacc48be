* Folded-cascode OTA with LVT input pair and replica-biased tail
* CMC is the common-mode control: an SC network outside the cell drives it near CMREF.
* IREF is drawn out of its pin (10 uA to a sink) and is the tail mirror's reference.
.include diff_pair.spice
.include mirror_tail.spice
.include mirror_sinks.spice
.include mirror_loads.spice
.subckt ota INP INN OUTP OUTN CMC CMREF VCMI IREF VDD VSS

* Input pair, well on its tail; INP's drain folds into the OUTN branch
Xpair INP INN FOLDN FOLDP TAIL TAIL diff_pair

* Tail, 1:4 from IREF, reference drain held by a replica of the pair at VCMI
Xtail IREF TAIL VCMI TAIL_REPLICA VDD mirror_tail

* Folding sinks, 1:4:4 from 5 uA; their gate is the common-mode reference
Xsinks CMREF FOLDP FOLDN FOLD_CASCODE SINKS_REPLICA VSS mirror_sinks

* Common-mode control, a copy of a sink group on each folding node
XMP1 FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMP2 FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMP3 FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMP4 FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMP5 FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMP6 FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMP7 FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMP8 FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMN1 FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMN2 FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMN3 FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMN4 FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMN5 FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMN6 FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMN7 FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMN8 FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2

* Folding cascodes, 4 x 4/1 um a side
XCP1 OUTP FOLD_CASCODE FOLDP VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XCP2 OUTP FOLD_CASCODE FOLDP VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XCP3 OUTP FOLD_CASCODE FOLDP VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XCP4 OUTP FOLD_CASCODE FOLDP VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XCN1 OUTN FOLD_CASCODE FOLDN VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XCN2 OUTN FOLD_CASCODE FOLDN VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XCN3 OUTN FOLD_CASCODE FOLDN VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XCN4 OUTN FOLD_CASCODE FOLDN VSS sky130_fd_pr__nfet_01v8 W=4 L=1

* Cascode loads, 1:2:2 from 10 uA
Xloads LOADS_IN OUTP OUTN LOADS_CASCODE VDD mirror_loads

* Bias: 5 uA pfet fingers off the tail's gate, 2.5 uA nfet fingers off the sinks' gate
* Sinks' reference through RN, whose drop sets the folding nodes' headroom
XBS FOLD_CASCODE IREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XRN FOLD_CASCODE CMREF VSS sky130_fd_pr__res_xhigh_po_0p35 L=9

* Loads' reference, 10 uA
XBL1 LOADS_IN CMREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XBL2 LOADS_IN CMREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XBL3 LOADS_IN CMREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XBL4 LOADS_IN CMREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2

* Loads' cascode gate, 5 uA: a cascode finger under an LVT device in triode, whose drop is the
* headroom of the loads' bottom devices
XBT LOADS_TOP LOADS_CASCODE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1.5
XBC LOADS_CASCODE LOADS_CASCODE LOADS_TOP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
XBK1 LOADS_CASCODE CMREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XBK2 LOADS_CASCODE CMREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2

.ends
