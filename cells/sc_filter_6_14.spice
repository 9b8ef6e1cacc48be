* 6/14 capacitor-ratio filter, centroid-correlated arrays
* written by: build/venv/bin/python -m midac filter --arrangement centroid_correlated --out cells/sc_filter_6_14.spice
.include ota.spice
.include cmfb.spice
.include bias_splitter.spice
.include switch_complementary.spice
.include switch_nfet.spice
.include phase_driver.spice
.include nand2.spice
.include inverter.spice
.include cap_array_6_14_centroid_correlated.spice
.subckt sc_filter_6_14 INP INN OUTP OUTN VCMO VCMI IREF P1 P2 P3 P4 P1E P2E P3E P4E EVEN ODD RST VDD VSS

* OTAs: x nodes of half P on INN, so OUTP falls as X P rises
XOTA0 X0N X0P O0P O0N CMC0 CMREF0 VCMI IREF0 VDD VSS ota
XOTA1 X1N X1P O1P O1N CMC1 CMREF1 VCMI IREF1 VDD VSS ota
XOTA2 X2N X2P OUTP OUTN CMC2 CMREF2 VCMI IREF2 VDD VSS ota

* Common-mode feedback, refreshed in P4 and P1, sensing in P2 and P3
XCMFB0 O0P O0N CMC0 CMREF0 VCMO SENSE_CLK SENSE_CLKB REFRESH_CLK REFRESH_CLKB VDD VSS cmfb
XCMFB1 O1P O1N CMC1 CMREF1 VCMO SENSE_CLK SENSE_CLKB REFRESH_CLK REFRESH_CLKB VDD VSS cmfb
XCMFB2 OUTP OUTN CMC2 CMREF2 VCMO SENSE_CLK SENSE_CLKB REFRESH_CLK REFRESH_CLKB VDD VSS cmfb

* Bias: 10 uA for each OTA from the block's IREF
XBIAS IREF IREF0 IREF1 IREF2 VDD VSS bias_splitter

* Hold capacitor H0, half P
XCH0P_1 H0TP H0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0P_2 H0TP H0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0P_3 H0TP H0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0P_4 H0TP H0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0P_5 H0TP H0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0P_6 H0TP H0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0P_7 H0TP H0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0P_8 H0TP H0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0P_9 H0TP H0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0P_10 H0TP H0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XH0P_BOTTOM H0BP O0P EVEN_CLK EVEN_CLKB VDD VSS switch_complementary
XH0P_TOP H0TP X0P EVEN_CLK EVEN_CLKB VSS switch_nfet
XH0P_SAMPLE H0BP INP HOLD0_SAMPLE_CLK HOLD0_SAMPLE_CLKB VDD VSS switch_complementary
XH0P_SAMPLE_TOP H0TP VCMI HOLD0_TOP_CLK HOLD0_TOP_CLKB VSS switch_nfet
XH0P_RESET H0BP VCMO RST_CLK RST_CLKB VDD VSS switch_complementary
XH0P_RESET_TOP H0TP VCMI RST_CLK RST_CLKB VSS switch_nfet

* Hold capacitor H1, half P
XCH1P_1 H1TP H1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1P_2 H1TP H1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1P_3 H1TP H1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1P_4 H1TP H1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1P_5 H1TP H1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1P_6 H1TP H1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1P_7 H1TP H1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1P_8 H1TP H1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1P_9 H1TP H1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1P_10 H1TP H1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XH1P_BOTTOM H1BP O0P ODD_CLK ODD_CLKB VDD VSS switch_complementary
XH1P_TOP H1TP X0P ODD_CLK ODD_CLKB VSS switch_nfet
XH1P_SAMPLE H1BP INP HOLD1_SAMPLE_CLK HOLD1_SAMPLE_CLKB VDD VSS switch_complementary
XH1P_SAMPLE_TOP H1TP VCMI HOLD1_TOP_CLK HOLD1_TOP_CLKB VSS switch_nfet
XH1P_RESET H1BP VCMO RST_CLK RST_CLKB VDD VSS switch_complementary
XH1P_RESET_TOP H1TP VCMI RST_CLK RST_CLKB VSS switch_nfet

