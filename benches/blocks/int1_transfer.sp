Hosta int1_transfer: first-integrator charge transfer against X - Y
* hosta_int1 in place with hosta_int2 and the summer load (int_fixture.sp), no DC fixtures,
* started from zero. After 24 priming cycles (X = 0) each group of four cycles takes one
* input magnitude e with Y = -1, +1, +1, -1 and X = e Y, so X - Y = -(1 - e) Y: the four
* steps move V1 by +s, -s, -s, +s with s = k1 (1 - e), which keeps V1 within +-0.4 V and
* returns V2 to where the group began. Eleven values of e from -1 to +1 give X - Y from
* -2 to +2 V in 0.2 V steps, each point twice. benches/int1_transfer_post.py fits the
* change of the sampled V1 per cycle against X - Y and prints its departure from a line.
.include ../../cells/hosta_int1.sp
.include ../../cells/hosta_int2.sp
.include ../../cells/hosta_bias.sp
.include ota_bias.sp
.include int_fixture.sp
VDD vdds 0 {vdd}

* Input magnitude e a group, X sign Y
* Both change 140 ns into the cycle before the one they feed (in P2, after P1D closed).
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

* The departure sought is tens of microvolts of V1 a cycle: ngspice's default reltol of
* 1e-3 leaves millivolts. Halving the step and the tolerances moves the figures by less
* than a tenth of the level (design notes).
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 chgtol=1e-17
.control
set num_threads=1
save v(v1p) v(v1n) v(v2p) v(v2n) v(p1d) v(dp) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) v(vdd)
tran 0.05n 13.77u uic
let tend = time[length(time) - 1]
if tend lt 13.76u
  echo "ERROR: int1_transfer: the transient did not finish"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata int1_transfer.dat v(v1p) v(v1n) v(v2p) v(v2n) v(p1d) v(dp) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) v(vdd)
.endc
.end
