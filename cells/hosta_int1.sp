* hosta_int1: first integrator of the modulator. Fully differential delaying SC integrator
* with a shared input/DAC sampling capacitor: OTA1 (hosta_ota), Cs1 = 1 pF a side,
* Ci1 = 5 pF a side, bottom-plate transmission-gate switches, DAC reference switches.
*
*   V1[n+1] = V1[n] + k1 (X[n] - Y[n]),  k1 = Cs1/Ci1 = 1/5,  X = INP - INN,
*   Y = +-(VREFP - VREFN) = +-1.0 V,  V1 = V1P - V1N.
* Sign: in P2 the P-side top plate TP gives its virtual ground GP the charge
* Cs1 (VCMI - VREF) - Cs1 (VCMI - INP); GP's charge balance moves V1P, the plate of Ci1
* across from GP, by +k1 (INP - VREFP). So Ci1P runs from GP to V1P, and GP drives OTA1's
* inverting input INN (OUTP = V1P falls when GP rises: negative feedback).
*
* Ports (levels):
*   VDD VSS          1.62 .. 1.98 V supply, ground
*   INP INN          input X, CM 0.9 V, +-1.0 V differential full scale (bench: 50 ohm + 10 pF)
*   VREFP VREFN      1.40 / 0.40 V DAC levels
*   VCMI             0.55 V, top plates in P1 (OTA1 input CM)
*   VCMO             0.80 V, OTA1 output CM target (its CMFB reference)
*   P1 P1B           sampling phase (top plates to VCMI) and complement
*   P1D P1DB         delayed sampling phase (bottom plates on X; opens after P1)
*   P2 P2B           integration phase (top plates to OTA1's virtual grounds)
*   P2D P2DB         delayed integration phase: not used here, DP/DN already carry it
*   DP DPB DN DNB    DAC select during P2: DP = Y and P2D (P-side bottom plate to VREFP,
*                    N-side to VREFN), DN = not Y and P2D (the reverse); about 1 ns edges,
*                    the step's current is set by the series resistors RDP/RDN
*   V1P V1N          outputs, CM 0.80 V, sampled V1 within +-0.5 V differential
*   VBP VCP VCN VBN  OTA bias lines (hosta_ota header)
*
* Sizes:
*   Cs1 4 x 0.25 pF units, Ci1 20 units a side (unit MIM 11.03 um square, 0.250 pF; the
*   layout's common-centroid unit): k1 = 1/5 from unit counts, so it holds over corners.
*   kT/C: Cs1 = 1 pF gives 1.5e-10 V^2 in band at 85 C (architecture budget).
*   Bottom-plate and DAC switches: lvt TG nfet 8/0.15 + pfet 16/0.35, tg8 of the
*   on-resistance table (build/gmid/ron_<corner>.csv, tools/ron.py): 1.44 kohm at a 0.9 V
*   channel at ss_cold 1.62 V (worst 1.53 kohm, at 0.85 V), 0.27 kohm at tt, so R Cs1 =
*   1.4 ns at worst (architecture: 2 kohm, 2 ns); 0.13 to 0.34 kohm at 0.4 and 1.4 V
*   (VREFN, VREFP).
*   P2 top-plate switch 8/16 too: it sits inside OTA1's feedback loop; 200 ohm x 1 pF is a
*   0.2 ns zero, far past the 43 MHz loop UGF. P1 top-plate switch 4/8 (tg4 of the table at 0.55 V:
*   0.29 / 0.40 kohm at tt / ss_cold), half the charge to inject.
.include hosta_ota.sp
.subckt hosta_int1 VDD VSS INP INN VREFP VREFN VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DP DPB DN DNB V1P V1N V2P V2N VBP VCP VCN VBN

* OTA1: GP (P-side virtual ground, Ci1P to V1P) on the inverting input.
XOTA VDD VSS GN GP V1P V1N VBP VCP VCN VBN VCMO P1 P1B P2 P2B hosta_ota

* Sampling capacitors Cs1, top plate (c0) on the OTA side, bottom plate on the switches.
XCS1P1 TP BP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCS1P2 TP BP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCS1P3 TP BP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCS1P4 TP BP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCS1N1 TN BN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCS1N2 TN BN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCS1N3 TN BN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCS1N4 TN BN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
* Integrating capacitors Ci1, top plate on the virtual ground (its bottom-plate parasitic
* then loads the driven output, not the summing node).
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

* P1D: bottom plates sample X (opens after P1: bottom-plate sampling).
XSXPN BP P1D INP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSXPP BP P1DB INP VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSXNN BN P1D INN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSXNP BN P1DB INN VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* P1: top plates to VCMI.
XSTP1N TP P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTP1P TP P1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSTN1N TN P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTN1P TN P1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* P2: top plates to the virtual grounds (inside the loop: low resistance).
XSTP2N TP P2 GP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSTP2P TP P2B GP VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSTN2N TN P2 GN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSTN2P TN P2B GN VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* DAC: DP (Y = +1) puts VREFP on the P side and VREFN on the N side; DN the reverse.
* The switches reach the bottom plates through RDP/RDN (below), so they sit on BPR/BNR.
XSDPPN BPR DP VREFP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSDPPP BPR DPB VREFP VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSDPNN BNR DP VREFN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSDPNP BNR DPB VREFN VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSDNPN BPR DN VREFN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSDNPP BPR DNB VREFN VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSDNNN BNR DN VREFP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSDNNP BNR DNB VREFP VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* DAC series resistors: 6 kohm of res_high_po at the kit's width of 2.85 um (L 52.4 um)
* between the DAC switches and each bottom plate. Without them the DAC step (up to 0.85 V a
* side) reaches the virtual ground at once through Cs1 and kicks V1 by about
* 0.85 Cs1/(Cs1 + Ci1 + Cp) before OTA1 can answer (0.29..1.33 V at the outputs).
* 6 kohm, not 10: at 10 kohm the step kept about 1% unsettled at ss_cold on the extraction,
* and that share fell with the step's size (1.07% at 0.3 V, 0.97% at 1.7 V), which the model
* turns into in-band harmonics of a 1 kHz tone (76.6 dB at ss_cold). At 6 kohm the schematic
* settles 9.2 time constants at ss_cold (100 ppm left, ota1_step); 4 kohm starts OTA1
* slewing at 1.7 V and lifts the kick to 1.07 V.
XRDP BPR BP VSS sky130_fd_pr__res_high_po W=2.85 L=52.4
XRDN BNR BN VSS sky130_fd_pr__res_high_po W=2.85 L=52.4

* Resonator: NTF zero pair, V1[n+1] -= g1 V2[n] with g1 = g/k2 (architecture, "Loop").
* g1 Ci1 is 2.5 fF, too small for a MIM unit, so a charge-sharing T-network makes it. RIN
* samples V2 of the other side in P1D (cross-coupled for the negative sign) and steps to
* VCMO in P2; the middle node, reset to VCMI in P1, shares that charge with 0.55 pF, and ROUT
* passes Cin Cout / (Cin + Cout + Cm) = 40 x 40 / 632 = 2.53 fF of it into Cs1's top plate,
* which P2 dumps into the virtual ground. g = 2.6e-4 (model/loop.py G_BUILT).
XRINP RMP RFP sky130_fd_pr__cap_mim_m3_1 W=4.47 L=4.47
XRMP RMP VCMI sky130_fd_pr__cap_mim_m3_1 W=16.61 L=16.61
XROUTP TP RMP sky130_fd_pr__cap_mim_m3_1 W=4.47 L=4.47
XRINN RMN RFN sky130_fd_pr__cap_mim_m3_1 W=4.47 L=4.47
XRMN RMN VCMI sky130_fd_pr__cap_mim_m3_1 W=16.61 L=16.61
XROUTN TN RMN sky130_fd_pr__cap_mim_m3_1 W=4.47 L=4.47
* Sample V2 and step to VCMO (tg4 of the on-resistance table: 40 fF settles in under 1 ns)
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
