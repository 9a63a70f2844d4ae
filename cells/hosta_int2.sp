* Second integrator with OTA2
.include hosta_ota2.sp
.subckt hosta_int2 VDD VSS V1P V1N VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB
+ V2P V2N VBP VCP VCN VBN

* Amplify
* GP drives OTA2's inverting input, as in hosta_int1: V2[n+1] = V2[n] + k2 V1[n].
XOTA VDD VSS GN GP V2P V2N VBP VCP VCN VBN VCMO P1 P1B P2 P2B hosta_ota2

* Sample V1
* One 0.25 pF unit a side against two for Ci2: k2 = 1/2 from unit counts. Its kT/C is shaped
* by the first integrator's gain.
XCS2P1 TP BP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCS2N1 TN BN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
* Integrate
XCI2P1 GP V2P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI2P2 GP V2P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI2N1 GN V2N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI2N2 GN V2N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* Sample V1 on the bottom plates
* lvt transmission gates, tg4 of the on-resistance table (tools/ron.py): R Cs2 under 1 ns
* at every corner.
XSXPN BP P1D V1P VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSXPP BP P1DB V1P VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSXNN BN P1D V1N VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSXNP BN P1DB V1N VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Hold the top plates at VCMI
XSTP1N TP P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTP1P TP P1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSTN1N TN P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTN1P TN P1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Connect the top plates to the virtual grounds
XSTP2N TP P2 GP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTP2P TP P2B GP VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSTN2N TN P2 GN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTN2P TN P2B GN VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Return the bottom plates to VCMO
* VCMO is V1's common mode, so no common-mode charge reaches the virtual ground.
XSRPN BP P2D VCMO VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRPP BP P2DB VCMO VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRNN BN P2D VCMO VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRNP BN P2DB VCMO VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends hosta_int2
