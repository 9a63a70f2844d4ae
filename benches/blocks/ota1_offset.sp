Hosta ota1_offset: OTA1 input-referred offset in the first integrator
* hosta_int1 in place with hosta_int2 and the summer load (int_fixture.sp), clocked from
* zero for 32 cycles with X = 0 and the DAC held off, so that the bias, both common-mode
* loops and V1 settle without a step. In the hold phase OTA1's inputs (the virtual grounds)
* sit at the offset plus V1 over the OTA's gain, about 50 uV at the 0.1 V that V1 may reach
* here, so the differential input late in P1 is the offset.
*   ota1_offset_mv  V(GN) - V(GP) = OTA1's INP - INN, 2 ns before P1 opens in the last
*                   cycle: the input that holds OTA1's differential output still
*   ota1_v1_v       V1 at the same instant; the deck fails where |V1| > 0.3 V, since a
*                   railed output would no longer hold its inputs at the offset
.include ../../cells/hosta_int1.sp
.include ../../cells/hosta_int2.sp
.include ../../cells/hosta_bias.sp
.include ota_bias.sp
.include int_fixture.sp
VDD vdds 0 {vdd}

* Input X = 0, CM 0.9 V, 50 ohm + 10 pF a side
VXP xps 0 0.9
RXP xps inp 50
CXP inp 0 10p
VXN xns 0 0.9
RXN xns inn 50
CXN inn 0 10p

* DAC off
VDP dps 0 0
VDPB dpbs 0 {vdd}
RDP dps dp 50
RDPB dpbs dpb 50
RDN dps dn 50
RDNB dpbs dnb 50

* A few millivolts on 0.55 V nodes: reltol 1e-4 holds them to tens of microvolts.
.options reltol=1e-4
.control
set num_threads=1
save v(v1p) v(v1n) v(xint1.gp) v(xint1.gn) v(p1) v(vdd)
tran 0.5n 6.35u uic
let tend = time[length(time) - 1]
if tend lt 6.34u
  echo "ERROR: ota1_offset: the transient did not finish"
  quit 1
end

* Read late in the last P1
let vh = 0.5*v(vdd)[length(v(vdd))-1]
meas tran tp1 when v(p1)=$&vh fall=1 from=6.25u
let tr = tp1 - 2n
let vid = v(xint1.gn) - v(xint1.gp)
let v1 = v(v1p) - v(v1n)
meas tran vos find vid at=$&tr
meas tran v1h find v1 at=$&tr
let ota1_offset_mv = 1e3*vos
echo "ota1_v1_v = $&v1h"
if abs(v1h) gt 0.3
  echo "ERROR: ota1_offset: V1 = $&v1h V in the hold phase, past 0.3 V"
  quit 1
end
echo "ota1_offset_mv = $&ota1_offset_mv"
.endc
.end
