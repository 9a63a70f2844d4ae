Hosta ota_clip: output clip levels of OTA1 and OTA2 from a DC transfer sweep
* hosta_ota (OTA1) and hosta_ota2 (OTA2) side by side on one hosta_bias, inputs on one
* differential source around VCMI, each output loaded by 1.5 pF a side, each CMFB node held
* in its DC form as in ota1_noise.sp. The differential input sweeps +-60 mV; ota_clip.dat
* holds both differential outputs, from which the model takes each OTA's clip levels.
.include ../../cells/hosta_ota.sp
.include ../../cells/hosta_ota2.sp
.include ../../cells/hosta_bias.sp
.include ota_bias.sp
VDD vdds 0 {vdd}

* Hold the phases: P1 on, P2 off
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {vdd}

* Drive both inputs
VIN inp inn dc 0
RINN inn vcmi 1Meg

XOTA1 vdd 0 inp inn o1p o1n vbp vcp vcn vbn vcmo p1 p1b p2 p2b hosta_ota
C1P o1p 0 1.5p
C1N o1n 0 1.5p
LC1 xota1.cmc k1 1e9
VSH1 k1 s1 dc -0.12
RS1P o1p s1 1Meg
RS1N o1n s1 1Meg

XOTA2 vdd 0 inp inn o2p o2n vbp vcp vcn vbn vcmo p1 p1b p2 p2b hosta_ota2
C2P o2p 0 1.5p
C2N o2n 0 1.5p
LC2 xota2.cmc k2 1e9
VSH2 k2 s2 dc -0.12
RS2P o2p s2 1Meg
RS2N o2n s2 1Meg

.control
set num_threads=1
op
let sh = v(vbn) - v(vcmo)
set sh = "$&sh"
alter vsh1 dc = $sh
alter vsh2 dc = $sh
op
echo "ota_clip: VCMO $&v(vcmo) V, OTA1 outputs $&v(o1p) $&v(o1n) V, OTA2 outputs $&v(o2p) $&v(o2n) V"
dc vin -0.06 0.06 0.5m
let vcmo_v = v(vcmo)
set wr_singlescale
set wr_vecnames
wrdata ota_clip.dat v(o1p) v(o1n) v(o2p) v(o2n) vcmo_v
.endc
.end
