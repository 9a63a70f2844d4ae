* int_fixture: integrators in place with stand-in phases and summer load
* Shared by the AC decks (through ota_fixture.sp, which adds their DC fixtures) and by the
* transient benches ota1_step.sp and int1_transfer.sp, which run without them. They stay
* stand-ins although hosta_clkgen and hosta_quant run: the AC decks hold the phases static
* for their .op and .ac, which the clock generator cannot, and the transient benches need a
* chosen Y sequence rather than the quantizer's.
*
* The including deck includes benches/blocks/ota_bias.sp first, defines the supply source
* on node vdds, the input X on nodes inp/inn (50 ohm + 10 pF a side) and the DAC select
* lines dp dpb dn dnb.
.param tclk = {1/5.12e6}
.param tr = 0.5n

* Stand-in phases (hosta_clkgen's timing: P1 and P2 about 90 ns, 3 ns non-overlap gap,
* delayed phases 3 ns later), 50 ohm sources, 0.5 ns edges. The dc values equal each
* pulse's value at t = 0 (ngspice takes the dc value for the transient's operating point,
* so a difference would be a step at t = 0); the AC decks alter them to the static
* configuration that their .op and .ac use. In the transient P1 and P1D
* start high (written as their inverse pulses: high until 90 / 93 ns, the same edges as
* before from then on), so that a transient started from zero (uic) begins with every
* capacitor plate on a closed switch.
VP1 p1s 0 dc {vdd} pulse({vdd} 0 {90n+tr} {tr} {tr} {tclk+2n-90n-2*tr} {tclk})
VP1B p1bs 0 dc 0 pulse(0 {vdd} {90n+tr} {tr} {tr} {tclk+2n-90n-2*tr} {tclk})
VP1D p1ds 0 dc {vdd} pulse({vdd} 0 {93n+tr} {tr} {tr} {tclk+2n-93n-2*tr} {tclk})
VP1DB p1dbs 0 dc 0 pulse(0 {vdd} {93n+tr} {tr} {tr} {tclk+2n-93n-2*tr} {tclk})
VP2 p2s 0 dc 0 pulse(0 {vdd} 97.6n {tr} {tr} 88n {tclk})
VP2B p2bs 0 dc {vdd} pulse({vdd} 0 97.6n {tr} {tr} 88n {tclk})
VP2D p2ds 0 dc 0 pulse(0 {vdd} 97.6n {tr} {tr} 91n {tclk})
VP2DB p2dbs 0 dc {vdd} pulse({vdd} 0 97.6n {tr} {tr} 91n {tclk})
RP1 p1s p1 50
RP1B p1bs p1b 50
RP1D p1ds p1d 50
RP1DB p1dbs p1db 50
RP2 p2s p2 50
RP2B p2bs p2b 50
RP2D p2ds p2d 50
RP2DB p2dbs p2db 50

* The integrators
XINT1 vdd 0 inp inn vrefp vrefn vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb v1p v1n v2p v2n vbp vcp vcn vbn hosta_int1
XINT2 vdd 0 v1p v1n vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ v2p v2n vbp vcp vcn vbn hosta_int2

* Stand-in summer load: 400 fF kit MIM a side on V1 and on V2 during P1 (hosta_quant's
* C1 = C2), through a transmission gate, far plate on the comparator-side CM.
.subckt ota_sumload VDD VSS IN CM P1 P1B
XSN IN P1 A VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP IN P1B A VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC CM A sky130_fd_pr__cap_mim_m3_1 W=14 L=14
CBA A VSS 40f
.ends ota_sumload
XL1P vdd 0 v1p vcmo p1 p1b ota_sumload
XL1N vdd 0 v1n vcmo p1 p1b ota_sumload
XL2P vdd 0 v2p vcmo p1 p1b ota_sumload
XL2N vdd 0 v2n vcmo p1 p1b ota_sumload
