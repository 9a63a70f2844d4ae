Hosta psrr: OTA1 differential supply rejection at 100 kHz in the first integrator
* Runs hosta_int1 (OTA1) and hosta_int2 (load) in benches/blocks/ota_fixture.sp.
* Definition: psrr_db = 20 log10( |H_in(100 kHz)| / |H_vdd(100 kHz)| ), in the static
* integrating configuration (P2 held, Y = +1: Cs1's bottom plates on VREFP/VREFN, top
* plates on OTA1's virtual grounds), where
*   H_in  = (V1P - V1N) / (VREFP - VREFN): the differential signal gain from Cs1's bottom
*           plates (the DAC/input side) to V1 (about Cs1/Ci1 = 0.2, flat in this band),
*   H_vdd = (V1P - V1N) / VDD: the differential output for a supply ripple at the pin.
* An input-referred ratio: a supply ripple reads as an input of VDD / 10^(psrr_db/20).
* It is set by mismatch (the deck's circuit is symmetric; signoff runs it on fixed-seed
* mismatch samples), so a symmetric run prints a large number, capped at 200 dB by a
* 1e-10 floor on |H_vdd|.
* Steps: 64 clocked cycles settle the CMFB loops, with X at common mode xcm; the clock
* sources are held in P2; each CMFB node is tied through 1 GH to the voltage the transient
* settled across its Castello capacitor; DC-only input loops (ota_dcfix), OTA1's shifted to
* the input CM that the transient settled; .op checks OTA1 (output CM within 50 mV of
* VCMO, each device's |Vds| from node voltages above its Vdsat) and fails without a figure
* otherwise; then two .ac runs (supply ripple on the bench source before its 1 ohm;
* differential reference ripple, +-0.5 on VREFP/VREFN's sources before their 10 ohm).
* Prints: psrr_db, op_cm_error_mv (the worse integrator's |output CM - VCMO| at the .op).
* Writes psrr_vdd.dat and psrr_in.dat, |H_vdd| and |H_in| from 1 kHz to 100 MHz, for the
* datasheet's curve (tools/plot_curves.py).
.include ../cells/hosta_int1.sp
.include ../cells/hosta_int2.sp
.include ../cells/hosta_bias.sp
.include blocks/ota_bias.sp
.include blocks/ota_fixture.sp
.include blocks/ota_drive.sp
VDD vdds 0 dc {vdd} ac 0
.control
set num_threads=1
save v(v1p) v(v1n) v(v2p) v(v2n) v(xint1.xota.cmc) v(xint2.xota.cmc) v(vdds)
save v(xint1.gp) v(xint1.gn) v(xf1p.m) v(xf1n.m)
* The settling transient starts from zero (uic: every capacitor and node at 0 V, the sources
* at their t = 0 values, P1 and P1D high), not from an operating point: started from one,
* 2 of 30 mismatch samples of psrr stopped in the first femtoseconds with 'timestep too
* small' (design notes, "Benches"). The 64 cycles settle the bias, the CM levels and both
* CMFB loops from there (the DAC starts at cycle 16). A 1 ns step limit settles them as
* 0.5 ns does, in two thirds of the time (design notes, "Simulation time").
tran 1n 12.5u uic
* A transient that stopped early fails the bench.
let tend = time[length(time) - 1]
if tend lt 12.49u
  echo "ERROR: psrr: the settling transient did not finish"
  quit 1
end
let cs1 = v(xint1.xota.cmc) - (v(v1p) + v(v1n))/2
let cs2 = v(xint2.xota.cmc) - (v(v2p) + v(v2n))/2
let gcm = (v(xint1.gp) + v(xint1.gn))/2
let gfix = gcm - (v(xf1p.m) + v(xf1n.m))/2
meas tran vh find v(vdds) at=1n
meas tran s1p1 find cs1 at=12.3937u
meas tran s2p1 find cs2 at=12.3937u
meas tran s1p2 find cs1 at=12.4897u
meas tran s2p2 find cs2 at=12.4897u
meas tran gcmp2 find gcm at=12.4897u
meas tran gshp2 find gfix at=12.4897u
set vh = "$&vh"
set s1p1 = "$&s1p1"
set s2p1 = "$&s2p1"
set s1p2 = "$&s1p2"
set s2p2 = "$&s2p2"
set gcmp2 = "$&gcmp2"
set gshp2 = "$&gshp2"
set cfg = 2
alter vp1 dc = 0
alter vp1b dc = $vh
alter vp1d dc = 0
alter vp1db dc = $vh
alter vp2 dc = $vh
alter vp2b dc = 0
alter vp2d dc = $vh
alter vp2db dc = 0
alter vdp1 dc = $vh
alter vdpb1 dc = 0
alter vdn1 dc = 0
alter vdnb1 dc = $vh
set sh1 = $s1p2
set sh2 = $s2p2
alter v.xc1.vsh dc = $sh1
alter v.xc2.vsh dc = $sh2

* Hold OTA1's input CM where the clock left it
alter v.xf1p.vsh dc = $gshp2
alter v.xf1n.vsh dc = $gshp2
save all
op
let ocm = (v(v1p) + v(v1n))/2
let ocmerr = abs(ocm - v(vcmo))
let xcm_op = (v(inp) + v(inn))/2
let gcm_op = (v(xint1.gp) + v(xint1.gn))/2
let tail_vsd = v(vdd) - v(xint1.xota.tail)
let tail_margin = tail_vsd - 0.16
echo "psrr: P1 $&v(p1) V, P2 $&v(p2) V, DP $&v(dp) V, DN $&v(dn) V, CMFB shifts $sh1 $sh2 V"
echo "psrr: output CM $&ocm V, VCMO $&v(vcmo) V, V1 $&v(v1p) $&v(v1n) V"
echo "psrr: X CM $&xcm_op V, OTA1 input CM $&gcm_op V (clocked $gcmp2 V, fixture shift $gshp2 V)"
echo "psrr: OTA1 tail Vsd $&tail_vsd V, margin $&tail_margin V over 0.16 V"
* Check saturation from node voltages
* Least |Vds| of each device: the model's Vdsat in the schematic at ss_cold, where the
* headroom is least, rounded up to 10 mV (tt and ff_hot read up to 0.08 V more). The check
* reads nets only, which keep their names in the extracted cell; devices do not.
let bad = 0
let mg = v(vdd) - v(xint1.xota.tail) - 0.16
echo "  tail source margin $&mg V"
let bad = bad + (mg lt 0)
foreach s p n
  let mg = v(xint1.xota.tail) - v(xint1.xota.f$s) - 0.10
  echo "  input $s margin $&mg V"
  let bad = bad + (mg lt 0)
  let mg = v(vdd) - v(xint1.xota.s$s) - 0.16
  echo "  top source $s margin $&mg V"
  let bad = bad + (mg lt 0)
  let mg = v(xint1.xota.s$s) - v(v1$s) - 0.12
  echo "  PMOS cascode $s margin $&mg V"
  let bad = bad + (mg lt 0)
  let mg = v(v1$s) - v(xint1.xota.f$s) - 0.09
  echo "  NMOS cascode $s margin $&mg V"
  let bad = bad + (mg lt 0)
  let mg = v(xint1.xota.f$s) - 0.12
  echo "  sinks $s margin $&mg V"
  let bad = bad + (mg lt 0)
end
let mg = v(vdd) - v(xint1.xota.rs) - 0.16
echo "  replica source margin $&mg V"
let bad = bad + (mg lt 0)
let mg = v(xint1.xota.rs) - v(xint1.xota.cmr) - 0.12
echo "  replica PMOS cascode margin $&mg V"
let bad = bad + (mg lt 0)
let mg = v(xint1.xota.cmr) - v(xint1.xota.rf) - 0.09
echo "  replica NMOS cascode margin $&mg V"
let bad = bad + (mg lt 0)
let mg = v(xint1.xota.rf) - 0.12
echo "  replica sinks margin $&mg V"
let bad = bad + (mg lt 0)
* Output CM of both integrators against VCMO
let cme1 = abs(v(v1p)/2 + v(v1n)/2 - v(vcmo))*1000
let cme2 = abs(v(v2p)/2 + v(v2n)/2 - v(vcmo))*1000
let cmx = cme1
if cme2 gt cme1
  let cmx = cme2
end
set cm_p2 = "$&cmx"
if ocmerr gt 0.05
  echo "ERROR: psrr: OTA1 output CM more than 50 mV from VCMO"
  quit 1
end
if bad gt 0
  echo "ERROR: psrr: an OTA1 device is out of saturation"
  quit 1
end
* Run S: supply ripple.
alter vdd acmag = 1
save v(v1p) v(v1n)
ac dec 10 1k 100meg
let hs = abs(v(v1p) - v(v1n))
meas ac hvdd find hs at=100k
set hvdd = "$&hvdd"
set wr_singlescale
set wr_vecnames
wrdata psrr_vdd.dat hs
* Run R: differential reference ripple.
alter vdd acmag = 0
alter vrp acmag = 0.5
alter vrn acmag = 0.5
alter vrn acphase = 180
ac dec 10 1k 100meg
let hr = abs(v(v1p) - v(v1n))
meas ac hin find hr at=100k
wrdata psrr_in.dat hr
let hv = $hvdd
if hv lt 1e-10
  let hv = 1e-10
end
if hin lt 0.1
  echo "ERROR: psrr: the signal gain H_in is $&hin, not about 0.2 (broken integrator)"
  quit 1
end
let psrr = db(hin/hv)
echo "psrr: H_in $&hin, H_vdd $hvdd at 100 kHz"
echo "psrr_db = $&psrr"
let cmw = $cm_p2
echo "op_cm_error_mv = $&cmw"
.endc
.end
