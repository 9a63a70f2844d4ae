Hosta ota1_step: first-integrator step response at three step sizes
* hosta_int1 in place with hosta_int2 and the summer load (int_fixture.sp), without the AC
* benches' DC fixtures, started from zero. Y runs -1, +1, +1, -1 and X = a Y, so that
* X - Y = -(1 - a) Y and V1 moves by +d, -d, -d, +d around a base level in every four
* cycles, with d = k1 (1 - a):
*   cycles  0..23  priming, a = 0 (X - Y = +-1.0 V from cycle 8, no DAC step before)
*   cycles 24..31  a = +0.7, X - Y = +-0.3 V
*   cycles 32..39  a = 0, X - Y = +-1.0 V
*   cycles 40..47  a = -0.7, X - Y = +-1.7 V; cycle 40 takes a = -0.75 (X - Y = +1.75 V),
*                  which lifts the base by 10 mV, so that V1 swings between +0.01 and
*                  +0.35 V and down to -0.33 V
* benches/ota1_step_post.py reads the last four cycles of each size.
*
* Rows dac_kick_high and dac_kick_low read v1_max_v and v1_min_v, the extremes of either
* OTA1 output over cycles 44 and 45: the up step to V1's sampled peak of +0.35 V and the
* down step from it, where the kick pushes outward. Their 1.25 V bound is the folded
* cascode's range at 1.62 V; the OTA's own ceiling at ss_cold is 1.22 V (hosta_ota,
* output range), 30 mV under the row.
.include ../../cells/hosta_int1.sp
.include ../../cells/hosta_int2.sp
.include ../../cells/hosta_bias.sp
.include ota_bias.sp
.include int_fixture.sp
VDD vdds 0 {vdd}

* Input X = a Y
* Both sources change 140 ns into the cycle before the one they feed (in P2, after P1D
* opened), so each P1 samples one value.
VXA xa 0 pwl(0 0
+ {140n+23*tclk} 0 {141n+23*tclk} 0.7
+ {140n+31*tclk} 0.7 {141n+31*tclk} 0
+ {140n+39*tclk} 0 {141n+39*tclk} -0.75
+ {140n+40*tclk} -0.75 {141n+40*tclk} -0.7)
VXY xy 0 pulse(-1 1 140n 1n 1n {2*tclk-1n} {4*tclk})
BXP xps 0 v = 0.9 + 0.5*v(xa)*v(xy)
BXN xns 0 v = 0.9 - 0.5*v(xa)*v(xy)
RXP xps inp 50
CXP inp 0 10p
RXN xns inn 50
CXN inn 0 10p

* DAC select, Y = -1, +1, +1, -1 repeated from cycle 8
* Both lines stay low in cycles 0..7, while OTA1 and its bias start: a DAC step into an OTA
* that is not yet up leaves V1 off its base (about +0.09 V at tt when Y ran from cycle 0),
* and V2 then ramps into its rail. With no step the circuit's symmetry keeps V1 and V2 at
* zero. DP/DN follow P2D with 0.3 ns edges (hosta_quant's drivers give 0.14 to 0.31 ns);
* each line is two pulse sources in series, one window a four-cycle period each.
VDP1 dps dpm pulse(0 {vdd} {97.6n+9*tclk} 0.3n 0.3n 91n {4*tclk})
VDP2 dpm 0 pulse(0 {vdd} {97.6n+10*tclk} 0.3n 0.3n 91n {4*tclk})
VDPB1 dpbs dpbm pulse({vdd} 0 {97.6n+9*tclk} 0.3n 0.3n 91n {4*tclk})
VDPB2 dpbm 0 pulse(0 {-vdd} {97.6n+10*tclk} 0.3n 0.3n 91n {4*tclk})
VDN1 dns dnm pulse(0 {vdd} {97.6n+8*tclk} 0.3n 0.3n 91n {4*tclk})
VDN2 dnm 0 pulse(0 {vdd} {97.6n+11*tclk} 0.3n 0.3n 91n {4*tclk})
VDNB1 dnbs dnbm pulse({vdd} 0 {97.6n+8*tclk} 0.3n 0.3n 91n {4*tclk})
VDNB2 dnbm 0 pulse(0 {-vdd} {97.6n+11*tclk} 0.3n 0.3n 91n {4*tclk})
RDP dps dp 50
RDPB dpbs dpb 50
RDN dns dn 50
RDNB dnbs dnb 50

* The residue sought is microvolts of V1 at the end of P2, where ngspice's default reltol
* of 1e-3 leaves tenths of a millivolt.
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 chgtol=1e-17
.control
set num_threads=1
save v(v1p) v(v1n) v(v2p) v(v2n) v(xint1.gp) v(xint1.gn) v(p1) v(p1d) v(p2) v(dp) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) v(vdd)
tran 0.1n 9.55u uic
let tend = time[length(time) - 1]
if tend lt 9.54u
  echo "ERROR: ota1_step: the transient did not finish"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata ota1_step.dat v(v1p) v(v1n) v(v2p) v(v2n) v(xint1.gp) v(xint1.gn) v(p1) v(p1d) v(p2) v(dp) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) v(vdd)
.endc
.end