* Storage SU0, half P
XCSU0P_1 SU0TP SU0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0P_2 SU0TP SU0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0P_3 SU0TP SU0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0P_4 SU0TP SU0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0P_5 SU0TP SU0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0P_6 SU0TP SU0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0P_7 SU0TP SU0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0P_8 SU0TP SU0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0P_9 SU0TP SU0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0P_10 SU0TP SU0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XSU0P_READ SU0BP O1P P1_EVEN_CLK P1_EVEN_CLKB VDD VSS switch_complementary
XSU0P_READ_TOP SU0TP X1P P1_EVEN_CLK P1_EVEN_CLKB VSS switch_nfet
XSU0P_LOAD SU0BP O0N P4_EVEN_CLK P4_EVEN_CLKB VDD VSS switch_complementary
XSU0P_LOAD_TOP SU0TP VCMI P4E_EVEN_CLK P4E_EVEN_CLKB VSS switch_nfet
XSU0P_RESET SU0BP VCMO RST_CLK RST_CLKB VDD VSS switch_complementary
XSU0P_RESET_TOP SU0TP VCMI RST_CLK RST_CLKB VSS switch_nfet

* Storage SU1, half P
XCSU1P_1 SU1TP SU1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1P_2 SU1TP SU1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1P_3 SU1TP SU1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1P_4 SU1TP SU1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1P_5 SU1TP SU1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1P_6 SU1TP SU1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1P_7 SU1TP SU1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1P_8 SU1TP SU1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1P_9 SU1TP SU1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1P_10 SU1TP SU1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XSU1P_READ SU1BP O1P P1_ODD_CLK P1_ODD_CLKB VDD VSS switch_complementary
XSU1P_READ_TOP SU1TP X1P P1_ODD_CLK P1_ODD_CLKB VSS switch_nfet
XSU1P_LOAD SU1BP O0N P4_ODD_CLK P4_ODD_CLKB VDD VSS switch_complementary
XSU1P_LOAD_TOP SU1TP VCMI P4E_ODD_CLK P4E_ODD_CLKB VSS switch_nfet
XSU1P_RESET SU1BP VCMO RST_CLK RST_CLKB VDD VSS switch_complementary
XSU1P_RESET_TOP SU1TP VCMI RST_CLK RST_CLKB VSS switch_nfet

* Storage SY0, half P
XCSY0P_1 SY0TP SY0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0P_2 SY0TP SY0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0P_3 SY0TP SY0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0P_4 SY0TP SY0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0P_5 SY0TP SY0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0P_6 SY0TP SY0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0P_7 SY0TP SY0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0P_8 SY0TP SY0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0P_9 SY0TP SY0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0P_10 SY0TP SY0BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XSY0P_READ SY0BP O1P P2_EVEN_CLK P2_EVEN_CLKB VDD VSS switch_complementary
XSY0P_READ_TOP SY0TP X1P P2_EVEN_CLK P2_EVEN_CLKB VSS switch_nfet
XSY0P_LOAD SY0BP O1N P4_EVEN_CLK P4_EVEN_CLKB VDD VSS switch_complementary
XSY0P_LOAD_TOP SY0TP VCMI P4E_EVEN_CLK P4E_EVEN_CLKB VSS switch_nfet
XSY0P_RESET SY0BP VCMO RST_CLK RST_CLKB VDD VSS switch_complementary
XSY0P_RESET_TOP SY0TP VCMI RST_CLK RST_CLKB VSS switch_nfet

