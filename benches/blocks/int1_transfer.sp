Hosta int1_transfer: first-integrator charge transfer against X and Y
* hosta_int1 alone with its loads, started from zero: the summer's stand-in on V1, and in
* place of hosta_int2 its sampling branch (Cs2 and its switches, top plate on VCMI), so that
* V2 is a bench source and never rails. After the priming cycles each cycle takes an X and a
* V2 drawn at random, independent of time, and the Y that a first-order loop on the ideal
* integrator would give, which keeps V1 within +-0.4 V (int1_transfer_steps.sp, written by
* tools/transfer_steps.py). benches/int1_transfer_post.py fits the change of the sampled V1
* per cycle against X, Y, V1, V2 and a slow drift, and prints the departure from that linear
* fit and the cubic terms. X is read at the sources, not at the pins: at the P1D edge the
* pins carry the switches' own kick, which depends on X and would read as distortion.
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

* Input X, V2 and the DAC select lines, a cycle at a time
* X and V2 change 140 ns into the cycle before the one they feed (in P2, after P1D opened);
* DP/DN rise 0.25 ns after the stand-in P2D with 0.3 ns edges (hosta_quant's drivers give
* 0.14 to 0.31 ns).
.include int1_transfer_steps.sp
BXP xps 0 v = 0.9 + 0.5*v(xe)
BXN xns 0 v = 0.9 - 0.5*v(xe)
RXP xps inp 50
CXP inp 0 10p
RXN xns inn 50
CXN inn 0 10p
BV2P v2ps 0 v = v(vcmo) + 0.5*v(v2d)
BV2N v2ns 0 v = v(vcmo) - 0.5*v(v2d)
RV2P v2ps v2p 50
RV2N v2ns v2n 50
RDP dps dp 50
RDPB dpbs dpb 50
RDN dns dn 50
RDNB dnbs dnb 50

* Tighten the tolerances
* The departure sought is microvolts of V1 a cycle, where ngspice's default reltol of 1e-3
* leaves millivolts. 1e-4 reads the same cubic terms as 1e-5 within a fraction of their
* standard errors, in half the time (design notes, "First-integrator charge transfer"). A
* 0.2 ns step limit reads the same cubic as 0.05 ns (design notes, "Simulation time").
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 chgtol=1e-16
.control
set num_threads=1
save v(v1p) v(v1n) v(v2p) v(v2n) v(p1) v(p1d) v(dp) v(dn) v(inp) v(inn) v(xps) v(xns) v(vrefp) v(vrefn) v(vdd)
tran 0.2n 29.91u uic
let tend = time[length(time) - 1]
if tend lt 29.9u
  echo "ERROR: int1_transfer: the transient did not finish"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata int1_transfer.dat v(v1p) v(v1n) v(v2p) v(v2n) v(p1) v(p1d) v(dp) v(dn) v(inp) v(inn) v(xps) v(xns) v(vrefp) v(vrefn) v(vdd)
.endc
.end
