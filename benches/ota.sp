* OTA bench: open-loop gain, bandwidth and operating point of the folded-cascode OTA

* Operating point in the filter
* vcmi: the filter holds the OTA inputs there. VCMO = VDD/2 is the output common mode.
* load: each output carries the capacitance of the filter's heaviest phase, about 2 pF.
* swing: with a 0.5 V differential step the allpass peaks at 1.245 times the step, so each output
*   moves about 0.32 V from VCMO; the slope and the secant gain are also taken there (control block).
* beta: OTA1's feedback factor in P3, C_B over C_B, C_A and the pair's input capacitance a side, which
*   the AC sweep measures as the charge that the INP source delivers (control block).
.param vcmi = 0.45
.param iref = 10u
.param load = 2p
.csparam feedback = 1.4p
.csparam sampling = 0.6p

Vdd vdd 0 {vdd}
Vcmi vcmi 0 {vcmi}
Vcmo vcmo 0 {vdd/2}

* IREF drawn out of its pin by an ideal sink, so VDD's current includes it
Iref iref 0 {iref}

* Differential input about VCMI: a DC servo sets it so that the differential output is at target,
* through a 1 GOhm, 1 F low-pass that leaves the loop open above a nanohertz; Vdifference adds the
* AC input on top
.param target = 0
Bservo servo 0 V = 1e4*(target - (v(outp) - v(outn)))
Rservo servo hold 1g
Chold hold 0 1
Vdifference input hold dc 0 ac 1
Einp inp vcmi input 0 0.5
Einn inn vcmi input 0 -0.5

Xota inp inn outp outn cmc cmref vcmi iref vdd 0 ota
Cloadp outp 0 {load}
Cloadn outn 0 {load}

* Ideal common-mode loop: CMC above CMREF by a gain of 100 on the output common mode's error,
* limited to 0.5 V either way so that the solver can't run away
Bcommon cmc 0 V = v(cmref) + 0.5*tanh(200*((v(outp)+v(outn))/2 - v(vcmo)))

* Start inside the operating range: the resistor model and the ideal loop allow far-off solutions
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(cmc)=0.7 v(cmref)=0.7 v(iref)={vdd-1.1}
.nodeset v(xota.tail)=1.1 v(xota.tail_replica)=1.1 v(xota.foldp)=0.3 v(xota.foldn)=0.3
.nodeset v(xota.fold_cascode)=1 v(xota.sinks_replica)=0.3 v(xota.loads_in)={vdd-1.1}
.nodeset v(xota.loads_cascode)={vdd-1} v(xota.loads_top)={vdd-0.4}

.control
set noaskquit
set num_threads=1

* Operating point at VCMO
op
let tail_v = v(xota.tail)
let tail_headroom_v = v(vdd) - v(xota.tail)
let output_cm_v = (v(outp) + v(outn))/2
let idd_ua = -i(Vdd)*1e6
let cmc_v = v(cmc)
let cmc_minus_cmref_mv = (v(cmc) - v(cmref))*1e3
let fold_v = v(xota.foldp)
let sinks_replica_minus_fold_mv = (v(xota.sinks_replica) - v(xota.foldp))*1e3
let loads_headroom_v = v(vdd) - v(xota.loads_top)
let input_offset_mv = v(input)*1e3
let zero_input = v(input)
let zero_output = v(outp) - v(outn)
print tail_v tail_headroom_v output_cm_v idd_ua cmc_v cmc_minus_cmref_mv fold_v loads_headroom_v input_offset_mv
print sinks_replica_minus_fold_mv

* Differential gain, unity-gain frequency and phase margin
ac dec 40 1 1g
let output = v(outp) - v(outn)
meas ac gain_db find vdb(output) at=1
meas ac ugf_hz when vdb(output)=0
meas ac ugf_phase find vp(output) at=ugf_hz
let ugf_mhz = ugf_hz/1e6
let phase_margin_deg = 180 + ugf_phase*180/pi

* Measure the input capacitance a side at the clock frequency, where INP moves by half the input
let input_susceptance = -imag(i(Einp))/(2*pi*frequency*0.5)
meas ac input_cap find input_susceptance at=100k
let input_cap_ff = input_cap*1e15
let beta = feedback/(feedback + sampling + input_cap)
print input_cap_ff beta

* Settling of the heaviest phase at beta, one pole, and the ratio error that the gain leaves
* (finding B4)
let settle_ns = 12e9/(2*pi*beta*ugf_hz)
let gain_error_pct = -50/(beta*10^(gain_db/20))
print gain_db ugf_mhz phase_margin_deg settle_ns gain_error_pct

* Gain at the swing, each output 0.32 V from VCMO, both signs: the slope (AC) and the secant from the
* operating point at VCMO (op1), each printed under its row's name too
alterparam target = 0.64
reset
op
let swing_cmc_minus_cmref_mv = (v(cmc) - v(cmref))*1e3
let swing_secant_high_db = db((v(outp) - v(outn) - op1.zero_output)/(v(input) - op1.zero_input))
let swing_secant_db = swing_secant_high_db
print swing_cmc_minus_cmref_mv swing_secant_high_db swing_secant_db
ac lin 1 1 1
let swing_gain_high_db = db(v(outp) - v(outn))
let swing_gain_db = swing_gain_high_db
print swing_gain_high_db swing_gain_db
alterparam target = -0.64
reset
op
let swing_secant_low_db = db((v(outp) - v(outn) - op1.zero_output)/(v(input) - op1.zero_input))
let swing_secant_db = swing_secant_low_db
print swing_secant_low_db swing_secant_db
ac lin 1 1 1
let swing_gain_low_db = db(v(outp) - v(outn))
let swing_gain_db = swing_gain_low_db
print swing_gain_low_db swing_gain_db
.endc

.end