* Storage SY1, half P
XCSY1P_1 SY1TP SY1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1P_2 SY1TP SY1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1P_3 SY1TP SY1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1P_4 SY1TP SY1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1P_5 SY1TP SY1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1P_6 SY1TP SY1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1P_7 SY1TP SY1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1P_8 SY1TP SY1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1P_9 SY1TP SY1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1P_10 SY1TP SY1BP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XSY1P_READ SY1BP O1P P2_ODD_CLK P2_ODD_CLKB VDD VSS switch_complementary
XSY1P_READ_TOP SY1TP X1P P2_ODD_CLK P2_ODD_CLKB VSS switch_nfet
XSY1P_LOAD SY1BP O1N P4_ODD_CLK P4_ODD_CLKB VDD VSS switch_complementary
XSY1P_LOAD_TOP SY1TP VCMI P4E_ODD_CLK P4E_ODD_CLKB VSS switch_nfet
XSY1P_RESET SY1BP VCMO RST_CLK RST_CLKB VDD VSS switch_complementary
XSY1P_RESET_TOP SY1TP VCMI RST_CLK RST_CLKB VSS switch_nfet

* 6/14 array, half P
XARRAYP TOP_AP BOTTOM_AP TOP_BP BOTTOM_BP VSS cap_array_6_14_centroid_correlated
XBP_SAMPLE BOTTOM_BP O1P P1_CLK P1_CLKB VDD VSS switch_complementary
XBP_SAMPLE_TOP TOP_BP VCMI P1E_CLK P1E_CLKB VSS switch_nfet
XBP_FEEDBACK BOTTOM_BP O1P P34_CLK P34_CLKB VDD VSS switch_complementary
XBP_FEEDBACK_TOP TOP_BP X1P P34_CLK P34_CLKB VSS switch_nfet
XAP_SAMPLE BOTTOM_AP O1P P2_CLK P2_CLKB VDD VSS switch_complementary
XAP_SAMPLE_TOP TOP_AP VCMI P2E_CLK P2E_CLKB VSS switch_nfet
XAP_INPUT BOTTOM_AP O0P P34_CLK P34_CLKB VDD VSS switch_complementary
XAP_INPUT_TOP TOP_AP X1P P34_CLK P34_CLKB VSS switch_nfet

* Adder, half P
XCUP_1 UTP UBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUP_2 UTP UBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUP_3 UTP UBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUP_4 UTP UBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUP_5 UTP UBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUP_6 UTP UBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUP_7 UTP UBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUP_8 UTP UBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUP_9 UTP UBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUP_10 UTP UBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XUP_SAMPLE UBP O1N P1_CLK P1_CLKB VDD VSS switch_complementary
XUP_SAMPLE_TOP UTP VCMI P1E_CLK P1E_CLKB VSS switch_nfet
XUP_BOTTOM UBP OUTP P23_CLK P23_CLKB VDD VSS switch_complementary
XUP_TOP UTP X2P P23_CLK P23_CLKB VSS switch_nfet
XCYP_1 YTP YBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYP_2 YTP YBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYP_3 YTP YBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYP_4 YTP YBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYP_5 YTP YBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYP_6 YTP YBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYP_7 YTP YBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYP_8 YTP YBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYP_9 YTP YBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYP_10 YTP YBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XYP_SAMPLE YBP O1N P4_CLK P4_CLKB VDD VSS switch_complementary
XYP_SAMPLE_TOP YTP VCMI P4E_CLK P4E_CLKB VSS switch_nfet
XYP_BOTTOM YBP OUTP P23_CLK P23_CLKB VDD VSS switch_complementary
XYP_TOP YTP X2P P23_CLK P23_CLKB VSS switch_nfet
XRESETP X2P VCMI ADDER_RESET_CLK ADDER_RESET_CLKB VSS switch_nfet

* Hold capacitor H0, half N
XCH0N_1 H0TN H0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0N_2 H0TN H0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0N_3 H0TN H0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0N_4 H0TN H0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0N_5 H0TN H0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0N_6 H0TN H0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0N_7 H0TN H0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0N_8 H0TN H0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0N_9 H0TN H0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH0N_10 H0TN H0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XH0N_BOTTOM H0BN O0N EVEN_CLK EVEN_CLKB VDD VSS switch_complementary
XH0N_TOP H0TN X0N EVEN_CLK EVEN_CLKB VSS switch_nfet
XH0N_SAMPLE H0BN INN HOLD0_SAMPLE_CLK HOLD0_SAMPLE_CLKB VDD VSS switch_complementary
XH0N_SAMPLE_TOP H0TN VCMI HOLD0_TOP_CLK HOLD0_TOP_CLKB VSS switch_nfet
XH0N_RESET H0BN VCMO RST_CLK RST_CLKB VDD VSS switch_complementary
XH0N_RESET_TOP H0TN VCMI RST_CLK RST_CLKB VSS switch_nfet

