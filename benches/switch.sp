* Switch bench: on-resistance and hold step of the switches, held on either side, from the phase driver

* Input levels: nine from 0.3 V to VDD - 0.3 V, then VCMO - 0.15 V and VCMO + 0.15 V
.param step = 0
.param level = {step < 9 ? 0.3 + step*(vdd - 0.6)/8 : (step < 10 ? vdd/2 - 0.15 : vdd/2 + 0.15)}
.param vcmi = 0.45

* Test current for the on-resistance
.param probe = 1u

* Opening edge; the held nodes are sampled 0.1 ns before it and 4 ns after it in the control block
.param edge = 50p
.param open = 1n

Vdd vdd 0 {vdd}
Vlevel in 0 {level}
Vvcmi vcmi_in 0 {vcmi}

* On-resistance: closed switches, gates held, test current out of the far side
Xron in ron_b vdd 0 vdd 0 switch_complementary
Iron ron_b 0 {-probe}
Xnfet_ron vcmi_in nfet_ron_b vdd 0 0 switch_nfet
Infet nfet_ron_b 0 {-probe}

* Decoder input: high while the switch is closed, falling with a 50 ps edge at the opening. Each switch
* has its own NAND2 and phase driver, as in the filter.
Vphase phase 0 pulse({vdd} 0 {open} {edge} {edge} 1 2)

* Complementary switch held on B, then on A
Xb_nand phase vdd b_decoded vdd 0 nand2
Xb_driver b_decoded b_clk b_clkb vdd 0 phase_driver
Xb in b_held b_clk b_clkb vdd 0 switch_complementary
Cb b_held 0 100f
Xa_nand phase vdd a_decoded vdd 0 nand2
Xa_driver a_decoded a_clk a_clkb vdd 0 phase_driver
Xa a_held in a_clk a_clkb vdd 0 switch_complementary
Ca a_held 0 100f

* The same without dummies, held on B, for the datasheet
Xbare_nand phase vdd bare_decoded vdd 0 nand2
Xbare_driver bare_decoded bare_clk bare_clkb vdd 0 phase_driver
Xbare in bare_held bare_clk bare_clkb vdd 0 switch_complementary_bare
Cbare bare_held 0 100f

* NMOS switch at the OTA input common mode, held on B, then on A
Xnb_nand phase vdd nb_decoded vdd 0 nand2
Xnb_driver nb_decoded nb_clk nb_clkb vdd 0 phase_driver
Xnb vcmi_in nb_held nb_clk nb_clkb 0 switch_nfet
Cnb nb_held 0 100f
Xna_nand phase vdd na_decoded vdd 0 nand2
Xna_driver na_decoded na_clk na_clkb vdd 0 phase_driver
Xna na_held vcmi_in na_clk na_clkb 0 switch_nfet
Cna na_held 0 100f

* Reference drive, judged by no row: two of the library's inverters from complementary 50 ps edges
Xreference in reference_held reference_clk reference_clkb vdd 0 switch_complementary
Creference reference_held 0 100f
Xreference_clk off reference_clk vdd 0 inverter
Xreference_clkb on reference_clkb vdd 0 inverter
Von on 0 pulse({vdd} 0 {open} {edge} {edge} 1 2)
Voff off 0 pulse(0 {vdd} {open} {edge} {edge} 1 2)

.control
set noaskquit
set num_threads=1
foreach index 0 1 2 3 4 5 6 7 8 9 10
  alterparam step = $index
  reset
  tran 2p 5n
  let half = v(vdd)[0]/2
  meas tran ron_b_v find v(ron_b) at=0.5n
  meas tran in_v find v(in) at=0.5n
  meas tran nfet_ron_v find v(nfet_ron_b) at=0.5n
  meas tran vcmi_v find v(vcmi_in) at=0.5n
  meas tran b_before find v(b_held) at=0.9n
  meas tran b_after find v(b_held) at=5n
  meas tran a_before find v(a_held) at=0.9n
  meas tran a_after find v(a_held) at=5n
  meas tran bare_before find v(bare_held) at=0.9n
  meas tran bare_after find v(bare_held) at=5n
  meas tran nb_before find v(nb_held) at=0.9n
  meas tran nb_after find v(nb_held) at=5n
  meas tran na_before find v(na_held) at=0.9n
  meas tran na_after find v(na_held) at=5n
  meas tran reference_before find v(reference_held) at=0.9n
  meas tran reference_after find v(reference_held) at=5n

  * Skew of the opening edge: CLKB rising less CLK falling, at VDD/2
  meas tran clk_fall when v(b_clk)=$&half fall=1
  meas tran clkb_rise when v(b_clkb)=$&half rise=1

  let ron = (ron_b_v - in_v)/1e-6/1000
  let pedestal_a = (a_after - a_before)*1000
  let pedestal_b = (b_after - b_before)*1000
  let bare = (bare_after - bare_before)*1000
  let reference = (reference_after - reference_before)*1000
  let nfet_a = (na_after - na_before)*1000
  let nfet_b = (nb_after - nb_before)*1000
  let nfet_ron = (nfet_ron_v - vcmi_v)/1e-6/1000
  let skew = (clkb_rise - clk_fall)*1e12
  echo "switch level $&in_v ron_kohm $&ron pedestal_a_mv $&pedestal_a pedestal_b_mv $&pedestal_b bare_pedestal_mv $&bare reference_pedestal_mv $&reference nfet_pedestal_a_mv $&nfet_a nfet_pedestal_b_mv $&nfet_b nfet_ron_kohm $&nfet_ron skew_ps $&skew"
end
.endc

.end
