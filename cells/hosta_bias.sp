* hosta_bias: cascode bias distribution for the two folded-cascode OTAs, and the VCMO/VCMI
* common-mode levels, from the bench current IBIAS.
*
* Ports (levels at tt, 1.8 V, 27 C; corner values from benches/blocks/bias.sp):
*   VDD VSS   1.62 .. 1.98 V supply, ground
*   IBIAS     10 uA into the pin from the bench (current source from VDD, 10 Mohm beside);
*             the pin sits on an nfet diode, about 0.68 V
*   VREFP VREFN  1.40 / 0.40 V reference (the VCM string hangs between them, 5 uA)
*   VCMO      0.80 V: OTA output common mode, summer reset level (decoupled 10.1 pF)
*   VCMI      0.55 V: OTA input common mode, integrator top plates (decoupled 10.1 pF)
*   VBP       PMOS current-source gate: replica pfet_01v8_lvt W=20 L=2 at 10 uA with its
*             drain held near VDD - 0.3 V (OTA tail W=200 L=2 100 uA, sources W=100 L=2 50 uA)
*   VCP       PMOS cascode gate, VDD - 0.3 V - Vsg(cascode) (OTA cascodes W=80 L=1 50 uA)
*   VCN       NMOS cascode gate, 0.25 V + Vgs(cascode) (OTA cascodes nfet W=40 L=1 50 uA)
*   VBN       NMOS sink gate and CMFB reference: the IBIAS diode's voltage through a
*             20 kohm poly resistor (OTA sinks nfet W=120+30 L=4, 100 uA a side)
* Every bias line is a gate line: the OTAs draw no DC current from it (the CMFB capacitors
* on VBN and VCMO take a few fC a cycle).
*
* Numbers that set the sizes (the OTA's bias interface, hosta_ota header):
*   - one current density per device type, copied from the OTA: sinks 10 uA per 15 um of
*     nfet_01v8 L=4, sources 10 uA per 20 um of pfet_01v8_lvt L=2, PMOS cascodes 10 uA per
*     16 um of pfet_01v8_lvt L=1; so each replica here carries 10 uA; the tables
*     (build/gmid/<device>_<corner>.csv, tools/gmid.py) give at those densities: sink
*     nfet_01v8 L 4 at 0.67 uA/um gm/ID 12.8 (tt) / 14.8 (ss_cold), Vdsat 0.14 / 0.11 V;
*     source pfet_01v8_lvt L 2 at 0.5 uA/um gm/ID 8.7, Vdsat 0.19 V; cascode
*     pfet_01v8_lvt L 1 at 0.625 uA/um gm/ID 10.6, Vsg 0.59 V without body effect (tt);
*   - three 10 uA branches plus IBIAS: 40 uA from VDD, 72 uW at 1.8 V (budget 100 uW);
*   - the two level-shift diodes are sized from one-off DC runs during sizing (not kept as benches;
*     10 uA, three corners): nfet_01v8 W=1 L=2 gives Vgs 0.994 / 1.012 / 0.968 V at
*     tt / ss_cold / ff_hot against the 1.004 / 1.062 / 0.957 V that VCN needs (the table,
*     at W 5 um and 10 uA/um, reads 0.961 / 0.970 / 0.950 V: the narrow device sits
*     higher); the VCP diode, pfet_01v8_lvt W=1.2 L=1, below;
*   - VCM string: 200 kohm of res_high_po (w = 1 um) between VREFP and VREFN, 5 uA, taps
*     at 0.60 and 0.85 of the drop from VREFP; decoupling sized for a kick near 1 mV
*     (a few fC a cycle of switch charge and CMFB refresh into 5 and 10 pF; the quant
*     bench reads 0.15 / 0.70 / 1.60 mV at ss_cold / tt / ff_hot, a common-mode step that
*     both summer plates and both CMFB sides see alike), and the
*     string's Thevenin resistance (48 and 26 kohm) gives a recovery of about 1.3 cycles.
* No start-up circuit is needed: every branch hangs from the IBIAS diode, which the bench
* current sets whatever the other lines do (start-up shown by the startup bench, benches/startup.sp).
.subckt hosta_bias VDD VSS IBIAS VREFP VREFN VCMO VCMI VBP VCP VCN VBN

* Input diode: 10 uA at the OTA sinks' density (W/L 15/4, gm/ID about 15, weak-moderate
* inversion); L = 4 um for matching (60 um^2: sigma Vt about 0.7 mV, about 1% of current).
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
* VBN: the diode's voltage through 20 kohm; with the OTAs' 16 pF of sink gates it filters the
* bench current's noise above 0.4 MHz. No DC flows in it.
XRBN IBIAS VBN VSS sky130_fd_pr__res_high_po W=1 L=60.4
* Sinks of the three 10 uA branches: copies of the input diode (mirror ratio 1).
XMN1 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMN2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
* VCP: a diode of weaker W/L than the cascodes (1.2/1 against 16/1), so that its Vsg is
* the cascode's Vsg plus about 0.3 V: the sources' Vsd. Table: 8.3 uA/um at L 1 gives Vsg
* 0.99 / 1.12 / 0.87 V (tt / ss_cold / ff_hot) against the cascode's 0.59 / 0.78 / 0.41 V
* plus its body effect. In place (ota1 bench) the OTA's sources keep 0.10 to 0.11 V over
* their Vdsat at all three corners, and OTA1's gain is 66.7 to 67.1 dB; W = 1.8 um with
* replicas of the OTA's first cascodes (8/0.5) left them 0.03 V and the gain at 61.2 dB.
XMP1 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.2 L=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* VBP: low-voltage cascode replica of the OTA's PMOS source and cascode; the gate is taken
* from the cascode's drain, so the source device sees the OTA's Vsd (about 0.3 V).
XMP2 NP2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP3 VBP VCP NP2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* VCN: 10 uA from a cascoded copy of the source into an nfet diode whose Vgs is the OTA
* cascode's Vgs (OTA: W=40 L=1 at 50 uA, Vsb 0.25 V) plus 0.25 V, the sinks' Vds; in place
* the sinks keep 0.125 to 0.133 V over their Vdsat (ota1 bench).
XMP4 NP4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP5 VCN VCP NP4 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN3 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCM string, VREFP - 120k - VCMO - 50k - VCMI - 30k - VREFN (one width, lengths in ratio;
* l includes the model's 0.247 um end allowance).
XRS1 VREFP VCMO VSS sky130_fd_pr__res_high_po W=1 L=368.3
XRS2 VCMO VCMI VSS sky130_fd_pr__res_high_po W=1 L=152.8
XRS3 VCMI VREFN VSS sky130_fd_pr__res_high_po W=1 L=91.2
* Decoupling: top plate on the level, bottom plate on VSS (its 10% parasitic is then shorted).
* Units of 25 x 25 um (1.27 pF): eight on VCMO, eight on VCMI (10.1 pF each).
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

* Estimated wire loads of the undrawn cell: 10 fF on each local net.
CWNP2 NP2 VSS 10f
CWNP4 NP4 VSS 10f
.ends hosta_bias
