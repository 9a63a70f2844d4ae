* ota_fixture: the bench around hosta_int1 and hosta_int2 shared by the AC benches
* (benches/ota1.sp, ota2.sp, psrr.sp): the integrators with their stand-in phases and
* summer load (int_fixture.sp) and the DC-only fixtures that the AC decks alone need.
* The fixtures load the outputs in a transient (1 and 10 Mohm), so the transient benches
* include int_fixture.sp without them.
*
* The including deck includes benches/blocks/ota_bias.sp first (supply wiring, references,
* hosta_bias), defines the supply source on node vdds, the input X on nodes
* inp/inn (50 ohm + 10 pF a side) and the DAC select lines dp dpb dn dnb
* (benches/blocks/ota_drive.sp for the AC benches).
* Nodes it reads: v1p v1n v2p v2n, xint1.gp/gn (OTA1 inputs), xint1.xota.cmc (CMFB node),
* and likewise for xint2; xf1p.m and xf1n.m, the levels OTA1's input fixtures hold.
.include int_fixture.sp

* DC-only fixtures (no effect in .ac; L = 1 GH carries no current in the transient).
* 1) Each OTA's inputs: a DC path to 0.1 x its own output + 0.9 x VCMI closes the
*    differential loop at DC with gain 0.1 (a mismatch offset moves the output by 10x
*    the offset, not to a rail) and holds the input CM at 0.55 + 0.1 x 0.25 = 0.575 V.
*    The resistors are open in .ac (ac=1e15); the inductor is open in the transient.
*    VSH (0 V unless altered) lifts the held level. Only charge sets OTA1's clocked input
*    CM (about VCMI + 0.9 V less the input's CM, since Cs1 meets the reference in P2), so
*    psrr sets VSH of both sides to the mean G - M that its transient settled.
.subckt ota_dcfix G OUT CMI
LF G K 1e9
VSH K M dc 0
RF1 OUT M 9Meg ac=1e15
RF2 M CMI 1Meg ac=1e15
.ends ota_dcfix
XF1P xint1.gp v1p vcmi ota_dcfix
XF1N xint1.gn v1n vcmi ota_dcfix
XF2P xint2.gp v2p vcmi ota_dcfix
XF2N xint2.gn v2n vcmi ota_dcfix
* 2) Each CMFB node (capacitors and gates only): tied through 1 GH to a source that
*    the deck sets (alter) to the voltage the transient settled across the Castello
*    capacitor, CMC - output CM. This is the DC equivalent of the settled Castello loop:
*    the output CM stays at the value the clocked loop had, where a CMC pinned to an
*    absolute voltage would leave the output CM at the mercy of the CM gain (about 60 dB).
*    The CM sense resistors are open in .ac.
.subckt ota_cmfix CMC OUTP OUTN
LC CMC K 1e9
VSH K S dc -0.12
RS1 OUTP S 1Meg ac=1e15
RS2 OUTN S 1Meg ac=1e15
.ends ota_cmfix
XC1 xint1.xota.cmc v1p v1n ota_cmfix
XC2 xint2.xota.cmc v2p v2n ota_cmfix
