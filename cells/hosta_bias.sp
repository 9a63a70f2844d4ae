* Cascode bias lines and common-mode levels
.subckt hosta_bias VDD VSS IBIAS VREFP VREFN VCMO VCMI VBP VCP VCN VBN

* Take in IBIAS
* Every branch hangs from this diode, so the block needs no start-up circuit (startup
* bench). It runs at the OTA sinks' density, so its Vgs is their VBN.
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=4 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Filter VBN
* 20 kohm into the OTA sinks' gates filters the bench current's noise (no DC flows in it).
XRBN IBIAS VBN VSS sky130_fd_pr__res_high_po W=1.41 L=85.65

* Mirror 10 uA into the VCP and VBP branches
XMN1 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMN2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=4 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Make VCP
* A diode at 8.3 uA/um, 13 times the PMOS cascodes' density (table pfet_01v8_lvt L 1), so
* its Vsg exceeds theirs by about the 0.3 V that the top sources need. The ota1 bench
* prints the sources' margin over Vdsat.
XMP1 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.2 L=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Make VBP
* A replica of the OTA's top source and PMOS cascode at their densities, its gate taken
* from the cascode's drain, so the source sees the OTA's Vsd.
XMP2 NP2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP3 VBP VCP NP2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Make VCN
* 10 uA into a narrow diode (W/L 1/2), whose Vgs is the NMOS cascodes' Vgs plus about the
* 0.25 V that the sinks need. The ota1 bench prints the sinks' margin over Vdsat.
XMP4 NP4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP5 VCN VCP NP4 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN3 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Divide the reference for VCMO and VCMI
* 120, 50 and 30 kohm at tt, at a width that the kit characterises. Each L is set so
* that the kit's model, with its head resistance and 0.247 um end allowance, reads that
* value.
XRS1 VREFP VCMO VSS sky130_fd_pr__res_high_po W=1.41 L=519.8
XRS2 VCMO VCMI VSS sky130_fd_pr__res_high_po W=1.41 L=215.9
XRS3 VCMI VREFN VSS sky130_fd_pr__res_high_po W=1.41 L=129.05

* Decouple VCMO and VCMI
* Eight 1.27 pF units on each level hold the switches' and CMFB's kicks near 1 mV (quant
* bench). With the string's 48 and 26 kohm they recover in 2.5 and 1.3 clock cycles.
XCO1 VCMO VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCO2 VCMO VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCO3 VCMO VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCO4 VCMO VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCO5 VCMO VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCO6 VCMO VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCO7 VCMO VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCO8 VCMO VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCI1 VCMI VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCI2 VCMI VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCI3 VCMI VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCI4 VCMI VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCI5 VCMI VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCI6 VCMI VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCI7 VCMI VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCI8 VCMI VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
.ends hosta_bias
