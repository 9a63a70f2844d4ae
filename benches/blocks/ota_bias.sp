* ota_bias: bench supply wiring, references and the bias block for the OTA benches
* (benches/blocks/ota_fixture.sp and the decks that include it, benches/blocks/ota1_noise.sp):
* the real hosta_bias, fed as in the whole modulator (10 uA from the supply into IBIAS,
* VREFP / VREFN for its VCM string), makes VBP, VCP, VCN, VBN, VCMO and VCMI. The including
* deck includes cells/hosta_bias.sp and defines the supply source on node vdds.
* Supply wiring: 1 ohm from the bench source to the pin.
RVDD vdds vdd 1
* Reference 1.40 / 0.40 V through 10 ohm each.
VRP vrps 0 1.4
RRP vrps vrefp 10
VRN vrns 0 0.4
RRN vrns vrefn 10
* Bias current: 10 uA from the supply into IBIAS, 10 Mohm beside the source (as in
* benches/fixture.sp).
IB vdds ibias 10u
RIB vdds ibias 10Meg
XBIAS vdd 0 ibias vrefp vrefn vcmo vcmi vbp vcp vcn vbn hosta_bias
