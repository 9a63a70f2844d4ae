* ota_drive: input and DAC select for the AC benches (ota1, ota2, psrr): X = 0 and a fixed
* Y sequence, so that the settling cycles keep V1 and V2 bounded without the quantizer.
* Bench sources; tclk comes from benches/blocks/phases.sp.
* Input X = 0 at common mode xcm (0.9 V unless a row moves it): 50 ohm each side plus 10 pF
* at the pin.
.param xcm = 0.9
VXP xps 0 {xcm}
RXP xps inp 50
CXP inp 0 10p
VXN xns 0 {xcm}
RXN xns inn 50
CXN inn 0 10p

* Stand-in DAC select: Y = +1, -1, -1, +1 repeated (with X = 0 this keeps V1 and V2
* bounded and centred without the quantizer); DP/DN follow P2D with 0.3 ns edges
* (hosta_quant's DAC-select drivers give 0.14 to 0.31 ns). Each line is two pulse sources in
* series, one window a four-cycle period each.
* Hold both lines low for the first 16 cycles, so the bottom plates float in P2 and V1 holds
* while the bias and the CM loops come up. A DAC step taken before then left V1 about 60 mV
* off centre, and V2, integrating it, ran to -1.4 V by cycle 62.
.param tdac = {97.6n + 16*tclk}
VDP1 dps dpm dc 0 pulse(0 {vdd} {tdac} 0.3n 0.3n 91n {4*tclk})
VDP2 dpm 0 dc 0 pulse(0 {vdd} {tdac+3*tclk} 0.3n 0.3n 91n {4*tclk})
VDPB1 dpbs dpbm dc {vdd} pulse({vdd} 0 {tdac} 0.3n 0.3n 91n {4*tclk})
VDPB2 dpbm 0 dc 0 pulse(0 {-vdd} {tdac+3*tclk} 0.3n 0.3n 91n {4*tclk})
VDN1 dns dnm dc 0 pulse(0 {vdd} {tdac+tclk} 0.3n 0.3n 91n {4*tclk})
VDN2 dnm 0 dc 0 pulse(0 {vdd} {tdac+2*tclk} 0.3n 0.3n 91n {4*tclk})
VDNB1 dnbs dnbm dc {vdd} pulse({vdd} 0 {tdac+tclk} 0.3n 0.3n 91n {4*tclk})
VDNB2 dnbm 0 dc 0 pulse(0 {-vdd} {tdac+2*tclk} 0.3n 0.3n 91n {4*tclk})
RDP dps dp 50
RDPB dpbs dpb 50
RDN dns dn 50
RDNB dnbs dnb 50
