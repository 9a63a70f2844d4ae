* ota_bias: bench supply wiring, references and stand-in bias lines for the OTA benches
* (benches/blocks/ota_fixture.sp, benches/blocks/ota1_noise.sp); to be replaced by hosta_bias.
* The including deck defines the supply source on node vdds.
* Supply wiring: 1 ohm from the bench source to the pin.
RVDD vdds vdd 1
* Reference 1.40 / 0.40 V through 10 ohm each.
VRP vrps 0 1.4
RRP vrps vrefp 10
VRN vrns 0 0.4
RRN vrns vrefn 10
* Stand-in bias (hosta_bias's interface, cells/hosta_ota.sp header): 10 uA bench currents
* with 10 Mohm beside them into replicas of the OTA's devices; 5 pF on each line.
IBP vbp 0 10u
RIBP vbp 0 10Meg
XRBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
CBP vbp 0 5p
IBN vdd vbn 10u
RIBN vdd vbn 10Meg
XRBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=15 L=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
CBN vbn 0 5p
* VCN: cascode replica over a triode device that holds about 0.25 V (the sinks' Vds).
ICN vdd vcn 10u
RICN vdd vcn 10Meg
XRCN1 vcn vcn rcn 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRCN2 rcn vcn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
CCN vcn 0 5p
* VCP: cascode replica under a triode device that holds about 0.3 V (the sources' Vsd).
ICP vcp 0 10u
RICP vcp 0 10Meg
XRCP1 vcp vcp rcp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRCP2 rcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
CCP vcp 0 5p
* VCMO and VCMI: 0.80 / 0.55 V through 1 kohm, 20 pF at the line.
VCMOS vcmos 0 0.8
RCMO vcmos vcmo 1k
CCMO vcmo 0 20p
VCMIS vcmis 0 0.55
RCMI vcmis vcmi 1k
CCMI vcmi 0 20p

