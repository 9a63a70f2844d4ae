Hosta startup: start-up from a supply ramp with every node at 0 V (transistors)
* The supply, the reference and the bias current ramp together from 0 in 1 us (about 5
* cycles) with every node at 0 V (uic) over 128 cycles (25 us); the clock runs from the
* start. ref_delay (0 in the rows; 2 to 5 us in `make startup-late`) starts the reference's
* and the bias's ramp later than the supply's. benches/startup_post.py prints settle_cycles
* (cycles until both OTA output common modes are within 50 mV of VCMO and the bitstream
* toggles) and cm_error_mv (worst |CM - VCMO| of OTA1 and OTA2 over the last 64 cycles).
* Input: X = 0 at 0.9 V common mode, so the loop idles and must toggle.
.include fixture.sp
.param ramp_on = 1
.param ramp_time = 1u
.param ref_delay = 0
VDD vdds 0 pwl(0 0 1u {vdd})
VINP inps 0 pwl(0 0 1u 0.9)
VINN inns 0 pwl(0 0 1u 0.9)
.control
set num_threads=1
save v(xmod.p1d) v(v1p) v(v1n) v(v2p) v(v2n) v(yout) v(xmod.vcmo) v(vdd)
tran 1n 25u uic
let p1d = v(xmod.p1d)
let vcmo = v(xmod.vcmo)
set wr_singlescale
set wr_vecnames
wrdata startup.dat p1d v1p v1n v2p v2n yout vcmo vdd
.endc
.end
