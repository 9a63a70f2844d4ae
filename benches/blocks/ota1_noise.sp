Hosta ota1_noise: OTA1 input-referred noise, 78 Hz .. 20 kHz, by device
* hosta_ota alone (the OTA of both integrators), biased by hosta_bias through
* benches/blocks/ota_bias.sp, inputs at VCMI, outputs loaded by 1.5 pF a side (the
* integrator's effective load; it does not change the in-band noise). The CMFB node is
* held through 1 GH at VBN + (output CM - VCMO), the DC form of the settled Castello loop;
* the CMFB switches are static in P1. The differential input source VIN sits between the
* two inputs; INN is held at VCMI by a DC-only resistor.
* In the integrator the OTA's low-frequency noise acts as a slowly moving offset of the
* virtual ground, so its input-referred noise adds directly to the modulator input X
* (times 1 + Cp/Cs for parasitic charge, at most a few per cent): this is the figure that
* the architecture budgets (OTA1 1/f <= 1.5e-10 V^2, thermal 1.0e-10 V^2 in band).
* .noise from 78 Hz to 20 kHz (direct solver; KLU breaks .noise). Prints:
*   vn_in_v2        input-referred noise power, differential, integrated 78 Hz .. 20 kHz
*   vn_in_uv        its rms in uV
*   gain_db         the differential gain at 1 kHz
* and writes ota1_noise.txt (every device's integrated input-referred noise, with its 1/f
* and channel parts), which benches/ota1_noise_post.py splits by device group.
* Runs under signoff (which supplies models, corner and cells): signoff sim CONFIG BENCH
* --corner CORNER, or make sweeps.
.include ../../cells/hosta_ota.sp
.include ../../cells/hosta_bias.sp
.include ota_bias.sp
VDD vdds 0 {vdd}
* Phases held: P1 on, P2 off.
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {vdd}
VIN inp inn dc 0 ac 1
RINN inn vcmi 1Meg ac=1e15
XOTA vdd 0 inp inn outp outn vbp vcp vcn vbn vcmo p1 p1b p2 p2b hosta_ota
CLP outp 0 1.5p
CLN outn 0 1.5p
* DC form of the settled Castello loop: CMC = output CM + (VBN - VCMO); the deck sets VSH
* to VBN - VCMO from a first .op.
LC xota.cmc k 1e9
VSH k s dc -0.12
RS1 outp s 1Meg ac=1e15
RS2 outn s 1Meg ac=1e15
.control
set num_threads=1
option klu=0
op
let sh = v(vbn) - v(vcmo)
set sh = "$&sh"
alter vsh dc = $sh
op
let ocm = (v(outp) + v(outn))/2
echo "ota1_noise: output CM $&ocm V, VCMO $&v(vcmo) V, outputs $&v(outp) $&v(outn) V"
if abs(ocm - v(vcmo)) gt 0.05
  echo "ERROR: ota1_noise: output CM more than 50 mV from VCMO"
  quit 1
end
ac lin 1 1k 1k
let a2 = mag(v(outp) - v(outn))^2
set a2 = "$&a2"
let gdb = db(sqrt(a2))
echo "gain_db = $&gdb"
noise v(outp,outn) vin dec 20 78 20k 1
let vin2 = inoise_total^2
let vrms = inoise_total*1e6
echo "vn_in_v2 = $&vin2"
echo "vn_in_uv = $&vrms"
* Every device's integrated input-referred noise (V rms, with its 1/f and channel parts),
* for benches/ota1_noise_post.py.
print all > ota1_noise.txt
.endc
.end
