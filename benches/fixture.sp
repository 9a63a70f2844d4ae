* Bench fixture shared by the whole-modulator decks (tone, dc, startup): the bench's own
* sources with real impedances and edges around hosta_mod. The deck that includes it
* defines the supply source on node vdds and the input sources on nodes inps and inns.
.include ../cells/hosta_mod.sp
.param tclk = {1/5.12e6}
* Supply wiring: 1 ohm from the bench source to the pin.
RVDD vdds vdd 1
* Reference 1.40 / 0.40 V through 10 ohm each, and the bias, 10 uA from the supply into
* IBIAS with 10 Mohm beside the source. The decks steady them from t = 0 (ramp_on = 0); a
* start-up deck sets ramp_on = 1 to ramp them from 0 V over ramp_time after ref_delay.
.param ramp_on = 0
.param ramp_time = 1n
.param ref_delay = 0
VRP vrps 0 pwl(0 {1.4*(1-ramp_on)} {ref_delay+1p} {1.4*(1-ramp_on)} {ref_delay+ramp_time} 1.4)
RRP vrps vrefp 10
VRN vrns 0 pwl(0 {0.4*(1-ramp_on)} {ref_delay+1p} {0.4*(1-ramp_on)} {ref_delay+ramp_time} 0.4)
RRN vrns vrefn 10
IB vdds ibias pwl(0 {10u*(1-ramp_on)} {ref_delay+1p} {10u*(1-ramp_on)} {ref_delay+ramp_time} 10u)
RIB vdds ibias 10Meg
* Clock: 50 ohm source, 0.2 ns edges, 50% duty, 5.12 MHz; high for the first half cycle.
VCLK clks 0 pulse({vdd} 0 {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK clks clk 50
* Input wiring: 50 ohm each side plus 10 pF at the pin.
RINP inps inp 50
CINP inp 0 10p
RINN inns inn 50
CINN inn 0 10p
XMOD vdd 0 inp inn vrefp vrefn clk ibias yout v1p v1n v2p v2n hosta_mod
