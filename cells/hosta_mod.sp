* Whole modulator
.include hosta_bias.sp
.include hosta_clkgen.sp
.include hosta_int1.sp
.include hosta_int2.sp
.include hosta_quant.sp

.subckt hosta_mod VDD VSS INP INN VREFP VREFN CLK IBIAS YOUT V1P V1N V2P V2N

* Bias and common-mode levels: one set of cascode bias lines serves both OTAs.
XBIAS VDD VSS IBIAS VREFP VREFN VCMO VCMI VBP VCP VCN VBN hosta_bias

* Clock phases: P1 sample, P2 integrate, D = delayed (bottom plate), B = complement,
* PC = comparator clock (high = evaluate, rises after P1D falls).
XCLK VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PC hosta_clkgen

* First integrator: Cs1 samples X in P1, takes the DAC level (DP/DN) in P2.
XINT1 VDD VSS INP INN VREFP VREFN VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB
+ DP DPB DN DNB V1P V1N V2P V2N VBP VCP VCN VBN hosta_int1

* Second integrator: Cs2 samples V1 in P1, dumps into Ci2 in P2.
XINT2 VDD VSS V1P V1N VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB
+ V2P V2N VBP VCP VCN VBN hosta_int2

* Passive feedforward summer (X, V1, V2), StrongARM comparator, SR latch, DAC select.
XQ VDD VSS INP INN V1P V1N V2P V2N VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB PC
+ YOUT DP DPB DN DNB hosta_quant

* Load with the estimated wiring
* 30 fF a net between blocks, plain capacitors because they stand for wiring of the undrawn
* top level.
CWV1P V1P VSS 30f
CWV1N V1N VSS 30f
CWV2P V2P VSS 30f
CWV2N V2N VSS 30f
CWDP DP VSS 30f
CWDPB DPB VSS 30f
CWDN DN VSS 30f
CWDNB DNB VSS 30f
CWP1 P1 VSS 30f
CWP1B P1B VSS 30f
CWP1D P1D VSS 30f
CWP1DB P1DB VSS 30f
CWP2 P2 VSS 30f
CWP2B P2B VSS 30f
CWP2D P2D VSS 30f
CWP2DB P2DB VSS 30f
CWPC PC VSS 30f
CWCMO VCMO VSS 30f
CWCMI VCMI VSS 30f
CWBP VBP VSS 30f
CWCP VCP VSS 30f
CWCN VCN VSS 30f
CWBN VBN VSS 30f
.ends hosta_mod