* Hold capacitor H1, half N
XCH1N_1 H1TN H1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1N_2 H1TN H1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1N_3 H1TN H1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1N_4 H1TN H1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1N_5 H1TN H1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1N_6 H1TN H1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1N_7 H1TN H1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1N_8 H1TN H1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1N_9 H1TN H1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCH1N_10 H1TN H1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XH1N_BOTTOM H1BN O0N ODD_CLK ODD_CLKB VDD VSS switch_complementary
XH1N_TOP H1TN X0N ODD_CLK ODD_CLKB VSS switch_nfet
XH1N_SAMPLE H1BN INN HOLD1_SAMPLE_CLK HOLD1_SAMPLE_CLKB VDD VSS switch_complementary
XH1N_SAMPLE_TOP H1TN VCMI HOLD1_TOP_CLK HOLD1_TOP_CLKB VSS switch_nfet
XH1N_RESET H1BN VCMO RST_CLK RST_CLKB VDD VSS switch_complementary
XH1N_RESET_TOP H1TN VCMI RST_CLK RST_CLKB VSS switch_nfet

* Storage SU0, half N
XCSU0N_1 SU0TN SU0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0N_2 SU0TN SU0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0N_3 SU0TN SU0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0N_4 SU0TN SU0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0N_5 SU0TN SU0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0N_6 SU0TN SU0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0N_7 SU0TN SU0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0N_8 SU0TN SU0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0N_9 SU0TN SU0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU0N_10 SU0TN SU0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XSU0N_READ SU0BN O1N P1_EVEN_CLK P1_EVEN_CLKB VDD VSS switch_complementary
XSU0N_READ_TOP SU0TN X1N P1_EVEN_CLK P1_EVEN_CLKB VSS switch_nfet
XSU0N_LOAD SU0BN O0P P4_EVEN_CLK P4_EVEN_CLKB VDD VSS switch_complementary
XSU0N_LOAD_TOP SU0TN VCMI P4E_EVEN_CLK P4E_EVEN_CLKB VSS switch_nfet
XSU0N_RESET SU0BN VCMO RST_CLK RST_CLKB VDD VSS switch_complementary
XSU0N_RESET_TOP SU0TN VCMI RST_CLK RST_CLKB VSS switch_nfet

* Storage SU1, half N
XCSU1N_1 SU1TN SU1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1N_2 SU1TN SU1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1N_3 SU1TN SU1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1N_4 SU1TN SU1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1N_5 SU1TN SU1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1N_6 SU1TN SU1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1N_7 SU1TN SU1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1N_8 SU1TN SU1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1N_9 SU1TN SU1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSU1N_10 SU1TN SU1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XSU1N_READ SU1BN O1N P1_ODD_CLK P1_ODD_CLKB VDD VSS switch_complementary
XSU1N_READ_TOP SU1TN X1N P1_ODD_CLK P1_ODD_CLKB VSS switch_nfet
XSU1N_LOAD SU1BN O0P P4_ODD_CLK P4_ODD_CLKB VDD VSS switch_complementary
XSU1N_LOAD_TOP SU1TN VCMI P4E_ODD_CLK P4E_ODD_CLKB VSS switch_nfet
XSU1N_RESET SU1BN VCMO RST_CLK RST_CLKB VDD VSS switch_complementary
XSU1N_RESET_TOP SU1TN VCMI RST_CLK RST_CLKB VSS switch_nfet

