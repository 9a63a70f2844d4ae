Hosta quant block bench: summer weights, comparator delay at 1 mV, kickback, DAC-select edges
* The quantizer runs with its real neighbours: hosta_clkgen makes the phases from a 50 ohm
* clock, hosta_bias makes VCMO from the VREF string. Inputs step once a cycle in the middle
* of P2, so that each P1 samples one set (differential steps, CM 0.9 V for X, 0.8 V for V1, V2):
*   cycles 0..2  all zero (clock start-up; cycle 2 gives the summer's own offset u0_mv)
*   cycle 3      X = +0.2 V, cycle 4 V1 = +20 mV, cycle 5 V2 = +20 mV: the weights
*   cycles 6..9  V1 = -2.2, +2.2, -2.2, +2.2 mV: about -1, +1, -1, +1 mV on the comparator
* Printed:
*   gain_x      summer differential output per volt of X (hand value Cx/Ctot = 40/(40 + 800
*               + about 20 fF of comparator gate, switch junction and wire) = 0.0465)
*   w1, w2      weights of V1 and V2 relative to X (hand value C1/Cx = C2/Cx = 10)
*   u0_mv       summer differential output with all inputs zero
*   uinK_mv     comparator input in cycle K (measured 0.5 ns before P1D falls)
*   dlyK_ns     PC rising to YOUT crossing (comparator, SR latch and output buffer), dly_max_ns
*   kickK_mv    largest differential excursion of the summer node from PC's rise to P2's rise
*               (kickback), kickcmK_mv its common-mode swing on the P side; kick_max_mv
*   dp_on_ns ... dnb_off_ns   10-90% edges of DP, DPB, DN, DNB
*   dac_p1d_gap_ns  DP falling through 50% to the next P1D rising through 50% (no overlap)
*   y_to_dac_ns YOUT settled to DN reaching 10%: the DAC switches only after the decision
*   vcmo_kick_mv    largest step of VCMO in the 20 ns after P2 rises (the summer's reset onto
*                   VCMO), worst of cycles 7..9
*   iq_ua       mean supply current of the quantizer, cycles 6..9
* Loads: each DAC-select line drives 4 switch gates of W = 6 um (nfet_01v8_lvt on DP/DN,
* pfet_01v8_lvt on DPB/DNB) plus 30 fF; each clock line 10 switch gates of W = 5 um plus
* 30 fF (the integrators' switches), as in clkgen.sp.
* Run: signoff sim CONFIG quant --corner tt|ss_cold|ff_hot
.include ../../cells/hosta_clkgen.sp
.include ../../cells/hosta_bias.sp
.include ../../cells/hosta_quant.sp
.param tclk = {1/5.12e6}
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
VINP inps 0 pwl(0.0000n 0.900000 146.4844n 0.900000 147.4844n 0.900000 341.7969n 0.900000 342.7969n 0.900000 537.1094n 0.900000 538.1094n 1.000000 732.4219n 1.000000 733.4219n 0.900000 927.7344n 0.900000 928.7344n 0.900000 1123.0469n 0.900000 1124.0469n 0.900000 1318.3594n 0.900000 1319.3594n 0.900000 1513.6719n 0.900000 1514.6719n 0.900000 1708.9844n 0.900000 1709.9844n 0.900000)
VINN inns 0 pwl(0.0000n 0.900000 146.4844n 0.900000 147.4844n 0.900000 341.7969n 0.900000 342.7969n 0.900000 537.1094n 0.900000 538.1094n 0.800000 732.4219n 0.800000 733.4219n 0.900000 927.7344n 0.900000 928.7344n 0.900000 1123.0469n 0.900000 1124.0469n 0.900000 1318.3594n 0.900000 1319.3594n 0.900000 1513.6719n 0.900000 1514.6719n 0.900000 1708.9844n 0.900000 1709.9844n 0.900000)
VV1P v1ps 0 pwl(0.0000n 0.800000 146.4844n 0.800000 147.4844n 0.800000 341.7969n 0.800000 342.7969n 0.800000 537.1094n 0.800000 538.1094n 0.800000 732.4219n 0.800000 733.4219n 0.810000 927.7344n 0.810000 928.7344n 0.800000 1123.0469n 0.800000 1124.0469n 0.798900 1318.3594n 0.798900 1319.3594n 0.801100 1513.6719n 0.801100 1514.6719n 0.798900 1708.9844n 0.798900 1709.9844n 0.801100)
VV1N v1ns 0 pwl(0.0000n 0.800000 146.4844n 0.800000 147.4844n 0.800000 341.7969n 0.800000 342.7969n 0.800000 537.1094n 0.800000 538.1094n 0.800000 732.4219n 0.800000 733.4219n 0.790000 927.7344n 0.790000 928.7344n 0.800000 1123.0469n 0.800000 1124.0469n 0.801100 1318.3594n 0.801100 1319.3594n 0.798900 1513.6719n 0.798900 1514.6719n 0.801100 1708.9844n 0.801100 1709.9844n 0.798900)
VV2P v2ps 0 pwl(0.0000n 0.800000 146.4844n 0.800000 147.4844n 0.800000 341.7969n 0.800000 342.7969n 0.800000 537.1094n 0.800000 538.1094n 0.800000 732.4219n 0.800000 733.4219n 0.800000 927.7344n 0.800000 928.7344n 0.810000 1123.0469n 0.810000 1124.0469n 0.800000 1318.3594n 0.800000 1319.3594n 0.800000 1513.6719n 0.800000 1514.6719n 0.800000 1708.9844n 0.800000 1709.9844n 0.800000)
VV2N v2ns 0 pwl(0.0000n 0.800000 146.4844n 0.800000 147.4844n 0.800000 341.7969n 0.800000 342.7969n 0.800000 537.1094n 0.800000 538.1094n 0.800000 732.4219n 0.800000 733.4219n 0.800000 927.7344n 0.800000 928.7344n 0.790000 1123.0469n 0.790000 1124.0469n 0.800000 1318.3594n 0.800000 1319.3594n 0.800000 1513.6719n 0.800000 1514.6719n 0.800000 1708.9844n 0.800000 1709.9844n 0.800000)
RINP inps inp 50
CINP inp 0 10p
RINN inns inn 50
CINN inn 0 10p
* integrator outputs: a closed-loop OTA output, about 100 ohm
RV1P v1ps v1p 100
RV1N v1ns v1n 100
RV2P v2ps v2p 100
RV2N v2ns v2n 100
XCLK vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db pc hosta_clkgen
XBIAS vdd 0 ibias vrefp vrefn vcmo vcmi vbp vcp vcn vbn hosta_bias
XQ vddq 0 inp inn v1p v1n v2p v2n vcmo p1 p1b p1d p1db p2 p2b p2d p2db pc yout dp dpb dn dnb hosta_quant
* the integrators' switch gates on the clock lines, and 30 fF of wire on every line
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
save vdd vcmo p1d p2 pc yout dp dpb dn dnb xq.sp xq.sn i(VDDQ)
* ten clock periods, started from rest (the phases are defined from the second)
tran 50p 1953.125n
let ud = v(xq.sp) - v(xq.sn)
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let vl = 0.1*v(vdd)[length(v(vdd))-1]
let vu = 0.9*v(vdd)[length(v(vdd))-1]
let t2 = 390.6250e-9
meas tran tpd2 when v(p1d)=$&vh fall=1 from=$&t2
let tu2 = tpd2 - 0.5e-9
meas tran u2 find ud at=$&tu2
meas tran tpc2 when v(pc)=$&vh rise=1 from=$&tpd2
meas tran tp22 when v(p2)=$&vh rise=1 from=$&tpd2
let t3 = 585.9375e-9
meas tran tpd3 when v(p1d)=$&vh fall=1 from=$&t3
let tu3 = tpd3 - 0.5e-9
meas tran u3 find ud at=$&tu3
meas tran tpc3 when v(pc)=$&vh rise=1 from=$&tpd3
meas tran tp23 when v(p2)=$&vh rise=1 from=$&tpd3
let t4 = 781.2500e-9
meas tran tpd4 when v(p1d)=$&vh fall=1 from=$&t4
let tu4 = tpd4 - 0.5e-9
meas tran u4 find ud at=$&tu4
meas tran tpc4 when v(pc)=$&vh rise=1 from=$&tpd4
meas tran tp24 when v(p2)=$&vh rise=1 from=$&tpd4
let t5 = 976.5625e-9
meas tran tpd5 when v(p1d)=$&vh fall=1 from=$&t5
let tu5 = tpd5 - 0.5e-9
meas tran u5 find ud at=$&tu5
meas tran tpc5 when v(pc)=$&vh rise=1 from=$&tpd5
meas tran tp25 when v(p2)=$&vh rise=1 from=$&tpd5
let t6 = 1171.8750e-9
meas tran tpd6 when v(p1d)=$&vh fall=1 from=$&t6
let tu6 = tpd6 - 0.5e-9
meas tran u6 find ud at=$&tu6
meas tran tpc6 when v(pc)=$&vh rise=1 from=$&tpd6
meas tran tp26 when v(p2)=$&vh rise=1 from=$&tpd6
let t7 = 1367.1875e-9
meas tran tpd7 when v(p1d)=$&vh fall=1 from=$&t7
let tu7 = tpd7 - 0.5e-9
meas tran u7 find ud at=$&tu7
meas tran tpc7 when v(pc)=$&vh rise=1 from=$&tpd7
meas tran tp27 when v(p2)=$&vh rise=1 from=$&tpd7
let t8 = 1562.5000e-9
meas tran tpd8 when v(p1d)=$&vh fall=1 from=$&t8
let tu8 = tpd8 - 0.5e-9
meas tran u8 find ud at=$&tu8
meas tran tpc8 when v(pc)=$&vh rise=1 from=$&tpd8
meas tran tp28 when v(p2)=$&vh rise=1 from=$&tpd8
let t9 = 1757.8125e-9
meas tran tpd9 when v(p1d)=$&vh fall=1 from=$&t9
let tu9 = tpd9 - 0.5e-9
meas tran u9 find ud at=$&tu9
meas tran tpc9 when v(pc)=$&vh rise=1 from=$&tpd9
meas tran tp29 when v(p2)=$&vh rise=1 from=$&tpd9
let ux_mv = (u3 - u2)*1e3
let u1_mv = (u4 - u2)*1e3
let u2_mv = (u5 - u2)*1e3
let gain_x = (u3 - u2)/0.2
let w1 = ((u4 - u2)/0.02)/gain_x
let w2 = ((u5 - u2)/0.02)/gain_x
let u0_mv = u2*1e3
echo "u0_mv = $&u0_mv"
echo "gain_x = $&gain_x"
echo "w1 = $&w1"
echo "w2 = $&w2"
meas tran ty6 when v(yout)=$&vh cross=1 from=$&tpc6
let dly6_ns = (ty6 - tpc6)*1e9
let uin6_mv = u6*1e3
echo "uin6_mv = $&uin6_mv"
echo "dly6_ns = $&dly6_ns"
meas tran kmax6 max ud from=$&tpc6 to=$&tp26
meas tran kmin6 min ud from=$&tpc6 to=$&tp26
meas tran cmax6 max v(xq.sp) from=$&tpc6 to=$&tp26
meas tran cmin6 min v(xq.sp) from=$&tpc6 to=$&tp26
let kick6_mv = 1e3*max(abs(kmax6 - u6), abs(kmin6 - u6))
let kcm6_mv = 1e3*(cmax6 - cmin6)
echo "kick6_mv = $&kick6_mv"
echo "kickcm6_mv = $&kcm6_mv"
meas tran ty7 when v(yout)=$&vh cross=1 from=$&tpc7
let dly7_ns = (ty7 - tpc7)*1e9
let uin7_mv = u7*1e3
echo "uin7_mv = $&uin7_mv"
echo "dly7_ns = $&dly7_ns"
meas tran kmax7 max ud from=$&tpc7 to=$&tp27
meas tran kmin7 min ud from=$&tpc7 to=$&tp27
meas tran cmax7 max v(xq.sp) from=$&tpc7 to=$&tp27
meas tran cmin7 min v(xq.sp) from=$&tpc7 to=$&tp27
let kick7_mv = 1e3*max(abs(kmax7 - u7), abs(kmin7 - u7))
let kcm7_mv = 1e3*(cmax7 - cmin7)
echo "kick7_mv = $&kick7_mv"
echo "kickcm7_mv = $&kcm7_mv"
meas tran ty8 when v(yout)=$&vh cross=1 from=$&tpc8
let dly8_ns = (ty8 - tpc8)*1e9
let uin8_mv = u8*1e3
echo "uin8_mv = $&uin8_mv"
echo "dly8_ns = $&dly8_ns"
meas tran kmax8 max ud from=$&tpc8 to=$&tp28
meas tran kmin8 min ud from=$&tpc8 to=$&tp28
meas tran cmax8 max v(xq.sp) from=$&tpc8 to=$&tp28
meas tran cmin8 min v(xq.sp) from=$&tpc8 to=$&tp28
let kick8_mv = 1e3*max(abs(kmax8 - u8), abs(kmin8 - u8))
let kcm8_mv = 1e3*(cmax8 - cmin8)
echo "kick8_mv = $&kick8_mv"
echo "kickcm8_mv = $&kcm8_mv"
meas tran ty9 when v(yout)=$&vh cross=1 from=$&tpc9
let dly9_ns = (ty9 - tpc9)*1e9
let uin9_mv = u9*1e3
echo "uin9_mv = $&uin9_mv"
echo "dly9_ns = $&dly9_ns"
meas tran kmax9 max ud from=$&tpc9 to=$&tp29
meas tran kmin9 min ud from=$&tpc9 to=$&tp29
meas tran cmax9 max v(xq.sp) from=$&tpc9 to=$&tp29
meas tran cmin9 min v(xq.sp) from=$&tpc9 to=$&tp29
let kick9_mv = 1e3*max(abs(kmax9 - u9), abs(kmin9 - u9))
let kcm9_mv = 1e3*(cmax9 - cmin9)
echo "kick9_mv = $&kick9_mv"
echo "kickcm9_mv = $&kcm9_mv"
let dly_max_ns = max(max(dly6_ns, dly7_ns), max(dly8_ns, dly9_ns))
let kick_max_mv = max(max(kick6_mv, kick7_mv), max(kick8_mv, kick9_mv))
echo "dly_max_ns = $&dly_max_ns"
echo "kick_max_mv = $&kick_max_mv"
meas tran dp_on trig v(dp) val=$&vl rise=1 targ v(dp) val=$&vu rise=1 from=$&tpd7
meas tran dp_off trig v(dp) val=$&vu fall=1 targ v(dp) val=$&vl fall=1 from=$&tpd7
let dp_on_ns = dp_on*1e9
let dp_off_ns = dp_off*1e9
echo "dp_on_ns = $&dp_on_ns"
echo "dp_off_ns = $&dp_off_ns"
meas tran dpb_on trig v(dpb) val=$&vu fall=1 targ v(dpb) val=$&vl fall=1 from=$&tpd7
meas tran dpb_off trig v(dpb) val=$&vl rise=1 targ v(dpb) val=$&vu rise=1 from=$&tpd7
let dpb_on_ns = dpb_on*1e9
let dpb_off_ns = dpb_off*1e9
echo "dpb_on_ns = $&dpb_on_ns"
echo "dpb_off_ns = $&dpb_off_ns"
meas tran dn_on trig v(dn) val=$&vl rise=1 targ v(dn) val=$&vu rise=1 from=$&tpd6
meas tran dn_off trig v(dn) val=$&vu fall=1 targ v(dn) val=$&vl fall=1 from=$&tpd6
let dn_on_ns = dn_on*1e9
let dn_off_ns = dn_off*1e9
echo "dn_on_ns = $&dn_on_ns"
echo "dn_off_ns = $&dn_off_ns"
meas tran dnb_on trig v(dnb) val=$&vu fall=1 targ v(dnb) val=$&vl fall=1 from=$&tpd6
meas tran dnb_off trig v(dnb) val=$&vl rise=1 targ v(dnb) val=$&vu rise=1 from=$&tpd6
let dnb_on_ns = dnb_on*1e9
let dnb_off_ns = dnb_off*1e9
echo "dnb_on_ns = $&dnb_on_ns"
echo "dnb_off_ns = $&dnb_off_ns"
meas tran tdpoff when v(dp)=$&vh fall=1 from=$&tpd7
meas tran tp1don when v(p1d)=$&vh rise=1 from=$&tpd7
let dac_p1d_gap_ns = (tp1don - tdpoff)*1e9
echo "dac_p1d_gap_ns = $&dac_p1d_gap_ns"
meas tran tcomp when v(dn)=$&vl rise=1 from=$&tpd6
meas tran tyy when v(yout)=$&vh cross=1 from=$&tpc6
let y_to_dac_ns = (tcomp - tyy)*1e9
echo "y_to_dac_ns = $&y_to_dac_ns"
let tb7 = tp27 - 0.2e-9
let te7 = tp27 + 20e-9
meas tran vb7 find v(vcmo) at=$&tb7
meas tran vm7 min v(vcmo) from=$&tp27 to=$&te7
meas tran vx7 max v(vcmo) from=$&tp27 to=$&te7
let vk7 = 1e3*max(abs(vb7 - vm7), abs(vx7 - vb7))
let tb8 = tp28 - 0.2e-9
let te8 = tp28 + 20e-9
meas tran vb8 find v(vcmo) at=$&tb8
meas tran vm8 min v(vcmo) from=$&tp28 to=$&te8
meas tran vx8 max v(vcmo) from=$&tp28 to=$&te8
let vk8 = 1e3*max(abs(vb8 - vm8), abs(vx8 - vb8))
let tb9 = tp29 - 0.2e-9
let te9 = tp29 + 20e-9
meas tran vb9 find v(vcmo) at=$&tb9
meas tran vm9 min v(vcmo) from=$&tp29 to=$&te9
meas tran vx9 max v(vcmo) from=$&tp29 to=$&te9
let vk9 = 1e3*max(abs(vb9 - vm9), abs(vx9 - vb9))
let vcmo_kick_mv = max(max(vk7, vk8), vk9)
echo "vcmo_kick_mv = $&vcmo_kick_mv"
meas tran iq avg i(VDDQ) from=1171.875n to=1953.125n
let iq_ua = -iq*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
