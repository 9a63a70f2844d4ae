* Folded-cascode OTA with Castello CMFB (OTA1)
.subckt hosta_ota VDD VSS INP INN OUTP OUTN VBP VCP VCN VBN VCMO P1 P1B P2 P2B

* Bias the input pair
* 200 uA: 100 uA a side slews the DAC step's charge (up to 1.7 V x 0.6 pF) within a few
* nanoseconds, and twice OTA1's first current halved its white noise. 10 uA per 20 um
* (Vdsat 0.19 V tt, 0.15 V ss_cold) needs Vsd >= 0.26 V of the 0.30 V left at ss_cold with
* the inputs at VCMI. L = 2 um for ro (CM rejection, PSRR).
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=400 L=2 ad=116 as=116 pd=800.58 ps=800.58
* Steer the tail
* lvt for headroom (Vsg 0.58 V tt, 0.77 V ss_cold), gm/ID 12.7 (table pfet_01v8_lvt L 1),
* 200 um^2 a device for 1/f (the kit's lowest flicker coefficient). INP's drain folds into
* the OUTN branch, so OUTN falls as INP rises. gm about 2.5 mS against about 2 pF and a
* feedback factor near 0.7 puts the loop's crossover near 70 MHz (ota1 bench).
XM1 FN INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=1 ad=58 as=58 pd=400.58 ps=400.58
XM2 FP INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=1 ad=58 as=58 pd=400.58 ps=400.58

* Source the output branches
* 100 uA, half the tail, so both cascodes stay on at full slew; the tail's density, so one
* replica in hosta_bias serves both. L = 2 um for ro and 1/f.
XM3 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.58 ps=400.58
XM4 SN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.58 ps=400.58
* L = 1 um: at 0.5 um gm/gds was 22 and the PMOS side held the gain to 61 dB.
XM5 OUTP VCP SP VDD sky130_fd_pr__pfet_01v8_lvt W=160 L=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
XM6 OUTN VCP SN VDD sky130_fd_pr__pfet_01v8_lvt W=160 L=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* Cascode the folding nodes
* gm 1.6 mS against about 1 pF on the folding node puts its pole near 250 MHz, about 3.5
* times the loop's crossover.
XM7 OUTP VCN FP VSS sky130_fd_pr__nfet_01v8 W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XM8 OUTN VCN FN VSS sky130_fd_pr__nfet_01v8 W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* Sink the folded current
* 1200 um^2 a side at L = 4 um: the nfet's flicker coefficient is about 8 times the lvt
* pfet's, and the sinks set OTA1's 1/f noise (ota1_noise bench). Half of each sink sits on
* CMC, so an imbalance of 1% moves the output CM by about 1.6 mV. gm/ID about 12.5 (table
* nfet_01v8 L 4), Vdsat 0.14 V of their 0.25 V at tt.
XM9 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=150 L=4 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM10 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=150 L=4 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM11 FP CMC VSS VSS sky130_fd_pr__nfet_01v8 W=150 L=4 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM12 FN CMC VSS VSS sky130_fd_pr__nfet_01v8 W=150 L=4 ad=43.5 as=43.5 pd=300.58 ps=300.58

* Derive the CMFB reference CMR
* The loop settles where CMC - Vocm = CMR - VCMO, so CMR must be the gate voltage that
* balances the branches: a 20 uA replica of a half circuit at the OTA's densities and node
* voltages, its CMFB sink diode-connected through the NMOS cascode, so that the bias lines'
* own errors cancel.
XRS RS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRC CMR VCP RS VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRN CMR VCN RF VSS sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRF RF VBN VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRM RF CMR VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=4 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Sense the output CM
* One 0.25 pF unit a side, top plate on CMC, the high-impedance node.
XCCP CMC OUTP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCCN CMC OUTN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
* Refresh the CMFB charge
* 0.10 pF a side takes CMR - VCMO in P2 and is laid across Cc in P1, so it never loads the
* output while the integrator settles, and removes 0.29 of the CM error a cycle.
XCSP CAP CBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSN CAN CBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
* lvt gates, tgc of the on-resistance table (tools/ron.py): 7.7 kohm at worst, so two in
* series charge 0.1 pF in 1.5 ns. Regular-Vt gates read 0.5 to 3.8 Mohm at ss_cold near
* 0.85 V and stalled the refresh.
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

.ends hosta_ota
