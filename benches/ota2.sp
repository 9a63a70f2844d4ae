Hosta ota2: OTA2 differential-loop phase margin in the second integrator
* Runs hosta_int1 (OTA1, source of V1) and hosta_int2 (OTA2) in benches/blocks/ota_fixture.sp,
* exactly as benches/ota1.sp does for OTA1 (see its header for the method):
* 1. 64 clocked cycles settle both Castello CMFB loops.
* 2. Static P1 (hold: the summer load on V2) and P2 (integrate: Cs2 on the virtual ground,
*    bottom plates on VCMO) configurations, CMFB nodes tied through 1 GH to the settled
*    Castello voltages, DC-only input loops; .op checks OTA2 (output CM within 50 mV of
*    VCMO, every device of OTA2 with |Vds|, from node voltages, above its Vdsat) and fails
*    without a figure otherwise.
* 3. Middlebrook's double injection at the loop point between Ci2 (2 units) and the
*    virtual ground of OTA2: T = (Tv Ti - 1)/(Tv + Ti + 2); pm = 180 + phase(T) at |T| = 1.
* Prints: pm_deg (lower of P1 and P2), dc_gain_db (OTA2's gain, lower of the two, for the
* model), op_cm_error_mv (the worst |output CM - VCMO| of both integrators at the two .op
* points).
.include ../cells/hosta_int1.sp
.include ../cells/hosta_int2.sp
.include ../cells/hosta_bias.sp
.include blocks/ota_bias.sp
.include blocks/ota_fixture.sp
.include blocks/ota_drive.sp
VDD vdds 0 {vdd}
* Loop-gain injections (zero in the transient and .op), and the capacitance replica.
IFP xint2.gp v2p dc 0 ac 0
IFN xint2.gn v2n dc 0 ac 0
IGP 0 xint2.gp dc 0 ac 0
IGN 0 xint2.gn dc 0 ac 0
* The corner's unit capacitance (11.03 um square MIM), read back through a resistor whose
* value in ohms is the capacitance in attofarads (the kit's own area law).
.param cunit = {sw_cap_mim_ca*(11.03 + sw_cap_mim_dw*1e6)*(11.03 + sw_cap_mim_dw*1e6)}
RCU cu 0 {cunit*1e18}
.control
set num_threads=1
save v(v1p) v(v1n) v(v2p) v(v2n) v(xint1.xota.cmc) v(xint2.xota.cmc) v(vdds)
* The settling transient starts from zero (uic: every capacitor and node at 0 V, the sources
* at their t = 0 values, P1 and P1D high), not from an operating point: started from one,
* 2 of 30 mismatch samples of psrr stopped in the first femtoseconds with 'timestep too
* small' (design notes, "Benches"). The 64 cycles settle the bias, the CM levels and both
* CMFB loops from there (the DAC starts at cycle 16).
tran 0.5n 12.5u uic
* A transient that stopped early fails the bench.
let tend = time[length(time) - 1]
if tend lt 12.49u
  echo "ERROR: ota2: the settling transient did not finish"
  quit 1
end
let cs1 = v(xint1.xota.cmc) - (v(v1p) + v(v1n))/2
let cs2 = v(xint2.xota.cmc) - (v(v2p) + v(v2n))/2
meas tran vh find v(vdds) at=1n
meas tran s1p1 find cs1 at=12.3937u
meas tran s2p1 find cs2 at=12.3937u
meas tran s1p2 find cs1 at=12.4897u
meas tran s2p2 find cs2 at=12.4897u
set vh = "$&vh"
set s1p1 = "$&s1p1"
set s2p1 = "$&s2p1"
set s1p2 = "$&s1p2"
set s2p2 = "$&s2p2"
foreach cfg 1 2
  if $cfg eq 1
    alter vp1 dc = $vh
    alter vp1b dc = 0
    alter vp1d dc = $vh
    alter vp1db dc = 0
    alter vp2 dc = 0
    alter vp2b dc = $vh
    alter vp2d dc = 0
    alter vp2db dc = $vh
    alter vdp1 dc = 0
    alter vdpb1 dc = $vh
    alter vdn1 dc = 0
    alter vdnb1 dc = $vh
    set sh1 = $s1p1
    set sh2 = $s2p1
  else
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
  end
  alter v.xc1.vsh dc = $sh1
  alter v.xc2.vsh dc = $sh2
  save all
  op
  let ocm = (v(v2p) + v(v2n))/2
  let ocmerr = abs(ocm - v(vcmo))
  echo "ota2 $cfg: P1 $&v(p1) V, P2 $&v(p2) V, DP $&v(dp) V, DN $&v(dn) V, CMFB shifts $sh1 $sh2 V"
  echo "ota2 $cfg: output CM $&ocm V, VCMO $&v(vcmo) V, V2 $&v(v2p) $&v(v2n) V"
  * Check saturation from node voltages
  * Least |Vds| of each device: the model's Vdsat in the schematic at ss_cold, where the
  * headroom is least, rounded up to 10 mV (tt and ff_hot read up to 0.08 V more). The check
  * reads nets only, which keep their names in the extracted cell; devices do not.
  let bad = 0
  let mg = v(vdd) - v(xint2.xota.tail) - 0.16
  echo "  tail source margin $&mg V"
  let bad = bad + (mg lt 0)
  foreach s p n
    let mg = v(xint2.xota.tail) - v(xint2.xota.f$s) - 0.10
    echo "  input $s margin $&mg V"
    let bad = bad + (mg lt 0)
    let mg = v(vdd) - v(xint2.xota.s$s) - 0.16
    echo "  top source $s margin $&mg V"
    let bad = bad + (mg lt 0)
    let mg = v(xint2.xota.s$s) - v(v2$s) - 0.12
    echo "  PMOS cascode $s margin $&mg V"
    let bad = bad + (mg lt 0)
    let mg = v(v2$s) - v(xint2.xota.f$s) - 0.09
    echo "  NMOS cascode $s margin $&mg V"
    let bad = bad + (mg lt 0)
    let mg = v(xint2.xota.f$s) - 0.12
    echo "  sinks $s margin $&mg V"
    let bad = bad + (mg lt 0)
  end
  let mg = v(vdd) - v(xint2.xota.rs) - 0.16
  echo "  replica source margin $&mg V"
  let bad = bad + (mg lt 0)
  let mg = v(xint2.xota.rs) - v(xint2.xota.cmr) - 0.12
  echo "  replica PMOS cascode margin $&mg V"
  let bad = bad + (mg lt 0)
  let mg = v(xint2.xota.cmr) - v(xint2.xota.rf) - 0.09
  echo "  replica NMOS cascode margin $&mg V"
  let bad = bad + (mg lt 0)
  let mg = v(xint2.xota.rf) - 0.12
  echo "  replica sinks margin $&mg V"
  let bad = bad + (mg lt 0)
  * Output CM of both integrators against VCMO
  let cme1 = abs(v(v1p)/2 + v(v1n)/2 - v(vcmo))*1000
  let cme2 = abs(v(v2p)/2 + v(v2n)/2 - v(vcmo))*1000
  let cmx = cme1
  if cme2 gt cme1
    let cmx = cme2
  end
  if $cfg eq 1
    set cm_p1 = "$&cmx"
  else
    set cm_p2 = "$&cmx"
  end
  if ocmerr gt 0.05
    echo "ERROR: ota2 $cfg: OTA2 output CM more than 50 mV from VCMO"
    quit 1
  end
  if bad gt 0
    echo "ERROR: ota2 $cfg: an OTA2 device is out of saturation"
    quit 1
  end
  * Run V: floating current across Ci1 (GP -> V1P, GN -> V1N opposite).
  alter ifp acmag = 1
  alter ifn acmag = 1
  alter ifn acphase = 180
  alter igp acmag = 0
  alter ign acmag = 0
  save v(v2p) v(v2n) v(xint2.gp) v(xint2.gn)
  ac dec 20 10 2g
  let cu = @rcu[resistance]*1e-18
  let jwci = (0,1)*2*pi*frequency*2*cu
  let vg = (v(xint2.gp) - v(xint2.gn))/2
  let tv = -(vg + 1/jwci)/vg
  set pv = $curplot
  * Run I: current into GP (and the opposite into GN).
  alter ifp acmag = 0
  alter ifn acmag = 0
  alter igp acmag = 1
  alter ign acmag = 1
  alter ign acphase = 180
  ac dec 20 10 2g
  let cu = @rcu[resistance]*1e-18
  let jwci = (0,1)*2*pi*frequency*2*cu
  let vg = (v(xint2.gp) - v(xint2.gn))/2
  let v1d = (v(v2p) - v(v2n))/2
  let iy = jwci*(vg - v1d)
  let ti = iy/(1 - iy)
  let tl = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let tdb = db(tl)
  let tph = cph(tl)*180/pi
  let adc = abs(v1d/vg)
  alter igp acmag = 0
  alter ign acmag = 0
  if real(tl[0]) lt 10
    echo "ERROR: ota2 $cfg: loop gain at 10 Hz is not a large positive number (inverted or broken loop)"
    quit 1
  end
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  let gdb = db(adc[0])
  echo "ota2 $cfg: loop crossover $&fc Hz, phase margin $&pm deg, OTA2 gain $&gdb dB"
  if $cfg eq 1
    set pm_p1 = "$&pm"
    set g_p1 = "$&gdb"
  else
    set pm_p2 = "$&pm"
    set g_p2 = "$&gdb"
  end
end
* The lower of the two configurations; a configuration that did not finish fails here.
let pma = $pm_p1
let pmb = $pm_p2
let ga = $g_p1
let gb = $g_p2
let cma = $cm_p1
let cmb = $cm_p2
let cmw = cma
if cmb gt cma
  let cmw = cmb
end
let pmin = pma
if pmb lt pma
  let pmin = pmb
end
let gmin = ga
if gb lt ga
  let gmin = gb
end
echo "dc_gain_db = $&gmin"
echo "pm_deg = $&pmin"
echo "op_cm_error_mv = $&cmw"
.endc
.end