* Storage SY0, half N
XCSY0N_1 SY0TN SY0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0N_2 SY0TN SY0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0N_3 SY0TN SY0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0N_4 SY0TN SY0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0N_5 SY0TN SY0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0N_6 SY0TN SY0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0N_7 SY0TN SY0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0N_8 SY0TN SY0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0N_9 SY0TN SY0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY0N_10 SY0TN SY0BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XSY0N_READ SY0BN O1N P2_EVEN_CLK P2_EVEN_CLKB VDD VSS switch_complementary
XSY0N_READ_TOP SY0TN X1N P2_EVEN_CLK P2_EVEN_CLKB VSS switch_nfet
XSY0N_LOAD SY0BN O1P P4_EVEN_CLK P4_EVEN_CLKB VDD VSS switch_complementary
XSY0N_LOAD_TOP SY0TN VCMI P4E_EVEN_CLK P4E_EVEN_CLKB VSS switch_nfet
XSY0N_RESET SY0BN VCMO RST_CLK RST_CLKB VDD VSS switch_complementary
XSY0N_RESET_TOP SY0TN VCMI RST_CLK RST_CLKB VSS switch_nfet

* Storage SY1, half N
XCSY1N_1 SY1TN SY1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1N_2 SY1TN SY1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1N_3 SY1TN SY1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1N_4 SY1TN SY1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1N_5 SY1TN SY1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1N_6 SY1TN SY1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1N_7 SY1TN SY1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1N_8 SY1TN SY1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1N_9 SY1TN SY1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSY1N_10 SY1TN SY1BN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XSY1N_READ SY1BN O1N P2_ODD_CLK P2_ODD_CLKB VDD VSS switch_complementary
XSY1N_READ_TOP SY1TN X1N P2_ODD_CLK P2_ODD_CLKB VSS switch_nfet
XSY1N_LOAD SY1BN O1P P4_ODD_CLK P4_ODD_CLKB VDD VSS switch_complementary
XSY1N_LOAD_TOP SY1TN VCMI P4E_ODD_CLK P4E_ODD_CLKB VSS switch_nfet
XSY1N_RESET SY1BN VCMO RST_CLK RST_CLKB VDD VSS switch_complementary
XSY1N_RESET_TOP SY1TN VCMI RST_CLK RST_CLKB VSS switch_nfet

* 6/14 array, half N
XARRAYN TOP_AN BOTTOM_AN TOP_BN BOTTOM_BN VSS cap_array_6_14_centroid_correlated
XBN_SAMPLE BOTTOM_BN O1N P1_CLK P1_CLKB VDD VSS switch_complementary
XBN_SAMPLE_TOP TOP_BN VCMI P1E_CLK P1E_CLKB VSS switch_nfet
XBN_FEEDBACK BOTTOM_BN O1N P34_CLK P34_CLKB VDD VSS switch_complementary
XBN_FEEDBACK_TOP TOP_BN X1N P34_CLK P34_CLKB VSS switch_nfet
XAN_SAMPLE BOTTOM_AN O1N P2_CLK P2_CLKB VDD VSS switch_complementary
XAN_SAMPLE_TOP TOP_AN VCMI P2E_CLK P2E_CLKB VSS switch_nfet
XAN_INPUT BOTTOM_AN O0N P34_CLK P34_CLKB VDD VSS switch_complementary
XAN_INPUT_TOP TOP_AN X1N P34_CLK P34_CLKB VSS switch_nfet

* Adder, half N
XCUN_1 UTN UBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUN_2 UTN UBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUN_3 UTN UBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUN_4 UTN UBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUN_5 UTN UBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUN_6 UTN UBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUN_7 UTN UBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUN_8 UTN UBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUN_9 UTN UBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCUN_10 UTN UBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XUN_SAMPLE UBN O1P P1_CLK P1_CLKB VDD VSS switch_complementary
XUN_SAMPLE_TOP UTN VCMI P1E_CLK P1E_CLKB VSS switch_nfet
XUN_BOTTOM UBN OUTN P23_CLK P23_CLKB VDD VSS switch_complementary
XUN_TOP UTN X2N P23_CLK P23_CLKB VSS switch_nfet
XCYN_1 YTN YBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYN_2 YTN YBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYN_3 YTN YBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYN_4 YTN YBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYN_5 YTN YBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYN_6 YTN YBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYN_7 YTN YBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYN_8 YTN YBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYN_9 YTN YBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCYN_10 YTN YBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XYN_SAMPLE YBN O1P P4_CLK P4_CLKB VDD VSS switch_complementary
XYN_SAMPLE_TOP YTN VCMI P4E_CLK P4E_CLKB VSS switch_nfet
XYN_BOTTOM YBN OUTN P23_CLK P23_CLKB VDD VSS switch_complementary
XYN_TOP YTN X2N P23_CLK P23_CLKB VSS switch_nfet
XRESETN X2N VCMI ADDER_RESET_CLK ADDER_RESET_CLKB VSS switch_nfet

