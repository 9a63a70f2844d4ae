Hosta tone: the whole modulator converts a -3 dBFS 20 kHz tone (transistors)
* Printed by benches/tone_post.py from tone.dat, over exactly 256 cycles (one period of
* 20 kHz) after 32 cycles of settling:
*   gain_error_db   Hann-weighted fit of the bitstream (+-1 = +-VREF) to the sampled input
*   int1_swing_pct  first-integrator swing, V1 sampled once a cycle 1 ns before P1D falls
*   int1_rms_v      rms of that sampled V1 (for the model's agreement)
*   int1_peak_v, int1_low_v  continuous extremes of either OTA1 output (output range)
*   power_mw        supply x (mean I(VDD) + IBIAS) over the window
*   swing_agreement_pct  rms of the sampled V1 against the model's own closed loop, run with
*                   the errors of block decks run at the same corner (benches/tone_run.py)
*                   on the source's sine at the same sampling instants
* -3 dBFS is 0.708 V differential peak, the specification's level for swing and SNDR.
.include fixture.sp
VDD vdds 0 {vdd}
VINP inps 0 sin(0.9 0.35355 20k 0 0 0)
VINN inns 0 sin(0.9 -0.35355 20k 0 0 0)
.control
set num_threads=1
save v(xmod.p1d) v(inp) v(inn) v(v1p) v(v1n) v(v2p) v(v2n) v(yout) i(VDD) v(vdd)
tran 1n 56.4453125u
let p1d = v(xmod.p1d)
let vdd_i = -i(VDD)
set wr_singlescale
set wr_vecnames
wrdata tone.dat p1d inp inn v1p v1n v2p v2n yout vdd_i vdd
.endc
.end
