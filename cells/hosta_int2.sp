* hosta_int2: second integrator of the modulator. Fully differential delaying SC
* integrator: OTA2 (hosta_ota, the same cell as OTA1), Cs2 = 0.25 pF a side,
* Ci2 = 0.5 pF a side, bottom-plate transmission-gate switches.
*
*   V2[n+1] = V2[n] + k2 V1[n],  k2 = Cs2/Ci2 = 1/2,  V1 = V1P - V1N,  V2 = V2P - V2N.
* Sign: Cs2P samples V1P in P1 and dumps V1P - VCMO into GP in P2, so Ci2P runs from GP
* to V2P and GP drives OTA2's inverting input INN (as in hosta_int1).
*
* Ports (levels):
*   VDD VSS          1.62 .. 1.98 V supply, ground
*   V1P V1N          first-integrator outputs, CM 0.80 V (sampled in P1)
*   VCMI             0.55 V, top plates in P1 (OTA2 input CM)
*   VCMO             0.80 V: OTA2 output CM target, and the level the bottom plates take
*                    in P2 (the CM of V1, so no CM charge reaches the virtual ground)
*   P1 P1B P1D P1DB P2 P2B P2D P2DB   phases as in hosta_int1 (D = delayed, bottom plate)
*   V2P V2N          outputs, CM 0.80 V, 0.5 to 0.6 V differential peak at -3 dBFS
*   VBP VCP VCN VBN  OTA bias lines (hosta_ota header)
*
* Sizes: Cs2 one 0.25 pF unit, Ci2 two units a side (k2 = 1/2 from unit counts). kT/C of
* Cs2 is shaped by the first integrator's gain and is negligible (design review). Its
* feedback factor, Ci2/(Ci2 + Cs2 + Cin) = 0.5/(0.75 + 0.45) = 0.42, is half OTA1's, so
* the same OTA is slower but steadier here. Switches: lvt TG nfet 4/0.15 + pfet 8/0.35,
* tg4 of the on-resistance table (build/gmid/ron_<corner>.csv, tools/ron.py): 2.5 kohm at
* 0.8 V (V1's common mode) at ss_cold, worst 3.4 kohm at 0.85 V, so R Cs2 = 0.85 ns at
* worst (architecture: 2 ns); 0.40 kohm at 0.55 V for the top-plate switches.
.include hosta_ota2.sp
.subckt hosta_int2 VDD VSS V1P V1N VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB
+ V2P V2N VBP VCP VCN VBN

* OTA2: GP (P-side virtual ground, Ci2P to V2P) on the inverting input.
XOTA VDD VSS GN GP V2P V2N VBP VCP VCN VBN VCMO P1 P1B P2 P2B hosta_ota2

* Sampling capacitors Cs2, top plate on the OTA side.
XCS2P1 TP BP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCS2N1 TN BN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
* Integrating capacitors Ci2, top plate on the virtual ground.
XCI2P1 GP V2P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI2P2 GP V2P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI2N1 GN V2N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI2N2 GN V2N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* P1D: bottom plates sample V1.
XSXPN BP P1D V1P VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSXPP BP P1DB V1P VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSXNN BN P1D V1N VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSXNP BN P1DB V1N VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* P1: top plates to VCMI.
XSTP1N TP P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTP1P TP P1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSTN1N TN P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTN1P TN P1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* P2: top plates to the virtual grounds.
XSTP2N TP P2 GP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTP2P TP P2B GP VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSTN2N TN P2 GN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTN2P TN P2B GN VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* P2D: bottom plates to VCMO (the CM of V1).
XSRPN BP P2D VCMO VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRPP BP P2DB VCMO VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRNN BN P2D VCMO VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRNP BN P2DB VCMO VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Estimated wire loads (undrawn): 10 fF on each local net; bottom-plate parasitics of 10%
* of each MIM: Cs2 25 fF on BP/BN, Ci2 50 fF on V2P/V2N.
CWBP BP VSS 10f
CWBN BN VSS 10f
CWTP TP VSS 10f
CWTN TN VSS 10f
CWGP GP VSS 10f
CWGN GN VSS 10f
CBPCSP BP VSS 25f
CBPCSN BN VSS 25f
CBPCIP V2P VSS 50f
CBPCIN V2N VSS 50f
.ends hosta_int2