* OTA2 outputs shorted while it is reset
XRESET_OUTPUT OUTP OUTN ADDER_RESET_CLK ADDER_RESET_CLKB VDD VSS switch_complementary

* Inverted phases and RST
XINV_P1 P1 P1B VDD VSS inverter
XINV_P2 P2 P2B VDD VSS inverter
XINV_P3 P3 P3B VDD VSS inverter
XINV_P4 P4 P4B VDD VSS inverter
XINV_RST RST RSTB VDD VSS inverter

* Banks sample the input only outside RST, and OTA2 is also reset in RST
XNAND_EVEN_RUN EVEN RSTB EVEN_STOP VDD VSS nand2
XINV_EVEN_RUN EVEN_STOP EVEN_RUN VDD VSS inverter
XNAND_ODD_RUN ODD RSTB ODD_STOP VDD VSS nand2
XINV_ODD_RUN ODD_STOP ODD_RUN VDD VSS inverter
XNAND_P41 P4B P1B P41 VDD VSS nand2
XINV_P41 P41 P41B VDD VSS inverter

* Decoders, low while their line is on
XNAND_EVEN EVEN VDD EVEN_ON_B VDD VSS nand2
XNAND_ODD ODD VDD ODD_ON_B VDD VSS nand2
XNAND_RST RST VDD RST_ON_B VDD VSS nand2
XNAND_HOLD0_SAMPLE P4 ODD_RUN HOLD0_SAMPLE_ON_B VDD VSS nand2
XNAND_HOLD0_TOP P4E ODD_RUN HOLD0_TOP_ON_B VDD VSS nand2
XNAND_HOLD1_SAMPLE P4 EVEN_RUN HOLD1_SAMPLE_ON_B VDD VSS nand2
XNAND_HOLD1_TOP P4E EVEN_RUN HOLD1_TOP_ON_B VDD VSS nand2
XNAND_P1_EVEN P1 EVEN P1_EVEN_ON_B VDD VSS nand2
XNAND_P1_ODD P1 ODD P1_ODD_ON_B VDD VSS nand2
XNAND_P2_EVEN P2 EVEN P2_EVEN_ON_B VDD VSS nand2
XNAND_P2_ODD P2 ODD P2_ODD_ON_B VDD VSS nand2
XNAND_P4_EVEN P4 EVEN P4_EVEN_ON_B VDD VSS nand2
XNAND_P4_ODD P4 ODD P4_ODD_ON_B VDD VSS nand2
XNAND_P4E_EVEN P4E EVEN P4E_EVEN_ON_B VDD VSS nand2
XNAND_P4E_ODD P4E ODD P4E_ODD_ON_B VDD VSS nand2
XNAND_P1 P1 VDD P1_ON_B VDD VSS nand2
XNAND_P1E P1E VDD P1E_ON_B VDD VSS nand2
XNAND_P2 P2 VDD P2_ON_B VDD VSS nand2
XNAND_P2E P2E VDD P2E_ON_B VDD VSS nand2
XNAND_P4 P4 VDD P4_ON_B VDD VSS nand2
XNAND_P4E P4E VDD P4E_ON_B VDD VSS nand2
XNAND_P34 P3B P4B P34_ON VDD VSS nand2
XINV_P34 P34_ON P34_ON_B VDD VSS inverter
XNAND_P23 P2B P3B P23_ON VDD VSS nand2
XINV_P23 P23_ON P23_ON_B VDD VSS inverter
XNAND_ADDER_RESET P41B RSTB ADDER_RESET_ON VDD VSS nand2
XINV_ADDER_RESET ADDER_RESET_ON ADDER_RESET_ON_B VDD VSS inverter

