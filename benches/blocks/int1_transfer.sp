Hosta int1_transfer: first-integrator charge transfer against X and Y
* hosta_int1 alone with its loads, started from zero: the summer's stand-in on V1, and in
* place of hosta_int2 its sampling branch (Cs2 and its switches, top plate on VCMI), so that
* V2 is a bench source and never rails. After 24 priming cycles (X = 0) each group of four
* cycles takes one input magnitude e with Y = -1, +1, +1, -1 and X = e Y, so X - Y =
* -(1 - e) Y: the four steps move V1 by +s, -s, -s, +s with s = k1 (1 - e), which keeps V1
* within +-0.45 V. Eleven values of e from -1 to +1 give X - Y from -2 to +2 V in 0.2 V
* steps, each point twice. V2 alternates between +0.3 and -0.3 V every three cycles, so the
* resonator's term is fitted apart from V1's. benches/int1_transfer_post.py fits the change
* of the sampled V1 per cycle against X, Y, V1 and V2 and prints the departure from that
* linear fit. X is read at the sources, not at the pins: at the P1D edge the pins carry the
* switches' own kick, which depends on X and would read as distortion of the input.
.include ../../cells/hosta_int1.sp
.include ../../cells/hosta_bias.sp
.include ota_bias.sp
.include phases.sp
.include sumload.sp
VDD vdds 0 {vdd}

XINT1 vdd 0 inp inn vrefp vrefn vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb v1p v1n v2p v2n vbp vcp vcn vbn hosta_int1
XL1P vdd 0 v1p vcmo p1 p1b ota_sumload
XL1N vdd 0 v1n vcmo p1 p1b ota_sumload

* Stand-in for integrator 2's input: hosta_int2's Cs2 branch, its virtual ground on VCMI
.subckt int2_load VDD VSS V1 VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB
XCS T B sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XSXN B P1D V1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSXP B P1DB V1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XST1N T P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XST1P T P1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XST2N T P2 VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XST2P T P2B VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRN B P2D VCMO VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRP B P2DB VCMO VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
CBB B VSS 35f
CBT T VSS 10f
.ends int2_load
XL2P vdd 0 v1p vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db int2_load
XL2N vdd 0 v1n vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db int2_load

* Input magnitude e a group, X sign Y
* Both change 140 ns into the cycle before the one they feed (in P2, after P1D opened).
VXE xe 0 pwl(0 0
+ {140n+23*tclk} 0 {141n+23*tclk} 0.0
+ {140n+27*tclk} 0.0 {141n+27*tclk} 0.8
+ {140n+31*tclk} 0.8 {141n+31*tclk} -0.8
+ {140n+35*tclk} -0.8 {141n+35*tclk} 0.4
+ {140n+39*tclk} 0.4 {141n+39*tclk} -0.4
+ {140n+43*tclk} -0.4 {141n+43*tclk} 1.0
+ {140n+47*tclk} 1.0 {141n+47*tclk} -1.0
+ {140n+51*tclk} -1.0 {141n+51*tclk} 0.6
+ {140n+55*tclk} 0.6 {141n+55*tclk} -0.6
+ {140n+59*tclk} -0.6 {141n+59*tclk} 0.2
+ {140n+63*tclk} 0.2 {141n+63*tclk} -0.2)
VXS xs 0 pulse(-1 1 140n 1n 1n {2*tclk-1n} {4*tclk})
BXP xps 0 v = 0.9 + 0.5*v(xe)*v(xs)
BXN xns 0 v = 0.9 - 0.5*v(xe)*v(xs)
RXP xps inp 50
CXP inp 0 10p
RXN xns inn 50
CXN inn 0 10p

* V2: +-0.3 V about VCMO, six-cycle period, changing with X
VV2 v2d 0 pulse(-0.3 0.3 140n 1n 1n {3*tclk-1n} {6*tclk})
BV2P v2ps 0 v = v(vcmo) + 0.5*v(v2d)
BV2N v2ns 0 v = v(vcmo) - 0.5*v(v2d)
RV2P v2ps v2p 50
RV2N v2ns v2n 50

* DAC select, Y = -1 +1 +1 -1 repeated
* DP/DN follow P2D with 0.3 ns edges (hosta_quant's drivers give 0.14 to 0.31 ns); each line
* is two pulse sources in series, one window a four-cycle period each.
VDP1 dps dpm pulse(0 {vdd} {97.6n+tclk} 0.3n 0.3n 91n {4*tclk})
VDP2 dpm 0 pulse(0 {vdd} {97.6n+2*tclk} 0.3n 0.3n 91n {4*tclk})
VDPB1 dpbs dpbm pulse({vdd} 0 {97.6n+tclk} 0.3n 0.3n 91n {4*tclk})
VDPB2 dpbm 0 pulse(0 {-vdd} {97.6n+2*tclk} 0.3n 0.3n 91n {4*tclk})
VDN1 dns dnm pulse(0 {vdd} 97.6n 0.3n 0.3n 91n {4*tclk})
VDN2 dnm 0 pulse(0 {vdd} {97.6n+3*tclk} 0.3n 0.3n 91n {4*tclk})
VDNB1 dnbs dnbm pulse({vdd} 0 97.6n 0.3n 0.3n 91n {4*tclk})
VDNB2 dnbm 0 pulse(0 {-vdd} {97.6n+3*tclk} 0.3n 0.3n 91n {4*tclk})
RDP dps dp 50
RDPB dpbs dpb 50
RDN dns dn 50
RDNB dnbs dnb 50

* Tighten the tolerances: the departure sought is tens of microvolts of V1 a cycle, and
* ngspice's default reltol of 1e-3 leaves millivolts.
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 chgtol=1e-17
.control
set num_threads=1
save v(v1p) v(v1n) v(v2p) v(v2n) v(p1d) v(dp) v(dn) v(inp) v(inn) v(xps) v(xns) v(vrefp) v(vrefn) v(vdd)
tran 0.05n 13.77u uic
let tend = time[length(time) - 1]
if tend lt 13.76u
  echo "ERROR: int1_transfer: the transient did not finish"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata int1_transfer.dat v(v1p) v(v1n) v(v2p) v(v2n) v(p1d) v(dp) v(dn) v(inp) v(inn) v(xps) v(xns) v(vrefp) v(vrefn) v(vdd)
.endc
.end
