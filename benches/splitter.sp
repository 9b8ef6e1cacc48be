* Splitter bench: each output of the bias splitter against the block's 10 uA IREF

* Operating point in the filter
* The block's IREF is drawn out of its pin by an ideal 10 uA sink, as the filter's testbench draws it.
* OUT0 and OUT1 each feed an OTA's IREF pin, the diode of its tail mirror, which sets their voltage. Each OTA
*   is biased as in benches/ota.sp: inputs about vcmi, outputs held at VCMO = VDD/2 by an ideal common-mode
*   loop, and the differential output held at 0 V by an ideal servo on the differential input.
* OUT2 is held at low, where an OTA's IREF pin sits at ss_1v62_m40c, so that every corner measures it.
* The OTAs run from their own supply, so that VDD's current is the splitter's: the sink's 10 uA and the
*   splitter's own branches.
.param vcmi = 0.45
.param iref = 10u
.param low = 0.25

Vdd vdd 0 {vdd}
Vloads loads 0 {vdd}
Vcmi vcmi 0 {vcmi}
Vcmo vcmo 0 {vdd/2}
Iref iref 0 {iref}

Xsplitter iref out0 out1 out2 vdd 0 bias_splitter

* OTAs on OUT0 and OUT1, each meter carrying the output's current from the OTA's IREF into the splitter
Xota0 inp0 inn0 outp0 outn0 cmc0 cmref0 vcmi iref0 loads 0 ota
Vout0_meter iref0 out0 0
Bservo0 input0 0 V = -1e4*(v(outp0) - v(outn0))
Einp0 inp0 vcmi input0 0 0.5
Einn0 inn0 vcmi input0 0 -0.5
Bcommon0 cmc0 0 V = v(cmref0) + 0.5*tanh(200*((v(outp0)+v(outn0))/2 - v(vcmo)))

Xota1 inp1 inn1 outp1 outn1 cmc1 cmref1 vcmi iref1 loads 0 ota
Vout1_meter iref1 out1 0
Bservo1 input1 0 V = -1e4*(v(outp1) - v(outn1))
Einp1 inp1 vcmi input1 0 0.5
Einn1 inn1 vcmi input1 0 -0.5
Bcommon1 cmc1 0 V = v(cmref1) + 0.5*tanh(200*((v(outp1)+v(outn1))/2 - v(vcmo)))

* OUT2 held at the lowest IREF pin voltage
Vout2 out2 0 {low}

* Start inside the operating range: with IREF ideal, the solver can otherwise settle with a reference node
* driven far below ground, and the OTAs' resistor model and ideal loops allow far-off solutions
.nodeset v(iref)={vdd-1} v(xsplitter.gate)=0.7 v(xsplitter.cascode)=1 v(xsplitter.reference)=0.4
.nodeset v(outp0)={vdd/2} v(outn0)={vdd/2} v(cmc0)=0.7 v(cmref0)=0.7 v(iref0)={vdd-1.1}
.nodeset v(xota0.tail)=1.1 v(xota0.tail_replica)=1.1 v(xota0.foldp)=0.3 v(xota0.foldn)=0.3
.nodeset v(xota0.fold_cascode)=1 v(xota0.sinks_replica)=0.3 v(xota0.loads_in)={vdd-1.1}
.nodeset v(xota0.loads_cascode)={vdd-1} v(xota0.loads_top)={vdd-0.4}
.nodeset v(outp1)={vdd/2} v(outn1)={vdd/2} v(cmc1)=0.7 v(cmref1)=0.7 v(iref1)={vdd-1.1}
.nodeset v(xota1.tail)=1.1 v(xota1.tail_replica)=1.1 v(xota1.foldp)=0.3 v(xota1.foldn)=0.3
.nodeset v(xota1.fold_cascode)=1 v(xota1.sinks_replica)=0.3 v(xota1.loads_in)={vdd-1.1}
.nodeset v(xota1.loads_cascode)={vdd-1} v(xota1.loads_top)={vdd-0.4}

.control
set noaskquit
set num_threads=1
op

* Take each output current in the sense that it flows, into the splitter
let reference = 10e-6
let out0_current = i(Vout0_meter)
let out1_current = i(Vout1_meter)
let out2_current = -i(Vout2)
let out0_ua = out0_current*1e6
let out1_ua = out1_current*1e6
let out2_ua = out2_current*1e6

* Errors against the block's IREF
let out0_error_pct = (out0_current/reference - 1)*100
let out1_error_pct = (out1_current/reference - 1)*100
let out2_error_pct = (out2_current/reference - 1)*100

* Operating point
let out0_v = v(out0)
let out1_v = v(out1)
let out2_v = v(out2)
let iref_v = v(iref)
let reference_v = v(xsplitter.reference)
let gate_v = v(xsplitter.gate)
let cascode_v = v(xsplitter.cascode)
let idd_ua = -i(Vdd)*1e6

* Print the figures, then the highest and the lowest error as error_pct, both judged by the row
print out0_error_pct out1_error_pct out2_error_pct out0_ua out1_ua out2_ua
print out0_v out1_v out2_v iref_v reference_v gate_v cascode_v idd_ua
let errors = vector(3)
let errors[0] = out0_error_pct
let errors[1] = out1_error_pct
let errors[2] = out2_error_pct
let error_pct = vecmax(errors)
print error_pct
let error_pct = vecmin(errors)
print error_pct
.endc

.end
