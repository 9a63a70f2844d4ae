Hosta clkgen block bench: phases, non-overlap gaps, widths, edges and delays from CLK
* What it measures (all at the 50% crossing of VDD unless named; edges 10-90%), in ns:
*   gap12_ns   P1D falling to P2 rising (non-overlap), gap21_ns P2D falling to P1 rising
*   d1_ns      P1 falling to P1D falling, d2_ns P2 falling to P2D falling (bottom plate);
*              d2s_ns P2 falling (50%) to the start of P2D's slow fall (90%)
*   w1_ns w2_ns  P1 and P2 high widths
*   clk_p1r_ns CLK rising to P1 rising, clk_p1f_ns CLK falling to P1 falling
*   pc_r_ns    P1D falling to PC rising, pc_f_ns P1D rising to PC falling
*   skew1_ns   P1 falling to P1B rising (complement alignment), skew2d_ns P2D to P2DB
*   edges: p1_tr/tf, p1d_tr/tf, p2_tr/tf, p2d_tr/tf, p2db_tr/tf, pc_tr/tf
*   iavg_ua    mean supply current of the clock generator with its loads
* Loads, the ones the drivers are sized for: each phase line drives 10 kit switch gates of
* W = 5 um (nfet_01v8_lvt L = 0.15 um on P1 P1D P2 P2D, pfet_01v8_lvt L = 0.35 um, its minimum, on the complements;
* channels at 0.9 V) plus 30 fF of wire; PC drives a StrongARM's clock gates (nfet W = 4 um,
* four pfet W = 1 um) plus 30 fF. CLK: 50 ohm source, 0.2 ns edges; VDD through 1 ohm.
* Run: signoff sim CONFIG clkgen --corner tt|ss_cold|ff_hot (signoff supplies models and vdd).
.include ../../cells/hosta_clkgen.sp
.param tclk = {1/5.12e6}
VDD vdds 0 {vdd}
RVDD vdds vdd 1
VCLK clks 0 pulse({vdd} 0 {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK clks clk 50
VMID mid 0 0.9
XDUT vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db pc hosta_clkgen

* switch-gate loads: 10 gates of W = 5 um on every phase line, plus 30 fF of wire
.subckt ngates g mid vss
XL1 mid g mid vss sky130_fd_pr__nfet_01v8_lvt W=25 L=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XL2 mid g mid vss sky130_fd_pr__nfet_01v8_lvt W=25 L=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
.ends
.subckt pgates g mid vdd
XL1 mid g mid vdd sky130_fd_pr__pfet_01v8_lvt W=25 L=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XL2 mid g mid vdd sky130_fd_pr__pfet_01v8_lvt W=25 L=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
.ends
XG1 p1 mid 0 ngates
XG2 p1d mid 0 ngates
XG3 p2 mid 0 ngates
XG4 p2d mid 0 ngates
XG5 p1b mid vdd pgates
XG6 p1db mid vdd pgates
XG7 p2b mid vdd pgates
XG8 p2db mid vdd pgates
XGPC1 0 pc 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGPC2 vdd pc vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CW1 p1 0 30f
CW2 p1b 0 30f
CW3 p1d 0 30f
CW4 p1db 0 30f
CW5 p2 0 30f
CW6 p2b 0 30f
CW7 p2d 0 30f
CW8 p2db 0 30f
CW9 pc 0 30f

.control
set num_threads=1
save clk p1 p1b p1d p1db p2 p2b p2d p2db pc i(VDD) vdd
* five clock periods from rest; the fourth period (after three to settle) is measured
tran 50p 977n
let t0 = 586n
let t1 = 781n
meas tran vsup avg v(vdd) from=$&t0 to=$&t1
let vh = 0.5*vsup
let vl = 0.1*vsup
let vu = 0.9*vsup
* the period starts with CLK rising at t0
meas tran tclkr when v(clk)=$&vh rise=1 from=$&t0
meas tran tclkf when v(clk)=$&vh fall=1 from=$&t0
meas tran tp1r when v(p1)=$&vh rise=1 from=$&t0
meas tran tp1f when v(p1)=$&vh fall=1 from=$&t0
meas tran tp1bf when v(p1b)=$&vh rise=1 from=$&t0
meas tran tp1df when v(p1d)=$&vh fall=1 from=$&t0
meas tran tp2r when v(p2)=$&vh rise=1 from=$&t0
meas tran tp2f when v(p2)=$&vh fall=1 from=$&t0
meas tran tp2df when v(p2d)=$&vh fall=1 from=$&t0
meas tran tp2ds when v(p2d)=$&vu fall=1 from=$&t0
meas tran tp2dbr when v(p2db)=$&vh rise=1 from=$&t0
meas tran tp2f2 when v(p2)=$&vh fall=1 from=$&tp2r
meas tran tp1r2 when v(p1)=$&vh rise=1 from=$&tp2df
meas tran tp1dr2 when v(p1d)=$&vh rise=1 from=$&tp2df
meas tran tpcr when v(pc)=$&vh rise=1 from=$&tp1df
meas tran tpcf when v(pc)=$&vh fall=1 from=$&tp2df
meas tran p1_tr trig v(p1) val=$&vl rise=1 targ v(p1) val=$&vu rise=1 from=$&t0
meas tran p1_tf trig v(p1) val=$&vu fall=1 targ v(p1) val=$&vl fall=1 from=$&t0
meas tran p1d_tr trig v(p1d) val=$&vl rise=1 targ v(p1d) val=$&vu rise=1 from=$&t0
meas tran p1d_tf trig v(p1d) val=$&vu fall=1 targ v(p1d) val=$&vl fall=1 from=$&t0
meas tran p2_tr trig v(p2) val=$&vl rise=1 targ v(p2) val=$&vu rise=1 from=$&t0
meas tran p2_tf trig v(p2) val=$&vu fall=1 targ v(p2) val=$&vl fall=1 from=$&t0
meas tran p2d_tr trig v(p2d) val=$&vl rise=1 targ v(p2d) val=$&vu rise=1 from=$&t0
meas tran p2d_tf trig v(p2d) val=$&vu fall=1 targ v(p2d) val=$&vl fall=1 from=$&t0
meas tran p2db_tr trig v(p2db) val=$&vl rise=1 targ v(p2db) val=$&vu rise=1 from=$&t0
meas tran p2db_tf trig v(p2db) val=$&vu fall=1 targ v(p2db) val=$&vl fall=1 from=$&t0
meas tran pc_tr trig v(pc) val=$&vl rise=1 targ v(pc) val=$&vu rise=1 from=$&t0
meas tran pc_tf trig v(pc) val=$&vu fall=1 targ v(pc) val=$&vl fall=1 from=$&t0
meas tran iavg avg i(VDD) from=$&t0 to=$&t1
let gap12_ns = (tp2r - tp1df)*1e9
let gap21_ns = (tp1r2 - tp2df)*1e9
let d1_ns = (tp1df - tp1f)*1e9
let d2_ns = (tp2df - tp2f)*1e9
let d2s_ns = (tp2ds - tp2f)*1e9
let w1_ns = (tp1f - tp1r)*1e9
let w2_ns = (tp2f2 - tp2r)*1e9
let clk_p1r_ns = (tp1r - tclkr)*1e9
let clk_p1f_ns = (tp1f - tclkf)*1e9
let pc_r_ns = (tpcr - tp1df)*1e9
let pc_f_ns = (tpcf - tp1dr2)*1e9
let skew1_ns = (tp1bf - tp1f)*1e9
let skew2d_ns = (tp2dbr - tp2df)*1e9
let iavg_ua = -iavg*1e6
let p1_tr_ns = p1_tr*1e9
let p1_tf_ns = p1_tf*1e9
let p1d_tr_ns = p1d_tr*1e9
let p1d_tf_ns = p1d_tf*1e9
let p2_tr_ns = p2_tr*1e9
let p2_tf_ns = p2_tf*1e9
let p2d_tr_ns = p2d_tr*1e9
let p2d_tf_ns = p2d_tf*1e9
let p2db_tr_ns = p2db_tr*1e9
let p2db_tf_ns = p2db_tf*1e9
let pc_tr_ns = pc_tr*1e9
let pc_tf_ns = pc_tf*1e9
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "d1_ns = $&d1_ns"
echo "d2_ns = $&d2_ns"
echo "d2s_ns = $&d2s_ns"
echo "w1_ns = $&w1_ns"
echo "w2_ns = $&w2_ns"
echo "clk_p1r_ns = $&clk_p1r_ns"
echo "clk_p1f_ns = $&clk_p1f_ns"
echo "pc_r_ns = $&pc_r_ns"
echo "pc_f_ns = $&pc_f_ns"
echo "skew1_ns = $&skew1_ns"
echo "skew2d_ns = $&skew2d_ns"
echo "p1_tr_ns = $&p1_tr_ns"
echo "p1_tf_ns = $&p1_tf_ns"
echo "p1d_tr_ns = $&p1d_tr_ns"
echo "p1d_tf_ns = $&p1d_tf_ns"
echo "p2_tr_ns = $&p2_tr_ns"
echo "p2_tf_ns = $&p2_tf_ns"
echo "p2d_tr_ns = $&p2d_tr_ns"
echo "p2d_tf_ns = $&p2d_tf_ns"
echo "p2db_tr_ns = $&p2db_tr_ns"
echo "p2db_tf_ns = $&p2db_tf_ns"
echo "pc_tr_ns = $&pc_tr_ns"
echo "pc_tf_ns = $&pc_tf_ns"
echo "iavg_ua = $&iavg_ua"
.endc
.end
