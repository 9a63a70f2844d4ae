* hosta_quant: passive capacitive input-feedforward summer, StrongARM comparator, NAND SR
* latch and DAC-select gating.
*
* Ports:
*   VDD VSS        1.62 .. 1.98 V supply, ground
*   INP INN        modulator input X (CM 0.9 V), V1P V1N / V2P V2N integrator outputs (CM 0.8 V)
*   VCMO           0.80 V, the summer's reset level (from hosta_bias, 10 pF decoupled there)
*   P1 .. P2DB PC  clock lines from hosta_clkgen (only P1D, P1DB, P2, P2B, P2D, P2DB, PC used)
*   YOUT           Y: high for U > 0, U = (summer P side) - (summer N side) with
*                  U ~ Cx X + C1 V1 + C2 V2 (X = INP - INN, V1 = V1P - V1N, V2 = V2P - V2N);
*                  valid from about 1 to 2 ns after PC rises until the next PC rise
*   DP DPB DN DNB  DAC select for integrator 1: DP = Y and P2D, DN = not Y and P2D, and
*                  complements; 0.14 to 0.31 ns edges at every corner into 4 switch gates
*                  of W = 6 um plus 30 fF (the quant bench's load); the DAC step's current
*                  is limited by hosta_int1's series resistors, not by these edges
*
* Timing: P2 resets the top plates to VCMO; P2D shorts each pair's bottom plates (they keep
* the pair's common mode); in P1 the top plates float and P1D puts X, V1, V2 on the bottom
* plates; at P1D's fall (X's switch opens with integrator 1's sampling) the summer holds
*   U_comp = (Cx X + C1 V1 + C2 V2) / Ctot,  Ctot = 840 fF + about 20 fF (gate, junctions, wire)
* measured: 0.0467 V/V of X, weights 10.00 / 10.00 (benches/blocks/quant.sp, all corners).
* PC rises 0.2 to 0.5 ns after P1D falls; the comparator and latch then decide a 1 mV
* input in 0.86 / 1.05 / 2.07 ns (ff_hot / tt / ss_cold, PC to YOUT), before P2 resets the
* summer (1.5 to 3 ns after P1D) and well before P2D rises.
* Sizes: unit MIM 40 fF (only U's sign matters, so small caps; kT/C is noise-shaped);
* summer switches lvt TGs (mid-rail channels), nfet 1..2 um / pfet 2..4 um, L min; input pair
* nfet_01v8_lvt W = 4 um L 0.15: the table (build/gmid/nfet_01v8_lvt_<corner>.csv, L 0.15,
* 1 uA/um) gives Vth 0.57 / 0.68 V at tt / ss_cold, so the 0.8 V common mode leaves 0.23 /
* 0.12 V of overdrive at the start of a decision, with fT 3.2 / 3.9 GHz already at 1 uA/um;
* W = 2 um gave 3.1 ns at ss_cold (too slow); latch nfet 1 um / pfet 2 um, between the delay
* table's x1 and x4 (FO4 48 to 84 ps over the corners); DAC-select last stages nfet_01v8 W 2 /
* pfet_01v8 W 4 at L min, the delay table's x4: 10-90% edges into 100 fF of 0.19 / 0.30 ns
* at tt, 0.21 / 0.45 ns at ss_cold (fall / rise; 0.14 to 0.31 ns in place).
* Supply current 2.4 / 2.8 / 4.9 uA (ss_cold / tt / ff_hot) with the bench's loads.
.subckt hosta_quant VDD VSS INP INN V1P V1N V2P V2N VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB PC YOUT DP DPB DN DNB
* ---- Passive feedforward summer ----
* Unit MIM of 40 fF, (4.32 + 0.15 um)^2 x 2 fF/um^2: Cx is one unit, C1 and C2 ten units each, so the
* 1 : 10 : 10 ratio holds at every corner (the kit's edge term dw moves +-0.095 um with the cap
* corner: a 4.3 um against a 14 um square would move the ratio by +-3%, as a first run showed).
XCXP SP BXP sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1P1 SP B1P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1P2 SP B1P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1P3 SP B1P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1P4 SP B1P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1P5 SP B1P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1P6 SP B1P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1P7 SP B1P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1P8 SP B1P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1P9 SP B1P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1P10 SP B1P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2P1 SP B2P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2P2 SP B2P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2P3 SP B2P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2P4 SP B2P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2P5 SP B2P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2P6 SP B2P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2P7 SP B2P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2P8 SP B2P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2P9 SP B2P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2P10 SP B2P sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XCXN SN BXN sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1N1 SN B1N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1N2 SN B1N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1N3 SN B1N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1N4 SN B1N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1N5 SN B1N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1N6 SN B1N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1N7 SN B1N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1N8 SN B1N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1N9 SN B1N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC1N10 SN B1N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2N1 SN B2N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2N2 SN B2N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2N3 SN B2N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2N4 SN B2N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2N5 SN B2N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2N6 SN B2N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2N7 SN B2N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2N8 SN B2N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2N9 SN B2N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XC2N10 SN B2N sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
* P1D: bottom plates take X, V1, V2 (X's switch opens on P1D's fall, with integrator 1's sampling)
* Cx switch, tg1 of the on-resistance table (build/gmid/ron_<corner>.csv, tools/ron.py):
* 2.6 kohm at 0.9 V at tt, 12.8 kohm at ss_cold, into 44 fF: 0.12 / 0.56 ns
XSXPN BXP P1D INP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSXPP BXP P1DB INP VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* C1, C2 switches, tg2 of the on-resistance table: 0.9 kohm at 0.8 V at tt, 6.3 kohm at
* ss_cold, into 0.44 pF: 0.4 / 2.8 ns, 32 time constants of the 90 ns phase at ss_cold (more
* than the 2 ns the architecture sets for the integrators' switches, which need the charge)
XS1PN B1P P1D V1P VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1PP B1P P1DB V1P VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2PN B2P P1D V2P VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2PP B2P P1DB V2P VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSXNN BXN P1D INN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSXNP BXN P1DB INN VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1NN B1N P1D V1N VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1NP B1N P1DB V1N VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2NN B2N P1D V2N VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2NP B2N P1DB V2N VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* P2D: each pair's bottom plates shorted together (held at the pair's common mode)
XSHXN BXP P2D BXN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSHXP BXP P2DB BXN VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSH1N B1P P2D B1N VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSH1P B1P P2DB B1N VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSH2N B2P P2D B2N VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSH2P B2P P2DB B2N VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* P2: top plates reset to VCMO; they open on P2's fall, before P2D releases the bottom plates
* reset: 0.88 pF through tg2 at 0.8 V (0.9 / 6.3 kohm at tt / ss_cold): 0.8 / 5.5 ns of
* the 94 ns phase
XSTPN SP P2 VCMO VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTPP SP P2B VCMO VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTNN SN P2 VCMO VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTNP SN P2B VCMO VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Bottom-plate parasitics: 10% of each MIM from its bottom plate to VSS
CPXP BXP VSS 4f
CP1P B1P VSS 40f
CP2P B2P VSS 40f
CPXN BXN VSS 4f
CP1N B1N VSS 40f
CP2N B2N VSS 40f
* ---- StrongARM comparator: reset while PC is low, evaluates on PC's rise ----
* tail switch
XMT T PC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: lvt, so that 0.8 V of common mode over-drives it at ss_cold
XM1P XP SP T VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1N XN SN T VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled latch
XM3P OP ON XP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3N ON OP XN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5P OP ON VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5N ON OP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset of outputs and of the input pair's drains
XMRP OP PC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN ON PC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRXP XP PC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRXN XN PC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- NAND SR latch: holds Y while the comparator resets; OP falls for U > 0 -> Y = 1 ----
* equal, state-independent loads on OP and ON (a NAND input's capacitance depends on its
* other input, and that imbalance read as several mV of hysteresis): two inverters a side
XBP1N OPI OP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBP1P OPI OP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2N OPD OPI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2P OPD OPI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN1N ONI ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN1P ONI ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2N OND ONI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2P OND ONI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* set side
XLQN1 Y OPD LQS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLQN2 LQS YB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLQP1 Y OPD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLQP2 Y YB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset side
XLBN1 YB OND LBS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBN2 LBS Y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBP1 YB OND VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBP2 YB Y VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output buffer
XYO1N YO Y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XYO1P YO Y VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XYO2N YOUT YO VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XYO2P YOUT YO VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- DAC select: DP = Y and P2D, DN = not Y and P2D, and complements ----
* gate with P2D
XGPN1 GP Y GPS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGPN2 GPS P2D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGPP1 GP Y VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGPP2 GP P2D VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGIPN GPB GP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGIPP GPB GP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* last stage: nfet 2 / pfet 4 um at L min, about 1 ns edges into two W = 8 um switch gates
* and wire; the DAC step's current is limited by hosta_int1's series resistors, not here
XDPN DP GP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPP DP GP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDPBN DPB GPB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPBP DPB GPB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGNN1 GN YB GNS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGNN2 GNS P2D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGNP1 GN YB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGNP2 GN P2D VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGINN GNB GN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGINP GNB GN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNN DN GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNP DN GN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNBN DNB GNB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNBP DNB GNB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Estimated wire loads of the undrawn cell: 10 fF on each local net.
CWB1N B1N VSS 10f
CWB1P B1P VSS 10f
CWB2N B2N VSS 10f
CWB2P B2P VSS 10f
CWBXN BXN VSS 10f
CWBXP BXP VSS 10f
CWGN GN VSS 10f
CWGNB GNB VSS 10f
CWGNS GNS VSS 10f
CWGP GP VSS 10f
CWGPB GPB VSS 10f
CWGPS GPS VSS 10f
CWLBS LBS VSS 10f
CWLQS LQS VSS 10f
CWON ON VSS 10f
CWOND OND VSS 10f
CWONI ONI VSS 10f
CWOP OP VSS 10f
CWOPD OPD VSS 10f
CWOPI OPI VSS 10f
CWSN SN VSS 10f
CWSP SP VSS 10f
CWT T VSS 10f
CWXN XN VSS 10f
CWXP XP VSS 10f
CWY Y VSS 10f
CWYB YB VSS 10f
CWYO YO VSS 10f
.ends hosta_quant
