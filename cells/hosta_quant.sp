* Feedforward summer, comparator and DAC select
.subckt hosta_quant VDD VSS INP INN V1P V1N V2P V2N VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB PC YOUT DP DPB DN DNB

* Sum X, V1 and V2
* Build Cx, C1 and C2 of one 40 fF unit (1, 10 and 10), so the kit's edge term, which
* moves with the cap corner, leaves the ratio alone. Only U's sign matters, so the units
* are small.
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

* Sample X, V1 and V2 in P1D
* X's switch opens on P1D's fall, with the first integrator's sampling. Switches tg1 (Cx)
* and tg2 (C1, C2) of the on-resistance table, tools/ron.py.
XSXPN BXP P1D INP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSXPP BXP P1DB INP VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The tg2 switches into 0.44 pF are slower at ss_cold than the 2 ns set for the
* integrators' switches, and still settle many times over in the phase.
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

* Short each pair's bottom plates in P2D
XSHXN BXP P2D BXN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSHXP BXP P2DB BXN VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSH1N B1P P2D B1N VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSH1P B1P P2DB B1N VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSH2N B2P P2D B2N VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSH2P B2P P2DB B2N VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Reset the top plates to VCMO in P2
* They open on P2's fall, before P2D releases the bottom plates.
XSTPN SP P2 VCMO VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTPP SP P2B VCMO VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTNN SN P2 VCMO VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTNP SN P2B VCMO VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Evaluate on PC's rise
XMT T PC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Keep the pair lvt, so the 0.8 V common mode still overdrives it at ss_cold (table
* nfet_01v8_lvt L 0.15). W = 2 um decided too slowly there.
XM1P XP SP T VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1N XN SN T VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Regenerate
XM3P OP ON XP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3N ON OP XN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5P OP ON VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5N ON OP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset the outputs and the pair's drains while PC is low
XMRP OP PC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN ON PC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRXP XP PC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRXN XN PC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Buffer OP and ON
* Two inverters a side give both outputs the same load. A NAND input's capacitance depends
* on its other input, and that imbalance read as several mV of hysteresis.
XBP1N OPI OP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBP1P OPI OP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2N OPD OPI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2P OPD OPI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN1N ONI ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN1P ONI ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2N OND ONI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2P OND ONI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold Y while the comparator resets
* OP falls for U > 0, which sets Y.
XLQN1 Y OPD LQS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLQN2 LQS YB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLQP1 Y OPD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLQP2 Y YB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBN1 YB OND LBS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBN2 LBS Y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBP1 YB OND VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBP2 YB Y VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive YOUT
XYO1N YO Y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XYO1P YO Y VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XYO2N YOUT YO VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XYO2P YOUT YO VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gate Y with P2D for DP
XGPN1 GP Y GPS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGPN2 GPS P2D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGPP1 GP Y VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGPP2 GP P2D VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGIPN GPB GP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGIPP GPB GP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Drive the DAC switches
* The delay table's x4 gives sub-nanosecond edges (quant bench). The series resistors in
* hosta_int1, not these edges, set the DAC step's current.
XDPN DP GP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPP DP GP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDPBN DPB GPB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPBP DPB GPB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gate not Y with P2D for DN
XGNN1 GN YB GNS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGNN2 GNS P2D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGNP1 GN YB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGNP2 GN P2D VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGINN GNB GN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGINP GNB GN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Drive the DAC switches
XDNN DN GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNP DN GN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNBN DNB GNB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNBP DNB GNB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends hosta_quant
