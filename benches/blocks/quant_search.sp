Hosta quant_search: comparator offset at X by binary search
.include phases.sp
.include ../../cells/hosta_quant.sp
.param range = 1.6
.param steps = 14
.param ratio = 0.6
.param span = 0.012
.param legs = 12.25
.param twin = 40n
.param tramp = {(steps + 1)*tclk}
VDD vdds 0 {vdd}
RVDD vdds vdd 1

* Comparator clock
* PC is not P1D, 0.3 ns late, as hosta_clkgen makes it.
VPC pcs 0 dc 0 pulse(0 {vdd} {93.3n+tr} {tr} {tr} {tclk+2n-93n-2*tr} {tclk})
RPC pcs pc 50

* VCMO, V1 and V2 at zero (0.8 V a side)
VCMO vcms 0 0.8
RCMO vcms vcmo 10
CCMO vcmo 0 10p
VV1 v1s 0 0.8
RV1P v1s v1p 100
RV1N v1s v1n 100
VV2 v2s 0 0.8
RV2P v2s v2p 100
RV2N v2s v2n 100

* Search X from zero
* A behavioural source outside the cell steers X. In each cycle n from the second to the
* fifteenth, a 40 ns window after the decision moves the held X by range ratio^n, down when Y
* is high and up when it is low. The window's charge is exact because Y holds from one
* decision to the next. A ratio under two makes the steps after each one add up to 1.5
* times it, so a decision that goes wrong near the flip is made good: with halving steps one
* ff_hot sample ended 13 mV off its flip, outside the ramp.
VWIN win 0 pulse(0 1 130n 1n 1n {twin} {tclk})
CSAR xsar 0 1n
RSAR xsar 0 1T
BSAR 0 xsar I = {1n/(twin + 1n)*range} * v(win) * (1 - 2*u(v(yout) - 0.5*v(vdd)))
+ * pow({ratio}, floor(time/{tclk})) * u(time - {tclk}) * u({tramp} - time)

* Ramp around the search's result
* It steps to -span while X's switch is open after the last search decision. The post
* script reads the ramp as quant_ramp_post.py reads its fine pass.
VRAMP xramp 0 pwl(0 0 {tramp - 20n} 0 {tramp - 19n} {-span} {tramp} {-span}
+ {tramp + legs*tclk} {span} {tramp + 2*legs*tclk} {-span})

* Input X, CM 0.9 V, 50 ohm + 10 pF a side
BINP inps 0 V = 0.9 + (v(xsar) + v(xramp))/2
BINN inns 0 V = 0.9 - (v(xsar) + v(xramp))/2
RINP inps inp 50
CINP inp 0 10p
RINN inns inn 50
CINN inn 0 10p

XQ vdd 0 inp inn v1p v1n v2p v2n vcmo p1 p1b p1d p1db p2 p2b p2d p2db pc yout dp dpb dn dnb
+ hosta_quant

* Load the DAC select lines
* Four switch gates of the first integrator and wire, about 100 fF a line
CDP dp 0 100f
CDPB dpb 0 100f
CDN dn 0 100f
CDNB dnb 0 100f

.control
set num_threads=1
option reltol=1e-4
save v(vdd) v(p1d) v(yout) v(inp) v(inn)

* Search and ramp: 40.25 cycles
tran 1n 7.87u
let tend = time[length(time) - 1]
if tend lt 7.86u
  echo "ERROR: quant_search: the run did not finish"
  quit 1
end

* Record on the 1 ns grid
linearize v(vdd) v(p1d) v(yout) v(inp) v(inn)
set wr_singlescale
set wr_vecnames
wrdata quant_search.dat v(vdd) v(p1d) v(yout) v(inp) v(inn)
.endc
.end
