* Mirror bench: output over input current of each mirror at its operating point, against its drawn ratio

* Operating points in the OTA
* vcmi: the filter holds the OTA inputs there.
* fold: the folding nodes, where the pair's drains meet the sinks. The tail's output is the pair's
*   common source, so each tail mirror feeds a drawn pair with both gates at vcmi and its drains at
*   fold; the tail voltage that the pair takes is printed.
* The sinks run as in the OTA: 5 uA into the folding cascodes' gate flows through the OTA's RN into IN,
*   and each output is a folding node under the OTA's folding cascode of 4 x 4/1 um, its drain at VDD/2.
*   In the OTA the pair's 20 uA into each folding node and the common-mode control's 20 uA out of it
*   cancel, so the cascode carries the sink's own 20 uA. The folding node is printed at each corner.
* The loads' outputs are the OTA outputs at VDD/2.
* cascode_drop: VDD less the loads' cascode gate, from a source, so that the loads are judged apart from
*   the OTA's cascode bias; 1.25 V keeps the bottom devices and the cascodes saturated at every corner.
.param vcmi = 0.45
.param fold = 0.3
.param iref = 10u
.param sinks_reference = 5u
.param cascode_drop = 1.25

Vdd vdd 0 {vdd}
Vcmi vcmi 0 {vcmi}

* Tail, replica-biased: IREF drawn out of IN by an ideal source
Itail_reference tail_in 0 {iref}
Xtail tail_in tail_out vcmi tail_replica vdd mirror_tail
Vtail_meter tail_out tail 0
Xtail_pair vcmi vcmi tail_dp tail_dn tail tail diff_pair
Vtail_dp tail_dp 0 {fold}
Vtail_dn tail_dn 0 {fold}

* Tail, simple: the same units without the replica, into its own pair
Isimple_reference simple_in 0 {iref}
Xsimple simple_in simple_out vdd mirror_tail_simple
Vsimple_meter simple_out simple 0
Xsimple_pair vcmi vcmi simple_dp simple_dn simple simple diff_pair
Vsimple_dp simple_dp 0 {fold}
Vsimple_dn simple_dn 0 {fold}

* Folding sinks: the OTA's sinks' reference through RN into IN, each output under a folding cascode
Isinks_reference vdd sinks_cascode {sinks_reference}
XRN sinks_cascode sinks_in 0 sky130_fd_pr__res_xhigh_po_0p35 L=9
Xsinks sinks_in sinks_p sinks_n sinks_cascode sinks_replica 0 mirror_sinks
Vsinks_p_meter fold_p sinks_p 0
Vsinks_n_meter fold_n sinks_n 0
Voutput output 0 {vdd/2}
XCP1 output sinks_cascode fold_p 0 sky130_fd_pr__nfet_01v8 W=4 L=1
XCP2 output sinks_cascode fold_p 0 sky130_fd_pr__nfet_01v8 W=4 L=1
XCP3 output sinks_cascode fold_p 0 sky130_fd_pr__nfet_01v8 W=4 L=1
XCP4 output sinks_cascode fold_p 0 sky130_fd_pr__nfet_01v8 W=4 L=1
XCN1 output sinks_cascode fold_n 0 sky130_fd_pr__nfet_01v8 W=4 L=1
XCN2 output sinks_cascode fold_n 0 sky130_fd_pr__nfet_01v8 W=4 L=1
XCN3 output sinks_cascode fold_n 0 sky130_fd_pr__nfet_01v8 W=4 L=1
XCN4 output sinks_cascode fold_n 0 sky130_fd_pr__nfet_01v8 W=4 L=1

* Cascode loads: IREF drawn out of IN, outputs held at VDD/2
Iloads_reference loads_in 0 {iref}
Xloads loads_in loads_p loads_n loads_cascode vdd mirror_loads
Vloads_p loads_p 0 {vdd/2}
Vloads_n loads_n 0 {vdd/2}
Vloads_cascode loads_cascode 0 {vdd-cascode_drop}

* Start the reference nodes inside their range: with IREF ideal, the solver can otherwise settle with
* a reference node driven far below ground
.nodeset v(tail_in)={vdd-1} v(simple_in)={vdd-1} v(loads_in)={vdd-1} v(sinks_in)=0.7 v(sinks_cascode)=1

.control
set noaskquit
set num_threads=1
op

* Take each output current in the sense that it flows
let reference = 10e-6
let sinks_reference = 5e-6
let tail_current = i(Vtail_meter)
let simple_current = i(Vsimple_meter)
let sinks_p_current = i(Vsinks_p_meter)
let sinks_n_current = i(Vsinks_n_meter)
let loads_p_current = i(Vloads_p)
let loads_n_current = i(Vloads_n)

* Errors against the drawn ratios: tail 1:4, sinks 1:4:4, loads 1:2:2
let tail_error_pct = (tail_current/(4*reference) - 1)*100
let simple_error_pct = (simple_current/(4*reference) - 1)*100
let sinks_p_error_pct = (sinks_p_current/(4*sinks_reference) - 1)*100
let sinks_n_error_pct = (sinks_n_current/(4*sinks_reference) - 1)*100
let loads_p_error_pct = (loads_p_current/(2*reference) - 1)*100
let loads_n_error_pct = (loads_n_current/(2*reference) - 1)*100

* Operating points
let tail_v = v(tail)
let tail_across_v = v(vdd) - v(tail)
let replica_minus_tail_mv = (v(tail_replica) - v(tail))*1e3
let tail_in_v = v(tail_in)
let simple_tail_v = v(simple)
let simple_in_v = v(simple_in)
let sinks_in_v = v(sinks_in)
let sinks_cascode_v = v(sinks_cascode)
let fold_v = v(fold_p)
let sinks_replica_minus_fold_mv = (v(sinks_replica) - v(fold_p))*1e3
let loads_in_v = v(loads_in)

* Print the figures, each mirror's error under its own name and again as error_pct
print tail_error_pct simple_error_pct sinks_p_error_pct sinks_n_error_pct loads_p_error_pct loads_n_error_pct
let error_pct = tail_error_pct
print error_pct
let error_pct = simple_error_pct
print error_pct
let error_pct = sinks_p_error_pct
print error_pct
let error_pct = sinks_n_error_pct
print error_pct
let error_pct = loads_p_error_pct
print error_pct
let error_pct = loads_n_error_pct
print error_pct
print tail_v tail_across_v replica_minus_tail_mv tail_in_v simple_tail_v simple_in_v sinks_in_v fold_v
print sinks_replica_minus_fold_mv sinks_cascode_v loads_in_v
.endc

.end
