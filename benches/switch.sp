* Switch bench: on-resistance and hold step of the complementary switch over input levels

* Input levels: nine from 0.3 V to VDD - 0.3 V, then VCMO - 0.15 V and VCMO + 0.15 V
.param step = 0
.param level = {step < 9 ? 0.3 + step*(vdd - 0.6)/8 : (step < 10 ? vdd/2 - 0.15 : vdd/2 + 0.15)}
.param vcmi = 0.45

* Test current for the on-resistance
.param probe = 1u

* Opening edge; the held node is sampled at 4 ns and 25 ns in the control block
.param edge = 50p
.param open = 5n

Vdd vdd 0 {vdd}
Vlevel in 0 {level}

* On-resistance: closed switch, gates held, test current out of the far side
Xron in ron_b vdd 0 vdd 0 switch_complementary
Iron ron_b 0 {-probe}

* Hold step: the library's inverters drive the gates from inputs with 50 ps edges
Xhold in held clk clkb vdd 0 switch_complementary
Chold held 0 100f
Xclk off clk vdd 0 inverter
Xclkb on clkb vdd 0 inverter
Von on 0 pulse({vdd} 0 {open} {edge} {edge} 1 2)
Voff off 0 pulse(0 {vdd} {open} {edge} {edge} 1 2)

* The same without dummies, for the datasheet
Xbare in bare_held bare_clk bare_clkb vdd 0 switch_complementary_bare
Cbare bare_held 0 100f
Xbare_clk off bare_clk vdd 0 inverter
Xbare_clkb on bare_clkb vdd 0 inverter

* NMOS switch at the OTA input common mode
Vvcmi vcmi_in 0 {vcmi}
Xnfet vcmi_in nfet_b vdd 0 0 switch_nfet
Infet nfet_b 0 {-probe}

.control
set noaskquit
foreach index 0 1 2 3 4 5 6 7 8 9 10
  alterparam step = $index
  reset
  tran 2p 25n
  meas tran ron_b_v find v(ron_b) at=1n
  meas tran in_v find v(in) at=1n
  meas tran held_before find v(held) at=4n
  meas tran held_after find v(held) at=25n
  meas tran bare_before find v(bare_held) at=4n
  meas tran bare_after find v(bare_held) at=25n
  meas tran nfet_b_v find v(nfet_b) at=1n
  let ron = (ron_b_v - in_v)/1e-6/1000
  let pedestal = (held_after - held_before)*1000
  let bare = (bare_after - bare_before)*1000
  let nfet = (nfet_b_v - 0.45)/1e-6/1000
  echo "switch level $&in_v ron_kohm $&ron pedestal_mv $&pedestal bare_pedestal_mv $&bare nfet_ron_kohm $&nfet"
end
.endc

.end