* Phase drivers, one a control line, shared by the two halves
XDRIVE_EVEN EVEN_ON_B EVEN_CLK EVEN_CLKB VDD VSS phase_driver
XDRIVE_ODD ODD_ON_B ODD_CLK ODD_CLKB VDD VSS phase_driver
XDRIVE_RST RST_ON_B RST_CLK RST_CLKB VDD VSS phase_driver
XDRIVE_HOLD0_SAMPLE HOLD0_SAMPLE_ON_B HOLD0_SAMPLE_CLK HOLD0_SAMPLE_CLKB VDD VSS phase_driver
XDRIVE_HOLD0_TOP HOLD0_TOP_ON_B HOLD0_TOP_CLK HOLD0_TOP_CLKB VDD VSS phase_driver
XDRIVE_HOLD1_SAMPLE HOLD1_SAMPLE_ON_B HOLD1_SAMPLE_CLK HOLD1_SAMPLE_CLKB VDD VSS phase_driver
XDRIVE_HOLD1_TOP HOLD1_TOP_ON_B HOLD1_TOP_CLK HOLD1_TOP_CLKB VDD VSS phase_driver
XDRIVE_P1_EVEN P1_EVEN_ON_B P1_EVEN_CLK P1_EVEN_CLKB VDD VSS phase_driver
XDRIVE_P1_ODD P1_ODD_ON_B P1_ODD_CLK P1_ODD_CLKB VDD VSS phase_driver
XDRIVE_P2_EVEN P2_EVEN_ON_B P2_EVEN_CLK P2_EVEN_CLKB VDD VSS phase_driver
XDRIVE_P2_ODD P2_ODD_ON_B P2_ODD_CLK P2_ODD_CLKB VDD VSS phase_driver
XDRIVE_P4_EVEN P4_EVEN_ON_B P4_EVEN_CLK P4_EVEN_CLKB VDD VSS phase_driver
XDRIVE_P4_ODD P4_ODD_ON_B P4_ODD_CLK P4_ODD_CLKB VDD VSS phase_driver
XDRIVE_P4E_EVEN P4E_EVEN_ON_B P4E_EVEN_CLK P4E_EVEN_CLKB VDD VSS phase_driver
XDRIVE_P4E_ODD P4E_ODD_ON_B P4E_ODD_CLK P4E_ODD_CLKB VDD VSS phase_driver
XDRIVE_P1 P1_ON_B P1_CLK P1_CLKB VDD VSS phase_driver
XDRIVE_P1E P1E_ON_B P1E_CLK P1E_CLKB VDD VSS phase_driver
XDRIVE_P2 P2_ON_B P2_CLK P2_CLKB VDD VSS phase_driver
XDRIVE_P2E P2E_ON_B P2E_CLK P2E_CLKB VDD VSS phase_driver
XDRIVE_P4 P4_ON_B P4_CLK P4_CLKB VDD VSS phase_driver
XDRIVE_P4E P4E_ON_B P4E_CLK P4E_CLKB VDD VSS phase_driver
XDRIVE_P34 P34_ON_B P34_CLK P34_CLKB VDD VSS phase_driver
XDRIVE_P23 P23_ON_B P23_CLK P23_CLKB VDD VSS phase_driver
XDRIVE_SENSE P23_ON_B SENSE_CLK SENSE_CLKB VDD VSS phase_driver
XDRIVE_REFRESH P41B REFRESH_CLK REFRESH_CLKB VDD VSS phase_driver
XDRIVE_ADDER_RESET ADDER_RESET_ON_B ADDER_RESET_CLK ADDER_RESET_CLKB VDD VSS phase_driver

.ends
