* OTA2: folded-cascode OTA with Castello CMFB
.subckt hosta_ota2 VDD VSS INP INN OUTP OUTN VBP VCP VCN VBN VCMO P1 P1B P2 P2B

* Bias the input pair
* OTA1's circuit (hosta_ota) at 37.5 uA of tail against its 200 uA, every device at OTA1's
* current density, so the shared bias lines serve both. The loop shapes OTA2's noise and
* settling error, so its crossover only has to settle V2 within the phase (ota2 bench).
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=2 ad=21.75 as=21.75 pd=150.58 ps=150.58

* Steer the tail
* INP's drain folds into the OUTN branch (INP up, OUTN down).
XM1 FN INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=37.5 L=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM2 FP INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=37.5 L=1 ad=10.875 as=10.875 pd=75.58 ps=75.58

* Source the output branches
* Half the tail each, so both cascodes stay on at full slew.
XM3 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=37.5 L=2 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM4 SN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=37.5 L=2 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM5 OUTP VCP SP VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM6 OUTN VCP SN VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Cascode the folding nodes
XM7 OUTP VCN FP VSS sky130_fd_pr__nfet_01v8 W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM8 OUTN VCN FN VSS sky130_fd_pr__nfet_01v8 W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Sink the folded current
* Half of each sink sits on CMC, so a 1% imbalance moves the output CM by about 1.6 mV.
XM9 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=28.125 L=4 ad=8.15625 as=8.15625 pd=56.83 ps=56.83
XM10 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=28.125 L=4 ad=8.15625 as=8.15625 pd=56.83 ps=56.83
XM11 FP CMC VSS VSS sky130_fd_pr__nfet_01v8 W=28.125 L=4 ad=8.15625 as=8.15625 pd=56.83 ps=56.83
XM12 FN CMC VSS VSS sky130_fd_pr__nfet_01v8 W=28.125 L=4 ad=8.15625 as=8.15625 pd=56.83 ps=56.83

* Derive the CMFB reference CMR
* A 10 uA replica of a half circuit at the same densities, its CMFB sink diode-connected
* through its cascode, so the bias lines' own errors cancel in the output CM. Keep every
* replica device 7 um wide or more, in the OTA's own model bin: a fifth of a half circuit
* put the sinks at 5.6 um and the output CM 12 mV off at ss_cold (ota2 bench).
XRS RS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRC CMR VCP RS VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRN CMR VCN RF VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRF RF VBN VSS VSS sky130_fd_pr__nfet_01v8 W=7.5 L=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XRM RF CMR VSS VSS sky130_fd_pr__nfet_01v8 W=7.5 L=4 ad=2.175 as=2.175 pd=15.58 ps=15.58

* Sense the output CM
* Top plates on CMC, the high-impedance node.
XCCP CMC OUTP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCCN CMC OUTN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* Refresh the CMFB charge
* Cs takes CMR - VCMO in P2 and is laid across Cc in P1, so it never loads the output while
* the integrator settles in P2.
XCSP CAP CBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSN CAN CBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
* Keep the switches lvt (tgc of tools/ron.py). Regular-Vt gates stalled the refresh at
* ss_cold.
XSA1N CAP P1 CMC VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSA1P CAP P1B CMC VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSA2N CAN P1 CMC VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSA2P CAN P1B CMC VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB1N CBP P1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB1P CBP P1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB2N CBN P1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB2P CBN P1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSC1N CAP P2 CMR VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC1P CAP P2B CMR VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSC2N CAN P2 CMR VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC2P CAN P2B CMR VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD1N CBP P2 VCMO VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD1P CBP P2B VCMO VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD2N CBN P2 VCMO VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD2P CBN P2B VCMO VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends hosta_ota2
