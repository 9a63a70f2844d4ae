* First integrator with OTA1
.include hosta_ota.sp
.subckt hosta_int1 VDD VSS INP INN VREFP VREFN VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DP DPB DN DNB V1P V1N V2P V2N VBP VCP VCN VBN

* Amplify
* GP, the P-side virtual ground, drives OTA1's inverting input, so V1P falls as GP rises and
* V1[n+1] = V1[n] + k1 (X[n] - Y[n]). P2D and P2DB are unused: DP and DN already carry P2D.
XOTA VDD VSS GN GP V1P V1N VBP VCP VCN VBN VCMO P1 P1B P2 P2B hosta_ota

* Sample X and the reference
* Four 0.25 pF units a side (the layout's unit): k1 = 1/5 from unit counts, so it holds over
* corners. 1 pF a side keeps kT/C at 1.5e-10 V^2 in band at 85 C. Top plate (c0) on the OTA
* side.
XCS1P1 TP BP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCS1P2 TP BP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCS1P3 TP BP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCS1P4 TP BP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCS1N1 TN BN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCS1N2 TN BN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCS1N3 TN BN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCS1N4 TN BN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
* Integrate
* Twenty units a side, top plate on the virtual ground, so the bottom plate's parasitic loads
* the driven output rather than the summing node.
XCI1P1 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P2 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P3 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P4 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P5 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P6 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P7 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P8 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P9 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P10 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P11 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P12 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P13 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P14 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P15 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P16 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P17 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P18 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P19 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1P20 GP V1P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N1 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N2 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N3 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N4 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N5 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N6 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N7 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N8 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N9 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N10 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N11 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N12 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N13 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N14 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N15 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N16 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N17 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N18 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N19 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCI1N20 GN V1N sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* Sample X on the bottom plates
* lvt transmission gates at twice tg8 of the on-resistance table (tools/ron.py). The gate's
* resistance peaks at mid-rail, so the input's tracking delay falls as |X| grows; at tg8 that
* change was about 2 ns at ss_cold, a third harmonic near -93 dBc in a -3 dBFS tone
* (int1_transfer bench's delay terms). P1D opens after P1 (bottom-plate sampling).
XSXPN BP P1D INP VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSXPP BP P1DB INP VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSXNN BN P1D INN VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSXNP BN P1DB INN VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* Hold the top plates at VCMI
* Half the input gates' size: half the charge to inject.
XSTP1N TP P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTP1P TP P1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSTN1N TN P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTN1P TN P1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Connect the top plates to the virtual grounds
* Inside OTA1's loop: 200 ohm x 1 pF is a 0.2 ns zero, far past the loop's crossover.
XSTP2N TP P2 GP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSTP2P TP P2B GP VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSTN2N TN P2 GN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSTN2P TN P2B GN VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Select the reference
* DP (Y = +1) puts VREFP on the P side and VREFN on the N side, DN the reverse. The switches
* reach the bottom plates through RDP/RDN.
XSDPPN BPR DP VREFP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSDPPP BPR DPB VREFP VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSDPNN BNR DP VREFN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSDPNP BNR DPB VREFN VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSDNPN BPR DN VREFN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSDNPP BPR DNB VREFN VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSDNNN BNR DN VREFP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSDNNP BNR DNB VREFP VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Limit the DAC step current
* Without these resistors the DAC step (up to 0.85 V a side) reaches the virtual ground at
* once through Cs1 and kicks OTA1's outputs out of their range. 6 kohm at the kit's 2.85 um
* width: 10 kohm left about 1% of a step unsettled at ss_cold, a share that fell with the
* step's size, and 4 kohm starts OTA1 slewing (design notes, "The model and the DAC
* resistors").
XRDP BPR BP VSS sky130_fd_pr__res_high_po W=2.85 L=52.4
XRDN BNR BN VSS sky130_fd_pr__res_high_po W=2.85 L=52.4

* Feed V2 back for the NTF zero pair
* V1[n+1] -= g1 V2[n] with g1 Ci1 = 2.5 fF, too small for a MIM unit, so a charge-sharing
* T-network makes it: RIN samples the other side's V2 in P1D (the negative sign) and steps to
* VCMO in P2, the middle node shares that charge with 0.55 pF, and ROUT passes
* 40 x 40 / 632 = 2.53 fF of it into Cs1's top plate (g = 2.6e-4, model/loop.py G_BUILT).
XRINP RMP RFP sky130_fd_pr__cap_mim_m3_1 W=4.47 L=4.47
XRMP RMP VCMI sky130_fd_pr__cap_mim_m3_1 W=16.61 L=16.61
XROUTP TP RMP sky130_fd_pr__cap_mim_m3_1 W=4.47 L=4.47
XRINN RMN RFN sky130_fd_pr__cap_mim_m3_1 W=4.47 L=4.47
XRMN RMN VCMI sky130_fd_pr__cap_mim_m3_1 W=16.61 L=16.61
XROUTN TN RMN sky130_fd_pr__cap_mim_m3_1 W=4.47 L=4.47
* Sample V2 and step to VCMO
* tg4 of the on-resistance table: 40 fF settles in under 1 ns.
XSRFPN RFP P1D V2N VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRFPP RFP P1DB V2N VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRFNN RFN P1D V2P VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRFNP RFN P1DB V2P VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRCPN RFP P2 VCMO VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRCPP RFP P2B VCMO VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRCNN RFN P2 VCMO VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRCNP RFN P2B VCMO VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Reset the middle nodes to VCMI
XSRMPN RMP P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRMPP RMP P1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRMNN RMN P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRMNP RMN P1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends hosta_int1
