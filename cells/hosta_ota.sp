* hosta_ota: fully differential folded-cascode OTA with a Castello switched-capacitor CMFB.
* PMOS-input pair (pfet_01v8_lvt), NMOS folding sinks and cascodes, cascoded PMOS sources.
* Used in hosta_int1 (OTA1); cells/hosta_ota2.sp is OTA2, the same circuit at half the width.
*
* Ports:
*   VDD VSS    1.62 .. 1.98 V supply, ground
*   INP INN    inputs, CM = VCMI = 0.55 V (top plates of the integrator capacitors)
*   OUTP OUTN  outputs, CM = VCMO = 0.80 V, range 0.35 .. 1.25 V a side at 1.62 V;
*              OUTP = +A (INP - INN)
*   VBP VCP VCN VBN  bias lines from hosta_bias (gate lines; levels at tt, 1.8 V):
*     VBP  PMOS source gate: replica pfet_01v8_lvt W=20 L=2 at 10 uA, drain at VDD-0.30 V
*          (1.14 V tt, 0.77 V ss_cold, 1.48 V ff_hot)
*     VCP  PMOS cascode gate: VDD - 0.30 V - Vsg(pfet_01v8_lvt W=16 L=1, 10 uA)
*          (0.90 V tt, 0.52 V ss_cold, 1.25 V ff_hot)
*     VCN  NMOS cascode gate: 0.25 V + Vgs(nfet_01v8 W=8 L=1, 10 uA)
*          (1.00 V tt, 1.06 V ss_cold, 0.96 V ff_hot)
*     VBN  NMOS sink gate of the fixed half: replica nfet_01v8 W=15 L=4 at 10 uA (0.68 V tt,
*          0.73 ss_cold, 0.64 ff_hot)
*   VCMO       0.80 V output common-mode target (CMFB reference)
*   P1 P1B P2 P2B  non-overlapping phases, rail to rail: the CMFB capacitors Cs are
*              charged to CMR - VCMO in P2 and shared with the sense capacitors in P1
*              (so they never load the output while an integrator settles in P2)
*
* Numbers that set the sizes (architecture "Budgets"; tables build/gmid/<device>_tt.csv
* from tools/gmid.py; figures in place from
* benches/ota1.sp, benches/blocks/ota1_step.sp and ota1_noise.sp):
*   tail 200 uA: 100 uA a side of slewing into about 1 pC (DAC step 1.7 V x Cs1 0.6). At
*   100 uA (W/2 of every device) OTA1's settling in P2 bent the charge transfer (in-band cubic
*   554 ppm/V^2 at ss_cold on the schematic, int1_transfer bench); twice the current and width
*   gave 366 (design notes, "First-integrator charge transfer").
*   top sources 100 uA a side = tail/2, so both cascodes stay on at full slew and the
*   slewing current is +-100 uA a side; sinks carry 200 uA a side. With the 20 uA CMFB
*   reference replica, 420 uA, 0.76 mW at 1.8 V.
*   Loop UGF: gm1 about 1.27 mS in place (W=200 L=1 lvt at 0.5 uA/um, gm/ID 12.7; table:
*   gm/ID 10 at 0.744 uA/um, L = 1 um), beta = Ci1/(Ci1 + Cs1 + Cin) about 0.7 into about
*   2 pF: near 70 MHz; phase margin in integrator 1 in the ota1 bench (>= 55 deg).
*   DC gain: gm1 Rout, Rout = (gm5 ro5 ro3) || (gm7 ro7 (ro9 || ro11 || ro1)); cascodes at
*   L = 1 um (table gm/gds: nfet 158, lvt pfet 65); 67.1 dB tt, 66.8 dB ss_cold
*   (ota1 bench, biased by hosta_bias).
*   Output range at ss_cold: 0.25 V (sink Vds) + 0.08 V (cascode Vdsat) = 0.33 V low;
*   1.62 - 0.30 - 0.10 = 1.22 V high.
*   1/f: sinks 1200 um^2 each at L = 4 um (>= 500 um^2 and L >= 4 um; the nfet's flicker
*   coefficient is about 8x the lvt pfet's). In place they run at gm/ID 12.8 (Vdsat
*   0.14 V of their 0.25 V). At half the width they gave 79% of OTA1's in-band input noise,
*   whose 1/f was 7.6e-11 V^2 at tt against the 1.5e-10 V^2 budget (ota1_noise bench).
*   CMFB: sense Cc = 0.25 pF a side, Cs = 0.10 pF a side: each cycle removes
*   Cs/(Cs + Cc) = 0.29 of the CMFB error. The loop settles where CMC - Vocm = CMR - VCMO,
*   so the output CM error is CMR less the gate voltage that balances the branches. CMR
*   comes from a one-tenth replica of a half circuit, with its CMFB sink diode-connected
*   through its cascode, so the bias lines' own errors cancel. Half of each sink is under
*   feedback: an imbalance of 1% moves the CM by about 1.6 mV (gm/ID 12.8), against 4 mV
*   with one fifth. The replica kept its size when the OTA doubled (same densities).
*   Replica mismatch and the tail's Vsd (0.22 to 0.83 V against the
*   replica's 0.3 V) are what is left.
.subckt hosta_ota VDD VSS INP INN OUTP OUTN VBP VCP VCN VBN VCMO P1 P1B P2 P2B

