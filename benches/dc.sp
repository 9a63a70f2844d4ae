Hosta dc: bitstream density against a DC input (transistors)
* xin is the differential input as a share of full scale (1.0 V); the row sets it to
* -0.5, 0 and +0.5. xcm is the input common mode, 0.9 V unless a row moves it.
* benches/dc_post.py prints density_error_pct = 100 |2 d - 1 - xin| over 256 cycles after
* 32 cycles of settling (the window alone errs by up to 1.2% of FS).
.include fixture.sp
.param xin = 0
.param xcm = 0.9
VDD vdds 0 {vdd}
VINP inps 0 {xcm + xin/2}
VINN inns 0 {xcm - xin/2}
.control
set num_threads=1
save v(xmod.p1d) v(inp) v(inn) v(v1p) v(v1n) v(v2p) v(v2n) v(yout) i(VDD) v(vdd)
tran 1n 56.4453125u
let p1d = v(xmod.p1d)
let vdd_i = -i(VDD)
set wr_singlescale
set wr_vecnames
wrdata dc.dat p1d inp inn v1p v1n v2p v2n yout vdd_i vdd
.endc
.end
