Hosta ota1_step: OTA1 large-step settling in the first integrator (X - Y = +-1.7 V)
* The largest DAC step: X = +0.7 V sampled and Y = -1 in one cycle, X = -0.7 V and Y = +1
* in the next, so every P2 moves V1 by k1 (X - Y) = +-0.34 V differential, between
* +0.01 and +0.35 V: the down step starts from V1's sampled peak in the tone bench (35% of
* VREF at ss_cold), where the kick, opposite to the step, pushes outward (architecture,
* "Timing"; design review R2, R3, S1; the project's rows dac_kick_high and dac_kick_low,
* which read v1_max_v and v1_min_v: the fully differential circuit puts the P side's high
* and the N side's low in the same step). hosta_int1 with hosta_int2 and the summer load as its
* next stage, in benches/blocks/ota_fixture.sp (stand-in phases, bias and load), 12 cycles.
* Writes ota1_step.dat; benches/ota1_step_post.py prints, for the last two steps (up and
* down), the worse of:
*   slew_ns        time in P2 with |Vid| > 0.2 V (OTA1's input pair over 80% steered)
*   settle_ns      from the DAC edge until V1 stays within 1 mV of its value at the end of P2
*   residue_mv     |V1 at the end of P2 - V1 held at the end of the next P1| (differential)
*   step_error_mv  |sampled step - k1 (X - Y)|, X and VREF as they reached the pins
*   v1_max_v, v1_min_v  extremes of either OTA1 output (the DAC kick, range 0.35..1.25 V)
* Runs under signoff (which supplies models, corner and cells): signoff sim CONFIG BENCH
* --corner CORNER, or make sweeps.
.include ../../cells/hosta_int1.sp
.include ../../cells/hosta_int2.sp
.include ../../cells/hosta_bias.sp
.include ota_bias.sp
.include ota_fixture.sp
VDD vdds 0 {vdd}
* X and Y: cycle 0 takes X - Y = 1.05 - 1 = +0.05 V (V1 to +0.01 V, so that the steps
* that follow swing V1 between +0.01 and +0.35 V; X = 1.05 V, past full scale, in this
* priming cycle alone: pins at 1.425 / 0.375 V); then X = +0.7 V with Y = -1 in
* odd cycles and X = -0.7 V with Y = +1 in even ones. X changes 140 ns into each cycle
* (in P2, after P1D of that cycle has closed); 50 ohm + 10 pF a side. The one-shot source
* in series gives cycle 0 its X = +1.05 V.
VXP xps xp0 pulse(0.55 1.25 140n 1n 1n {tclk-1n} {2*tclk})
VXP0 xp0 0 pulse(0.875 0 140n 1n 1n 1 2)
RXP xps inp 50
CXP inp 0 10p
VXN xns xn0 pulse(1.25 0.55 140n 1n 1n {tclk-1n} {2*tclk})
VXN0 xn0 0 pulse(-0.875 0 140n 1n 1n 1 2)
RXN xns inn 50
CXN inn 0 10p
* Y = +1 in even cycles (DP), -1 in odd ones (DN), with P2D's timing and 0.3 ns edges
* (hosta_quant's DAC-select drivers give 0.14 to 0.31 ns).
VDP dps 0 pulse(0 {vdd} 97.6n 0.3n 0.3n 91n {2*tclk})
VDPB dpbs 0 pulse({vdd} 0 97.6n 0.3n 0.3n 91n {2*tclk})
VDN dns 0 pulse(0 {vdd} {97.6n+tclk} 0.3n 0.3n 91n {2*tclk})
VDNB dnbs 0 pulse({vdd} 0 {97.6n+tclk} 0.3n 0.3n 91n {2*tclk})
RDP dps dp 50
RDPB dpbs dpb 50
RDN dns dn 50
RDNB dnbs dnb 50
.control
set num_threads=1
save v(v1p) v(v1n) v(xint1.gp) v(xint1.gn) v(p1d) v(p2) v(dp) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) v(vdd)
tran 0.1n 2.34375u
let tend = time[length(time) - 1]
if tend lt 2.34u
  echo "ERROR: ota1_step: the transient did not finish"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata ota1_step.dat v(v1p) v(v1n) v(xint1.gp) v(xint1.gn) v(p1d) v(p2) v(dp) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) v(vdd)
.endc
.end