* Tail: 200 uA at 10 uA per 20 um (Vdsat 0.19 V tt, 0.15 V ss_cold); needs Vsd >= 0.26 V,
* has 1.62 - 0.55 - 0.77 = 0.30 V at ss_cold. L = 2 um for ro (CM rejection, PSRR).
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=400 L=2 ad=116 as=116 pd=800.58 ps=800.58
* Input pair: lvt for headroom (Vsg 0.58 V tt, 0.77 V ss_cold at 100 uA), gm/ID 12.7,
* 200 um^2 a device for 1/f (lvt pfet has the lowest flicker coefficient of the kit's MOS).
* INP's drain folds into the OUTN branch: INP up -> less current into FN -> OUTN falls.
XM1 FN INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=1 ad=58 as=58 pd=400.58 ps=400.58
XM2 FP INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=1 ad=58 as=58 pd=400.58 ps=400.58

* PMOS top sources: 100 uA = tail/2 (full slew keeps both cascodes on), same density as the
* tail so one replica serves both; L = 2 um for ro and 1/f.
XM3 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.58 ps=400.58
XM4 SN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.58 ps=400.58
* PMOS cascodes: L = 1 um (at L = 0.5 um gm/gds was 22 and the PMOS side held the gain
* to 61 dB); Vdsat 0.14 V tt at 100 uA; gm 1.1 mS keeps their source pole near 1 GHz.
XM5 OUTP VCP SP VDD sky130_fd_pr__pfet_01v8_lvt W=160 L=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
XM6 OUTN VCP SN VDD sky130_fd_pr__pfet_01v8_lvt W=160 L=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* NMOS cascodes: 100 uA, L = 1 um for gm ro (the NMOS side's Rout), Vdsat 0.10 V tt;
* gm 1.6 mS against about 1 pF on the folding node: non-dominant pole near 250 MHz,
* about 3.5x the loop UGF.
XM7 OUTP VCN FP VSS sky130_fd_pr__nfet_01v8 W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XM8 OUTN VCN FN VSS sky130_fd_pr__nfet_01v8 W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* Folding sinks, 200 uA a side at 10 uA per 15 um, L = 4 um (1/f budget, R5): fixed half
* 100 uA on VBN, CMFB half 100 uA on CMC; 1200 um^2 a side in all. Vdsat 0.14 V tt in 0.25 V
* (table nfet_01v8 L = 4 um: 0.67 uA/um is gm/ID about 12.5).
XM9 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=150 L=4 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM10 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=150 L=4 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM11 FP CMC VSS VSS sky130_fd_pr__nfet_01v8 W=150 L=4 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM12 FN CMC VSS VSS sky130_fd_pr__nfet_01v8 W=150 L=4 ad=43.5 as=43.5 pd=300.58 ps=300.58

* Derive the CMFB reference CMR
* One tenth of a half circuit at the OTA's densities and node voltages: top source and half
* tail in one device, both cascodes, and the split sink with its CMFB half diode-connected
* through the NMOS cascode. 20 uA. Its sinks are 60 um^2 each; with mismatch the output CM
* stays within 5 mV (psrr bench, 30 samples at ss_cold).
XRS RS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRC CMR VCP RS VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRN CMR VCN RF VSS sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRF RF VBN VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRM RF CMR VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=4 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Castello CMFB. Sense capacitors from each output to the CMC node (top plate on CMC, the
* high-impedance node); 0.25 pF a side (one 0.25 pF unit), 15% of the integrator load.
XCCP CMC OUTP sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCCN CMC OUTN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
* Switched capacitors, 0.10 pF a side: charged to CMR - VCMO in P2 (top plate on CMR,
* bottom on VCMO), laid across Cc in P1; the CMC node converges to CMR + (Vocm - VCMO).
XCSP CAP CBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSN CAN CBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
* CMFB switches: lvt transmission gates, nfet 2/0.15 and pfet 4/0.35 (tgc of the
* on-resistance table, tools/ron.py): 7.7 kohm at worst, at ss_cold near 0.85 V, so two in
* series charge 0.1 pF with a 1.5 ns time constant, 60 of them in a phase. Regular-Vt gates
* read 0.5 to 3.8 Mohm there and stalled the refresh.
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
