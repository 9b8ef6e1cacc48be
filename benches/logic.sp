* Logic bench: propagation delay and input capacitance of the inverter and the NAND2

* Source edges: up at 1 ns, down at 3 ns
.param edge = 50p
.param rise = 1n
.param fall = 3n

Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} {rise} {edge} {edge} {fall-rise-edge} 10n)

* Each gate under test is driven by a library inverter through a 0 V ammeter and loaded by four copies of
* itself on the input under test, their other input at VDD. The driver inverts, so the input under test
* falls at 1 ns (output rising, tpLH) and rises at 3 ns (output falling, tpHL).

* Inverter
Xinverter_driver in inverter_drive vdd 0 inverter
Vinverter_meter inverter_drive inverter_a 0
Xinverter inverter_a inverter_y vdd 0 inverter
Xinverter_load1 inverter_y inverter_load1 vdd 0 inverter
Xinverter_load2 inverter_y inverter_load2 vdd 0 inverter
Xinverter_load3 inverter_y inverter_load3 vdd 0 inverter
Xinverter_load4 inverter_y inverter_load4 vdd 0 inverter

* NAND2 input A, B at VDD
* In cells/nand2.spice XN1 (gate A) is the nfet nearest VSS and XN2 (gate B) the one nearest Y.
Xnand_a_driver in nand_a_drive vdd 0 inverter
Vnand_a_meter nand_a_drive nand_a_a 0
Xnand_a nand_a_a vdd nand_a_y vdd 0 nand2
Xnand_a_load1 nand_a_y vdd nand_a_load1 vdd 0 nand2
Xnand_a_load2 nand_a_y vdd nand_a_load2 vdd 0 nand2
Xnand_a_load3 nand_a_y vdd nand_a_load3 vdd 0 nand2
Xnand_a_load4 nand_a_y vdd nand_a_load4 vdd 0 nand2

* NAND2 input B, A at VDD
Xnand_b_driver in nand_b_drive vdd 0 inverter
Vnand_b_meter nand_b_drive nand_b_b 0
Xnand_b vdd nand_b_b nand_b_y vdd 0 nand2
Xnand_b_load1 vdd nand_b_y nand_b_load1 vdd 0 nand2
Xnand_b_load2 vdd nand_b_y nand_b_load2 vdd 0 nand2
Xnand_b_load3 vdd nand_b_y nand_b_load3 vdd 0 nand2
Xnand_b_load4 vdd nand_b_y nand_b_load4 vdd 0 nand2

.control
set noaskquit

* Simulate on one thread, steps of at most 1 ps
set num_threads=1
tran 0.5p 5n 0 1p

* Take the threshold from the supply
let supply = v(vdd)[0]
let half = supply/2

* Measure delays at VDD/2
meas tran inverter_fall_s trig v(inverter_a) val=$&half rise=1 targ v(inverter_y) val=$&half fall=1
meas tran inverter_rise_s trig v(inverter_a) val=$&half fall=1 targ v(inverter_y) val=$&half rise=1
meas tran nand_a_fall_s trig v(nand_a_a) val=$&half rise=1 targ v(nand_a_y) val=$&half fall=1
meas tran nand_a_rise_s trig v(nand_a_a) val=$&half fall=1 targ v(nand_a_y) val=$&half rise=1
meas tran nand_b_fall_s trig v(nand_b_b) val=$&half rise=1 targ v(nand_b_y) val=$&half fall=1
meas tran nand_b_rise_s trig v(nand_b_b) val=$&half fall=1 targ v(nand_b_y) val=$&half rise=1

* Integrate the charge of the rising input
* The charge holds the channel and depletion charge of the gates, their overlap charge with the Miller
* charge of the falling output, and in the extracted layout the input net's wiring with its coupling to
* Y. The kit's gates draw no DC current (igcmod = igbmod = 0), so the window from 2 ns to 5 ns only has to
* start and end in settled states.
meas tran inverter_charge_c integ i(Vinverter_meter) from=2n to=5n
meas tran nand_a_charge_c integ i(Vnand_a_meter) from=2n to=5n
meas tran nand_b_charge_c integ i(Vnand_b_meter) from=2n to=5n

* Print the figures
let inverter_tphl_ps = inverter_fall_s*1e12
let inverter_tplh_ps = inverter_rise_s*1e12
let nand2_a_tphl_ps = nand_a_fall_s*1e12
let nand2_a_tplh_ps = nand_a_rise_s*1e12
let nand2_b_tphl_ps = nand_b_fall_s*1e12
let nand2_b_tplh_ps = nand_b_rise_s*1e12
let inverter_cin_ff = inverter_charge_c/supply*1e15
let nand2_cin_a_ff = nand_a_charge_c/supply*1e15
let nand2_cin_b_ff = nand_b_charge_c/supply*1e15
echo "inverter_tphl_ps = $&inverter_tphl_ps"
echo "inverter_tplh_ps = $&inverter_tplh_ps"
echo "nand2_a_tphl_ps = $&nand2_a_tphl_ps"
echo "nand2_a_tplh_ps = $&nand2_a_tplh_ps"
echo "nand2_b_tphl_ps = $&nand2_b_tphl_ps"
echo "nand2_b_tplh_ps = $&nand2_b_tplh_ps"
echo "inverter_cin_ff = $&inverter_cin_ff"
echo "nand2_cin_a_ff = $&nand2_cin_a_ff"
echo "nand2_cin_b_ff = $&nand2_cin_b_ff"
.endc

.end
