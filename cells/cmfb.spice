* Switched-capacitor common-mode feedback of the OTA
* SENSE and REFRESH are non-overlapping phases; SENSEB and REFRESHB their complements.
* In REFRESH each switched unit is charged to VCMO - CMREF; in SENSE it is put across the sense units,
* which hold OUTP and OUTN apart from CMC, so CMC settles where the output common mode is VCMO.
.include switch_complementary.spice
.subckt cmfb OUTP OUTN CMC CMREF VCMO SENSE SENSEB REFRESH REFRESHB VDD VSS

* Sense units, 2 a side, top plates on CMC
XCP1 CMC OUTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCP2 CMC OUTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCN1 CMC OUTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCN2 CMC OUTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* Switched units, 2 a side, top plates on the CMC side
XSP1 TOP_P BOTTOM_P sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XSP2 TOP_P BOTTOM_P sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XSN1 TOP_N BOTTOM_N sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XSN2 TOP_N BOTTOM_N sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* Refresh: bottom plates to VCMO, top plates to CMREF
XRPB BOTTOM_P VCMO REFRESH REFRESHB VDD VSS switch_complementary
XRPT TOP_P CMREF REFRESH REFRESHB VDD VSS switch_complementary
XRNB BOTTOM_N VCMO REFRESH REFRESHB VDD VSS switch_complementary
XRNT TOP_N CMREF REFRESH REFRESHB VDD VSS switch_complementary

* Sense: bottom plates to the outputs, top plates to CMC
XSPB BOTTOM_P OUTP SENSE SENSEB VDD VSS switch_complementary
XSPT TOP_P CMC SENSE SENSEB VDD VSS switch_complementary
XSNB BOTTOM_N OUTN SENSE SENSEB VDD VSS switch_complementary
XSNT TOP_N CMC SENSE SENSEB VDD VSS switch_complementary

.ends
