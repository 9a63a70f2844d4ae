* phases: stand-in clock phases for the block benches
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
