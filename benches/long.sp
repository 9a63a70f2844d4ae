Hosta long: a long record of the whole modulator on a tone with its harmonics in band
* -3 dBFS at 6.25 kHz (bin 5 of 4096 cycles, so the third harmonic falls in band), 32
* settling cycles, then 4096 analysed by benches/long_post.py beside the ideal loop fed the
* sampled input. `make long-record`, never CI (run times in the design notes).
.include fixture.sp

* Supply ripple for the ripple record (make ripple-record): bin 7 of the window, clear of the
* tone's harmonics
.param ripple = 0
.param fripple = 8.75k
VDD vdds 0 dc {vdd} sin({vdd} {ripple} {fripple} 0 0 0)
* Tone phase in degrees: a second record at another phase shows one record's own scatter
.param phase = 0
VINP inps 0 sin(0.9 0.35355 6.25k 0 0 {phase})
VINN inns 0 sin(0.9 -0.35355 6.25k 0 0 {phase})
.control
set num_threads=1
save v(xmod.p1d) v(inp) v(inn) v(v1p) v(v1n) v(v2p) v(v2n) v(yout) v(vdd)
tran 1n 806.25u
let p1d = v(xmod.p1d)
set wr_singlescale
set wr_vecnames
wrdata long.dat p1d inp inn v1p v1n v2p v2n yout vdd
.endc
.end
