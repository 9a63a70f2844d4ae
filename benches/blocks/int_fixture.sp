* int_fixture: integrators in place with stand-in phases and summer load
* Shared by the AC decks (through ota_fixture.sp, which adds their DC fixtures) and by the
* transient bench ota1_step.sp, which runs without them. They stay
* stand-ins although hosta_clkgen and hosta_quant run: the AC decks hold the phases static
* for their .op and .ac, which the clock generator cannot, and the transient benches need a
* chosen Y sequence rather than the quantizer's.
*
* The including deck includes benches/blocks/ota_bias.sp first, defines the supply source
* on node vdds, the input X on nodes inp/inn (50 ohm + 10 pF a side) and the DAC select
* lines dp dpb dn dnb.
.include phases.sp

* The integrators
XINT1 vdd 0 inp inn vrefp vrefn vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb v1p v1n v2p v2n vbp vcp vcn vbn hosta_int1
XINT2 vdd 0 v1p v1n vcmi vcmo p1 p1b p1d p1db p2 p2b p2d p2db
+ v2p v2n vbp vcp vcn vbn hosta_int2

.include sumload.sp
XL1P vdd 0 v1p vcmo p1 p1b ota_sumload
XL1N vdd 0 v1n vcmo p1 p1b ota_sumload
XL2P vdd 0 v2p vcmo p1 p1b ota_sumload
XL2N vdd 0 v2n vcmo p1 p1b ota_sumload
