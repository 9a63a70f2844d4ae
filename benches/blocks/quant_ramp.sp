Hosta quant_ramp: quantizer offset and hysteresis from a slow input ramp
* hosta_quant with its real neighbours, as in quant.sp: hosta_clkgen makes the phases from a
* 50 ohm clock and hosta_bias makes VCMO. V1 and V2 stay at zero (0.8 V a side) and X
* ramps up and then down across the decision level, one decision a cycle, in two passes:
*   coarse  6 cycles at X = -1.0 V, then up to +1.0 V and back in 40 cycles each way
*           (50 mV a cycle); the two flips give the centre of the fine pass
*   fine    the same over the centre +-50 mV in 25.25 cycles each way (4 mV a cycle; the
*           quarter cycle puts the falling leg's samples halfway between the rising leg's)
* benches/quant_ramp_post.py reads the fine pass, finds the X at which Y flips in each
* direction and prints the offset and hysteresis referred to X, the summer's unit-weight
* input: the loop's U = X + c1 V1 + c2 V2 is in these units. At the comparator they are
* 0.0467 V per volt of X (quant.sp).
.include ../../cells/hosta_clkgen.sp
.include ../../cells/hosta_bias.sp
.include ../../cells/hosta_quant.sp
.param tclk = {1/5.12e6}
.param xc = 0
.param span = 1.0
.param ncyc = 40
.param tstart = {6*tclk}
.param tramp = {ncyc*tclk}
VDD vdds 0 {vdd}
RVDD vdds vdd 1
VDDQ vqs 0 {vdd}
RVDDQ vqs vddq 1
VCLK clks 0 pulse({vdd} 0 {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK clks clk 50
VRP vrps 0 1.4
RRP vrps vrefp 10
VRN vrns 0 0.4
RRN vrns vrefn 10
IB vdds ibias 10u
RIB vdds ibias 10Meg

* X ramp from xc - span to xc + span and back, CM 0.9 V, 50 ohm + 10 pF a side
VINP inps 0 pwl(0 {0.9+(xc-span)/2} {tstart} {0.9+(xc-span)/2} {tstart+tramp} {0.9+(xc+span)/2}
+ {tstart+2*tramp} {0.9+(xc-span)/2})
VINN inns 0 pwl(0 {0.9-(xc-span)/2} {tstart} {0.9-(xc-span)/2} {tstart+tramp} {0.9-(xc+span)/2}
+ {tstart+2*tramp} {0.9-(xc-span)/2})
RINP inps inp 50
CINP inp 0 10p
RINN inns inn 50
CINN inn 0 10p

* V1 and V2 at zero through 100 ohm (a closed-loop OTA output)
VV1 v1s 0 0.8
RV1P v1s v1p 100
RV1N v1s v1n 100
VV2 v2s 0 0.8
RV2P v2s v2p 100
RV2N v2s v2n 100

XCLK vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db pc hosta_clkgen
XBIAS vdd 0 ibias vrefp vrefn vcmo vcmi vbp vcp vcn vbn hosta_bias
XQ vddq 0 inp inn v1p v1n v2p v2n vcmo p1 p1b p1d p1db p2 p2b p2d p2db pc yout dp dpb dn dnb hosta_quant

* Line loads of quant.sp
* The integrators' switch gates on the clock lines, four DAC switch gates on each select
* line, and 30 fF of wire on every line.
.subckt ngates g mid vss
XL1 mid g mid vss sky130_fd_pr__nfet_01v8_lvt W=25 L=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XL2 mid g mid vss sky130_fd_pr__nfet_01v8_lvt W=25 L=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
.ends
.subckt pgates g mid vdd
XL1 mid g mid vdd sky130_fd_pr__pfet_01v8_lvt W=25 L=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XL2 mid g mid vdd sky130_fd_pr__pfet_01v8_lvt W=25 L=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
.ends
VMID mid 0 0.9
XG1 p1 mid 0 ngates
XG2 p1d mid 0 ngates
XG3 p2 mid 0 ngates
XG4 p2d mid 0 ngates
XG5 p1b mid vdd pgates
XG6 p1db mid vdd pgates
XG7 p2b mid vdd pgates
XG8 p2db mid vdd pgates
XDL1 mid dp mid 0 sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XDL2 mid dn mid 0 sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XDL3 mid dpb mid vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XDL4 mid dnb mid vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
CW1 p1 0 30f
CW2 p1b 0 30f
CW3 p1d 0 30f
CW4 p1db 0 30f
CW5 p2 0 30f
CW6 p2b 0 30f
CW7 p2d 0 30f
CW8 p2db 0 30f
CW9 pc 0 30f
CW10 dp 0 30f
CW11 dpb 0 30f
CW12 dn 0 30f
CW13 dnb 0 30f
CW14 vcmo 0 30f

.control
set num_threads=1
save v(vdd) v(p1d) v(yout) v(inp) v(inn)

* Coarse pass: 86 cycles
tran 1n 16.9u
let tend = time[length(time) - 1]
if tend lt 16.8u
  echo "ERROR: quant_ramp: the coarse pass did not finish"
  quit 1
end

* Centre of the flips
* X is read where Y crosses VDD/2, 2 to 4 ns after its sample: 1 mV off at this slope.
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let vx = v(inp) - v(inn)
meas tran tup when v(yout)=$&vh rise=1 from=1.2u
meas tran tdown when v(yout)=$&vh fall=1 from=8.99u
meas tran xup find vx at=$&tup
meas tran xdown find vx at=$&tdown
let xmid = (xup + xdown)/2
echo "quant_ramp: coarse flips at X = $&xup V up, $&xdown V down"

* Fine pass: 57 cycles
* The coarse centre is within 25 mV of the true one, so +-50 mV holds both flips for a
* hysteresis under 50 mV. The default reltol of 1e-3 moved the flips of the symmetric
* comparator by up to 4 mV of X (0.2 mV at the comparator) from run to run; 1e-4 holds them
* to 1 mV.
alterparam xc = $&xmid
alterparam span = 0.05
alterparam ncyc = 25.25
reset
option reltol=1e-4
tran 1n 11.2u
let tend = time[length(time) - 1]
if tend lt 11.1u
  echo "ERROR: quant_ramp: the fine pass did not finish"
  quit 1
end

* Record on the 1 ns grid
* Y is held for a whole cycle, and X moves under 0.03 mV a ns.
linearize v(vdd) v(p1d) v(yout) v(inp) v(inn)
set wr_singlescale
set wr_vecnames
wrdata quant_ramp.dat v(vdd) v(p1d) v(yout) v(inp) v(inn)
.endc
.end
