# Design notes

Each design failure met while building Hosta, with its cause and its fix. Newest block of
work last. Each section says which runs its figures come from, and whether they are from
the schematics or from the drawn first integrator's extraction.

## Sizing tables and measurement code

Figures from `make tables` (tools/gmid.py, delay.py, ron.py) and from `make test`
(tests/test_measure.py).

- **Delay table, x1 inverter into 1 pF at ss_cold** (tools/delay.py): the 10-90% rise is
  about 18 ns, longer than the 10 ns half period of the table's first test clock, so the
  1 pF rows failed with "no rising crossing". Fix: the table's test period is 50 ns.
- **gm/ID look-up on pfet_01v8** (tools/gmid.py summary): the model's gm/ID is not monotonic
  in |VGS| (a kink near 0.9 V), so the first summary read the weak-inversion crossing
  (0.002 uA/um at gm/ID = 15, L = 0.15 um). Fix: the look-up takes the crossing nearest
  strong inversion, and the table's summary warns of the kink.
- **nfet_01v8_lvt table from L = 0.35 um** (tools/gmid.py): the table began at 0.35 um,
  while the kit bins the device from 0.15 um and the cells use it there (switches, the
  comparator's input pair), so those sizes had no table value to cite. Fix: the table
  starts at 0.15 um.
- **No table for the switches**: the gm/ID tables hold saturation at VDS = 0.9 V, and the
  switch sizes came from one-off DC runs. Fix: tools/ron.py, an on-resistance table of the
  cells' lvt transmission gates over the channel voltage. It confirms the integrators'
  switches (1.44 kohm worst at 0.9 V for integrator 1's 8/16 gate at ss_cold) and shows the
  summer's 2/4 gates at 6.3 kohm at 0.8 V at ss_cold, an R C of 2.8 ns into 0.44 pF: over
  the architecture's 2 ns for switches, kept because it is 32 time constants of the phase
  and the summer's charge sets only the sign of U.
- **Hann fit on the ideal loop** (design review R6, tests/test_measure.py): over 720 start
  phases the Hann-weighted fit errs by up to 0.018 dB (median 0.005 dB; 2.5% of phases over
  0.01 dB), not "under 0.01 dB" as the review stated; the rectangular fit's worst, 0.194 dB,
  confirms the review. Hann-squared (0.033 dB) and Blackman (0.024 dB) windows do worse, so
  Hann stays. The review's strict bound stays in the tests as a listed expected failure; the
  0.018 dB is five times under the 0.1 dB row.
- **wrdata reader** (tools/measure.py): its "no header line" error is a ValueError and was
  swallowed by the reader's own `except ValueError`, so a file without a header was read
  with its first row as names. Fix: the header is tested first, then the error raised.
- **Start-up sampling window** (tools/measure.py): the window check asked for a full period
  before the first sample, which rejected start-up records sampled from cycle 0. Fix: only
  the first sample instant must lie inside the record.
- **Test-case generator** (tests/cases/make_cases.py): the closing row of a synthetic record
  held the previous cycle's Y, which would have corrupted the last Y sample; fixed before any
  test used it.

## Quantizer and clock generator (block benches benches/blocks/quant.sp and clkgen.sp)

Figures from the block decks run through `signoff sim` while each failure was met, on the
sizes of that time; the blocks' present figures are the datasheet's run BL-2.

- **Comparator hysteresis of several mV**: the SR latch's NAND inputs loaded the StrongARM's
  two outputs unequally, and a NAND input's capacitance depends on the state of its other
  input, so the comparator's offset changed with the last decision. Fix: two equal
  inverters a side between the comparator and the latch, so both outputs see the same,
  state-independent load.
- **Summer weights drifting with the capacitor corner**: a 4.3 um unit for Cx against a
  14 um square for C1 and C2 made the 1 : 10 : 10 ratio move by about 3% as the kit's edge
  term moves with the cap corner. Fix: every summer capacitor is built of the same 40 fF
  unit (1, 10 and 10 units); the quant bench then reads 10.00 / 10.00 at all corners.
- **P2D rise of 6.3 ns at ss_cold** (the delayed integration phase was too slow to open the
  window the DAC needs). Fix: an lvt pull-up of L 2 um in the driver's last stage.
- **P2 to P2D delay of 4.5 ns**: a long chain of starved stages. Fix: a short chain.
- **Comparator too slow at ss_cold**: an input pair of W = 2 um decided a 1 mV input in
  3.1 ns at ss_cold, -40 C, 1.62 V. Fix: W = 4 um (2.06 ns PC to YOUT at ss_cold, block run BL-2 of the datasheet).

## Benches

Figures from `signoff sim signoff/hosta.toml psrr --samples 30` runs while the failure was met.

- **psrr: "timestep too small" in the first picoseconds** (ota1_psrr at tt, 2 or 3 of 30
  mismatch samples, different ones in different runs): the settling transient stopped at
  1e-16 to 5e-12 s, "trouble with node vdd". Three attempts did not cure it: a 0.5 ns step
  ceiling (one sample then ran, two others still stopped in the sign-off run of the DAC
  fix), a defined start with P1 and P1D high at t = 0 (three stopped; its first form also
  left the sources' dc values unlike their t = 0 values, a step at t = 0, corrected), and
  1 Tohm across the DC-only fixture's 1 GH inductors (three stopped). A failing sample run
  by hand outside signoff passed, and failed again only under signoff's start-up file
  (ngbehavior=hsa). A fourth attempt, rshunt = 1e13 ohm, made one sample run and left 15
  of 90 (three corners) stopped. Every one of those operating points was found by gmin
  stepping (the plain Newton solve fails on the fixture's nodes held only by capacitors
  and gmin), and on a stopped sample source stepping (gminsteps = 0), gmin = 1e-15 or a
  transient with uic each ran. Fix: `.option gminsteps=0` in
  benches/blocks/ota_fixture.sp, so the transient starts from a source-stepped operating
  point; all 90 samples then ran (worst 51.0 dB, ss_cold sample 16). The step ceiling,
  the inductor resistors and rshunt are removed; the defined start stays.
- **psrr stopped again with the real bias block** (the AC benches moved from a stand-in
  bias to hosta_bias, section "Bias against the OTA"): with the source-stepped start, 2 of
  30 samples at tt (4 and 29) stopped in the first femtoseconds again. On both, a
  transient started from zero (uic) ran, and gave the psrr of a run that did not stop
  (67.74 dB on sample 4, as with gmin = 1e-15), while gmin = 1e-15, 1e-13 or trap
  integration did not cure sample 29. Fix: the AC benches' settling transient starts from
  zero (`tran ... uic`), so no operating point is handed to it, and the 32 cycles settle
  from there; gminsteps is removed. All 90 samples (three corners) then ran the transient.
  Open: at ss_cold, 5 of 30 samples then fail the bench's operating-point check, OTA1's
  output common mode 51 to 61 mV above VCMO (the check's bound is 50 mV); the ota1_psrr row
  runs at tt, where all 30 pass. See "Common-mode offset" below.

## DAC kick of the first integrator

Figures from the ota1_step bench (through `signoff sim` and `make sweeps`, and the same deck
run by hand in ngspice for the integrator without the resistors) and the ota1 bench, on the
first integrator with and without the resistors.

- **V1 kicked 0.3 V a side at each DAC step**: with X - Y = +-1.7 V (the ota1_step sweep of
  `make sweeps`; the runs before the fix on the first integrator without the resistors), V1P/V1N swung over 0.36..1.19 V at tt and 0.39..1.18 V at
  ff_hot, against about 0.63..0.97 V for the settled steps alone; the range of OTA1's output is
  0.35..1.25 V, so at ss_cold with V1 at its peak the kick would clip. Cause: the DAC's
  reference step reaches the virtual ground through Cs1 at once (a charge divider,
  0.85 V x Cs1/(Cs1 + Ci1 + Cp)), faster than OTA1 answers. The first fix, slow weak DAC
  select drivers (3 to 5 ns edges), does not act: a TG pulling to a fixed level is fully
  on within about 0.1 V of gate overdrive, so the step passes in a fraction of the edge,
  and those slow edges made DP fall 0.23 ns after the next P1D rose at ff_hot (the
  reference shorted to X for that time). Fix: a 10 kohm res_high_po in series with each
  side's DAC switches (hosta_int1, RDP/RDN), which limits the step current to about
  85 uA; the DAC select drivers are strong again (0.15 to 0.31 ns edges, DP low 4.6 ns /
  2.3 ns before P1D at ss_cold / ff_hot). The centred step bench then gave V1P/V1N within
  0.63..0.98 V at tt, ss_cold and ff_hot, slewing for 4 to 7 ns instead of 13 to 15 ns,
  and a step 0.1 to 0.7% short (the same for both signs: a linear change of k1). 15 kohm
  left the step 2.8% short at ss_cold, so 10 kohm stays. OTA1's phase margin with 10 kohm
  is 80.3 to 81.5 deg over the corners (ota1 bench in the README's sign-off run). The
  resistors are 6 kohm since the model's first runs ("The model and the DAC resistors").
- **The step bench first missed the worst case**: it swung V1 between -0.17 and +0.17 V,
  centred, where the kick had 0.3 V of room either way. The second review's case starts the
  down step at V1's sampled peak (0.35 V differential at ss_cold), where the kick pushes
  outward. Fix: the ota1_step bench primes V1 to +0.01 V and swings it between +0.01 and
  +0.35 V, runs under signoff, and two project rows (dac_kick_high, dac_kick_low) hold its
  extremes to 0.35..1.25 V; two more (int1_peak, int1_low) hold the tone bench's
  continuous extremes. On this bench the first integrator without the resistors reads
  0.28..1.29 V (tt, ss_cold, ff_hot: 0.291..1.287, 0.278..1.289, 0.320..1.272 V), outside
  the range; with them 0.54..1.06 V. With the real bias block and the quantizer's 0.3 ns
  DAC-select edges on the bench (section "Bias against the OTA") the same comparison reads
  0.29..1.33 V without the resistors (0.306..1.330, 0.294..1.319, 0.334..1.329 V) and
  0.58..1.09 V with them (the README's sign-off run).

## Bias against the OTA (found on reading the change again)

- **OTA1's gain 5 dB short with the real bias block**: the AC and step benches biased the
  OTAs with a stand-in of ideal 10 uA currents into replicas of the OTA's devices, though
  hosta_bias existed. Run with hosta_bias instead, OTA1's DC gain fell from 66.4 to 61.2 to
  61.5 dB (three corners), still over the 60 dB row but under the architecture's 66 dB
  budget, and the PMOS sources kept only 0.03 V over their Vdsat. Cause: hosta_bias's VCP
  diode (pfet_01v8_lvt W 1.8 L 1) and its cascode replicas (8/0.5) were sized for the
  OTA's first cascodes; the OTA's are now 80/1, whose Vsg is larger, so VCP sat 66 mV too
  high at tt and the sources' Vsd was squeezed. The whole-modulator benches already ran the
  real bias, but no row of theirs sees the OTA's gain. Fix: replicas 16/1 (the OTA's
  density) and the VCP diode at W 1.2 um; in place the sources keep 0.10 to 0.11 V over
  Vdsat and OTA1's gain is 66.7 to 67.1 dB (ota1 bench, three corners; the README's
  sign-off run). The OTA benches now include hosta_bias (benches/blocks/ota_bias.sp), and
  their stand-in DAC-select edges are the quantizer's 0.3 ns instead of 4 ns.
- **Sweeps run outside signoff crawled**: the step bench at ff_hot, run by a sweep script
  in plain ngspice (without signoff's start-up file), took steps of femtoseconds for
  over ten minutes after its first picoseconds and was stopped. Fix: `make sweeps` runs
  the benches through `signoff sim`, as CI does, and the script is gone.
- **`make tone` failed on a fresh clone**: `signoff sim` exits 1 while the swing_agreement
  row, which also reads the tone bench, has no model figure. Fix: the target takes the
  bench's figures as its check and reports signoff's status as ignored.

## Common-mode offset (mended)

- **OTA output common mode 20 to 40 mV above VCMO**: the startup bench read cm_error
  24.2 / 37.4 / 35.8 mV (tt / ss_cold / ff_hot, sign-off run SO-1) against the 50 mV row,
  and with mismatch at ss_cold 6 of 30 psrr samples sat 51 to 63 mV off. A first attempt (a
  wide-swing cascode in the bias block's input branch) put OTA1's output CM at 0.05 V and
  was taken back. Cause, shown on the ota1 deck's operating point: the Castello loop forces
  CMC - Vocm = VBN - VCMO, but the gate voltage that balances the branches is not VBN. At tt
  the PMOS side delivers 105 uA a side (the IBIAS mirror into VBP's branch runs at a higher
  Vds, and the tail sits at 0.53 V against its replica's 0.3 V), while the VBN-driven sinks
  at 0.27 V carry 1.8% less than the VBN diode. With a fifth of each sink under feedback,
  CMC sat 21 / 7.5 / 31 mV above VBN and the offset reached the output whole. Fix: the
  reference is CMR, from a one-fifth replica of a half circuit whose CMFB sink is
  diode-connected through its cascode, and half of each sink is under feedback. Putting the
  whole sink under feedback was tried and rejected: CMC then carried about 7 pF of gate
  against 0.5 pF of sense capacitance and was still 36 mV off after 32 cycles. The op CM
  error is now 1.4 to 4.4 mV at the three corners and at most 4.5 mV over 30 mismatch
  samples at ss_cold (schematic runs of ota1, ota2 and psrr; the op_cm_error row holds it).
- **CMFB refresh stalled at ss_cold**: the Castello switches were regular-Vt 1/0.15 gates on
  0.7 to 1.1 V channels, 0.5 to 3.8 Mohm at ss, -40 C and 1.62 V, so 0.1 pF did not charge
  within a 90 ns phase (start-up 29 cycles, cm_error 38 mV). They are lvt gates now, nfet
  2/0.15 and pfet 4/0.35 (tgc of tools/ron.py, at most 7.7 kohm, a 1.5 ns time constant).
- **AC benches settled too briefly**: with 3.4 pF of gate on CMC the Castello loop needs
  about 28 cycles from zero, and DAC steps taken before the bias was up left V1 60 mV off
  centre, which V2 integrated into its rail. The AC decks now settle 64 cycles with both DAC
  select lines low for the first 16.
- **Device probes void on extraction**: Magic renumbers a drawn cell's devices, so the AC
  decks' `@m.xint1.xota.xm1...` saturation probes failed on the extraction. signoff maps net
  paths such as `xint1.xota.cmc` to the flattened `xint1.xota_cmc` (checked on an
  extraction), so the check now reads node voltages against Vdsat margins from a schematic
  run at ss_cold.

## NTF zero pair

- **The plain loop's own third harmonic**: model/loop.py swept over coherent tones at
  -3 dBFS (two phases, 2^16 samples) gives 78.8 dB at 6.48 kHz, its third harmonic -79.8
  dBc, against 84 to 87 dB where the harmonic leaves the band. Fix: the resonator, a
  T-network of 40 fF, 552 fF and 40 fF a side in hosta_int1 that feeds -g1 V2 of the other
  side into Cs1's top plate, g = 2.60e-4 (G_BUILT). The worst tone of the same sweep is then
  83.0 dB (tests/test_loop.py holds both). The worst tone moves by about 1 dB for small
  changes of g, so g is set by unit sizes only.

## First-integrator charge transfer

- **The bench read its own artefacts**: the first charge-transfer bench ran integrator 2 in
  place, which started with V1 70 mV off centre and integrated it into V2's rail, and it fit
  a line in X - Y, which reads any gain difference between the input path and the DAC (a
  linear error) as a 1400 ppm departure. It also took X at the pins at the P1D edge, where
  the input switch's own kick (0.2% of X, larger with a larger switch) reads as distortion.
  Fix: Cs2's branch stands in for integrator 2 with V2 a bench source (+-0.3 V), the fit is
  linear in X, Y, V1 and V2 apart, and X is read at the sources.
- **Cubic of the transfer**: the fit adds X^3 and (X - Y)^3; in band the loop sees
  a3 = a3x - 2 a3u, and a tone of amplitude A gains a third harmonic of a3 A^2 / 4 (checked
  on model/loop.py with a cubic added: 1e-3 /V^2 in X - Y gives -71 to -73 dBc against
  -72 dBc so estimated). The row holds a3 at 250 ppm/V^2, -90 dBc at -3 dBFS. On the
  schematic (int1_transfer through `signoff sim` at each corner, before the drawing and
  before the common-mode repair): 207 / 441 / 92 ppm/V^2 at tt / ss_cold / ff_hot. The
  split of the cubic between X^3 and (X - Y)^3 is not identified by this bench (X = e Y),
  so only a3 is read.
- **Three attempts at ss_cold (schematic, before the drawing)**, on copies of the cells, each
  through the same bench: (1) OTA1 at twice the current and width (slewing 100 uA a side):
  268 ppm/V^2, and at tt 153, at ff_hot 28; (2) the same with the input switches at twice
  the width: 250; (3) the same with nfet-only top-plate switches in P1: 268. A 5 kohm DAC
  resistor (10 time constants) moved nothing.
- **After the common-mode repair (schematic, ss_cold, copies of the cells)**: 554 ppm/V^2
  with OTA1 at its first size; ideal top-plate switches 526 (P1) and 547 (P2), ideal input
  switches 547, linear 10 kohm DAC resistors 566, the resonator's output capacitors removed
  553, stiff input sources 553, DAC resistors of 5 and 7 kohm 616 and 587; OTA1 at twice
  the width and current 366 (with 5 kohm 370). On the extraction (merged netlist, run by
  `signoff sim ... int1_transfer --corner C` on each corner): 208 / 335 / 21 ppm/V^2 at
  tt / ss_cold / ff_hot with OTA1 at its first size, 123 / 352 / 22 with it doubled.
- **The bench's own drift and its resolution**: the residues of the extracted ss_cold run
  fell steadily from +700 to -300 ppm over the record, whatever X and Y: something still
  settles there (not traced; the bias and common-mode lines are the suspects), and since the bench's groups follow one another in
  time, the drift read as a polynomial in X. The fit now takes a drift linear and quadratic
  in the cycle's index, and prints the standard error of the cubic
  (transfer_cubic_se_ppm). On the same records (run TX-3, below) the cubic reads 100 / 373 /
  48 ppm/V^2 at tt / ss_cold / ff_hot, with standard errors of 152 / 196 / 204: the
  earlier comparisons of 50 to 200 ppm/V^2 between variants lie within the bench's scatter,
  and the row's 250 ppm/V^2 is not resolved by 44 points. More points, or a bench whose
  groups are not ordered in time, are the next step.
- **Where the cubic comes from**: with OTA1 replaced by an ideal transconductor of the same
  gm (2.5 mS a side into 1 Mohm), with or without a 100 uA tanh slew limit, the same cells
  and bench give 6 and 5 ppm/V^2 at ss_cold with a departure of 17 ppm: the switches,
  capacitors, resonator and DAC resistors transfer charge linearly, and what is left is
  the transistor OTA's large-signal settling. A larger top-source current, so that the
  NMOS cascodes never cut off at full slew (top sources at 150 uA, sinks at 250 uA a side),
  gave 465 ppm/V^2 on the schematic at ss_cold, and the same at OTA1's first tail current
  542: the cascodes' cut-off is not the cause. The step bench at tt (extracted, OTA1
  doubled) settles with the DAC's RC (14.9 ns, 5.6 time constants, residue 0.38% of a step,
  within 110 ppm the same for 1.0 and 1.7 V steps).
- **Built**: OTA1 at twice the width and current (0.36 mW more), which lowers the cubic at
  tt and its thermal noise; the row stays open at ss_cold (`signoff/pending`).
- **The cubic was the bench's own** (section "The charge-transfer bench read its own
  sampling" below): the bullets above measured V1 after P1 had opened, and every
  attribution in them to OTA1's settling is void. OTA1 at twice the width and current stays
  for its noise and its slewing margin.
- **With the DAC resistors at 6 kohm** (settling 7.3 time constants at ss_cold instead of
  4.6, for the model's SNDR; "The model and the DAC resistors"): 69 / 415 / 61 ppm/V^2 at
  tt / ss_cold / ff_hot, standard errors 157 / 191 / 211 (SO-2). Against TX-3 (100 / 373
  / 48) the change lies within the bench's scatter, which agrees with the schematic trials
  above where 5 and 7 kohm moved nothing: the cubic that this bench reads is not the DAC's
  settling, and the row stays open at ss_cold.
- **Run TX-3**: `signoff sim signoff/hosta.toml int1_transfer --corner C` for tt, ss_cold
  and ff_hot on the extraction of commit 45eb837's drawing (merged fingers), three runs side
  by side with three others; the post script of that commit re-run on their records.

## Step bench from zero

- **V2 railed in the step bench**: with the DAC stepping from the first cycle, OTA1 was not
  up yet and V1 was left at +0.09 V, which V2 integrated into its rail while the resonator
  fed 0.75 mV a cycle back into V1. Fix: the DAC is held off for the first 8 cycles. V1
  sampled 1 ns before P1D falls also carries a disturbance from P1's edge (0.39% of V1 at
  tt), so the step bench reads V1 2 ns before P1 opens. The step bench gives 4.9 to 7.2
  time constants of linear settling at the three corners (budget 10), and no slewing up to
  1.0 V steps.
- **Comparator ramp too slow**: one ramp of 328 cycles at a 0.1 ns step took 10 minutes,
  and at the default reltol the flips moved by 4 mV of X between runs. Fix: a coarse pass
  at 50 mV a cycle, then a fine pass of +-50 mV at 4 mV a cycle and reltol 1e-4.

## First integrator layout

- **Coupling into the virtual grounds**: the first drawing of hosta_int1 matched LVS, but
  its extraction put 20 to 36 fF between resonator nodes (RFN, RMN, V2N) and TP, TN, GP and
  GN, ten times the resonator's own 2.5 fF path. Every row's tracks ran the whole row and
  out to one bus field, side by side at minimum spacing for up to 150 um. Fix: TP, TN, GP
  and GN leave on the right into met4 lines with VSS lines between them, every other net
  leaves on the left, each track ends at its last contact, and the resonator has its own
  rows with one T-network a side. Every resonator and V2 coupling to those nets is now below
  what Magic extracts, apart from the output capacitors' own 2.06 fF, equal on both sides.
- **Off-grid contacts**: the sinks drawn as fingers of 9.375 um put contacts off the 5 nm
  grid (licon.2, 99 errors). Fix: contacts are placed on the grid along each finger.
- **Latch-up rules on wide fingers**: with OTA1 at twice the width (charge transfer, below),
  the first redrawing kept the finger count and drew fingers of 20 um, and Magic flagged
  LU.2 and LU.3 (diffusion too far from its well or substrate tap). Fix: more fingers of at
  most 12.5 um (the tail 32, the sinks in two common-centroid groups of 16), so every
  diffusion stays within reach of the row's taps; DRC is clean in Magic and KLayout.
- **Wire loads in the schematic**: LVS refuses ideal capacitors, so the estimated wire
  loads left hosta_int1 and hosta_ota once drawn; hosta_ota2 keeps its own.

## The other leaves drawn

Every leaf is now drawn by its own script on the primitives of layout/draw.py, and checked
by its own configuration (signoff/<leaf>.toml). The move of hosta_int1's primitives into
draw.py left its drawing unchanged: every layer's polygons and labels of the new GDS, sorted,
equal the old ones (38,969 polygons, 28 labels), and a KLayout XOR of the two is empty.

- **Wire loads in the schematics**: LVS refuses ideal capacitors, so hosta_int2,
  hosta_ota2, hosta_quant (its wire loads and the 10% bottom-plate loads), hosta_clkgen and
  hosta_bias lost their estimated loads once drawn. hosta_ota2's own block was missed at
  first and failed int2's LVS ("the schematic holds ideal elements").
- **Second integrator, a sparse first floorplan**: one row a device group, as in hosta_int1,
  left most rows a third of the cell's width (132 x 255 um). Rows of one device type merged
  give 136 x 220 um. The sinks' 28.125 um has no even split on the 5 nm grid, so each of its
  four fingers is 7.03 um and LVS reads W = 28.12 um (0.02% under).
- **Quantizer, clock coupling into one comparator output**: the extraction put 16.4 fF from
  PC into ON and 8.0 fF into OP, because PC's gate line and exit ran beside ON's alone.
  Fix: PC's gate line and bus line run between OP's and ON's (15.8 / 16.2 fF). The tail T,
  which coupled 5.8 fF into OP and 0.4 fF into ON from a track beside OP alone, now runs
  between them too (5.8 / 6.4 fF).
- **Quantizer, a denser floorplan made it worse**: merging the logic rows and moving the
  top-plate resets into the switch rows raised the coupling between the summing nodes from
  16 to 23 fF and the comparator outputs' loads from 66 / 69 to 78 / 85 fF, because the
  resets' SP and SN wires then ran side by side for about 47 um. The first floorplan was kept.
- **Quantizer's summer units**: draw.cap_array's bottom-plate lines fit 11 um units only, so
  hosta_quant.py draws its 4.32 um units (40.6 fF at tt with the kit's perimeter term) in
  an array of its own: 42 units in a ring of 30 dummies, C1 and C2 of each side and Cx of
  both sides on the array's centre but Cx half a unit off. Cx : C1 : C2 is within 0.5% of
  1 : 10 : 10 on the extraction.
- **Clock generator, three times the wiring**: drawn with draw.mos_row and the bus field,
  its inner nets carried 24 to 46 fF against the 10 fF estimated, and the block bench at tt
  read gaps of 4.67 / 5.60 ns (1.96 / 2.47 ns on the schematic), CLK to P1 15.0 ns (7.0) and
  P1 to P1D 4.98 ns (1.37), because every gate line ran the whole row and every exit ran
  over the bus. Fix: a column of an nfet under a pfet on one poly line a stage, sources to
  their rails on li and each other net on a met2 track only as long as its pins (187 fF in
  all, 664 before). At tt the gaps are then 1.52 / 2.02 ns and CLK to P1 6.42 ns.
- **Clock generator, slower P2D edges**: P2D carries 15 fF of wire from the P2 strip to
  NOR A, and its edges in the block bench read 4.15 / 4.39 ns at tt and 4.71 / 4.25 ns at
  ss_cold (3.43 / 3.52 and 3.81 / 3.41 ns on the schematic). No row moves past its limit.
- **Bias, model bins**: the first drawing split the mirrors and replicas into fingers of
  3.75 to 5 um, under the kit's 7 um bin edge where the OTAs' fingers sit, and VBN read
  0.6879 V instead of 0.6807 V at tt, the replica currents 108.8 / 48.6 uA instead of
  99.4 / 51.8 uA. Fix: single-finger islands of 7.5, 10 and 8 um in common centroid, which
  read VBN 0.6813 V and 100.2 / 52.0 uA on the extraction.
- **Bias, the divider string**: twenty equal 43.17 um res_high_po units (12, 5 and 3 to the
  taps) with dummies at both ends. Each unit's contacts add their own resistance, so the
  string reads about 204 kohm (4.89 uA), and VCMO and VCMI read 0.80001 and 0.55003 V.
- **Quantizer, a systematic comparator offset on the extraction**: the search deck read
  +138.7 / +92.8 / +193.4 mV at X at tt / ss_cold / ff_hot on the first drawing against
  -0.5 mV on the schematic. Every comparator net (XP, XN, OP, ON, T) ran through the bus
  field beside different neighbours (XP / XN 45.3 / 41.9 fF, OP / ON 66.4 / 68.9 fF), and
  averaging each P / N pair of the extraction showed XP / XN alone worth about 146 mV
  (about 40 mV at X a femtofarad). Fix: the comparator, its buffers and the summing-node
  resets drawn as one mirrored block with local met3 risers, OP and ON crossing once
  between VDD lines, SP and SN dropped on mirrored met4 lines with VSS between them
  (XP / XN 10.64 fF each, OP / ON 15.12 fF each). The floating bottom plates proved as
  sensitive: 0.01 fF of P / N difference to P1D or P1DB moves X by about 1 mV. The sampling
  switches are a mirrored block on the array's centre column, the shorting switches rows
  above it with full-width plate tracks under a supply shield, and XSH1 / XSH2 three
  fingers at the same W, since two left the plates' gate neighbours unequal. Three
  intermediate drawings failed on the way (a reordered switch row, 17 mV; plate tracks
  under the next row's P1DB line, 10 mV; exit stubs beside XP's track, 2 mV). The
  extraction then reads +1.5 mV at X at every corner, inside the search's 1.96 mV step
  (run QX-1). The cell is 92.9 x 226.4 um.
- **Quantizer, the offset spread on the extraction**: with mismatch, 30 samples at tt read
  -621 to +425 mV at X and two searches end beyond the deck's reach (QX-1), against a
  sigma of 70 mV on the schematic, which lost its estimated plate loads for LVS. With the
  input pair's mismatch alone the extraction spreads with a sigma of 237 mV: the summing
  nodes' real wiring capacitance raises the pair's weight in X about threefold, and the
  pair's own threshold mismatch (about 10 mV at W = 4 um, L = 0.15 um) does the rest. The
  quant_offset row and the model's ten samples fail on it, so signoff/hosta.toml runs the
  quantizer as its schematic until the pair is about 2.5 times larger, and the planted
  half-area pair is not caught meanwhile (`signoff/pending`).
- **Faults of drawn leaves**: the planted faults that patched a schematic alone
  (ota2_cascode_length, quant_c1_units, quant_weak_pair) no longer reached the benches once
  hosta.toml simulated the extractions. Each now patches the schematic and the drawing
  alike and remakes the extractions (`make extract`). On the drawn second integrator the OTA2
  cascode slip (L = 4 um) then leaves ota2_pm at 60.7 / 63.9 / 61.2 deg (SO-3), above its
  55 deg: the drawing's margin (85.6 deg at worst, 81.8 on the loaded schematic) absorbs
  it, so the fault is a listed miss in `signoff/pending`, as is the half-area comparator
  pair while the quantizer runs as its schematic.

## On the extraction (CI-2)

- **Charge-transfer records refused**: on the extracted first integrator ngspice wrote two
  equal time points into the int1_transfer record at tt and ss_cold, and the waveform reader
  (tools/measure.py, read_wrdata) rejected any time that does not increase, so the post
  script gave no figure there (21 ppm/V^2 at ff_hot). Fix: a repeated time point keeps its
  last row; a time that falls, or fewer than two distinct times, still fails
  (tests/test_measure.py).
- **Common-mode error grows on the extraction**: the op CM error over 30 mismatch samples at
  ss_cold reads 16.3 mV at worst (sample 6) against 4.5 mV on the schematic, under the 50 mV
  row but over the 15 mV aimed at. Not yet traced; the drawn CMFB node's wiring capacitance
  (CAP/CAN/CBP/CBN) raised the error of the earlier OTA from 31 to 54 mV in the layout
  trials, so it is the first suspect. With OTA1 at twice the width and current the worst of
  the same 30 samples is 14.3 mV (sample 10, CI-3), inside the aim; with the DAC resistors
  at 6 kohm it is 16.2 mV (sample 10, SO-2), over the aim again. The cause is still not
  traced; the row's 50 mV is met.
- **CPU**: the extraction raised the whole modulator's cost from 0.95 to 2.7 s a cycle at
  tt, and CI from 11 to 57 minutes (CI-2); with the fingers merged (below) they are 1.43 s
  and 30 minutes (README, "CPU").
- **CPU of the extraction**: Magic's flat netlist holds each finger as a device of its own
  (410 MOS and MIM devices where the schematic has 102), and ngspice's time a step grows
  with them. Fix: tools/merge_fingers.py (`make extract`) merges identical devices on the
  same nets into one instance with m, keeping every parasitic capacitor; with mismatch off
  the merged netlist gives the same operating point to the last printed digit. The
  int1_transfer deck cut to 3 us at tt took 585 s on Magic's netlist and 162 s merged.


## Simulation time with every leaf drawn

Runs ST-1 to ST-5 ran the decks of run folders that `signoff sim` had written, in plain
ngspice on one thread each, with at most three other runs beside them; the times are user
CPU seconds.

- **The whole modulator** (ST-4, the dc deck at tt, xin = +0.5, 289 cycles): with all five
  leaves extracted and their fingers merged it took 413 s, 1.43 s a cycle, the same as the
  first integrator alone extracted (CPU-3). Moving every coupling under 0.1 fF to ground on
  both of its nets (tools/reduce_caps.py, which also sums parallel capacitors) took 381 s,
  1.32 s a cycle, and under 1 fF 387 s. The density error read 0 in all three and the DC
  offset -1.866, -1.857 and -1.914 mV, so `make extract` grounds the couplings under 0.1 fF
  and keeps the others. The KLU solver took 372 s with the same offset, but on the psrr
  deck it had not finished one sample in four minutes (Sparse: 42 s), so it is not used.
  A 2 ns step limit in place of 1 ns gained nothing (434 s): the clock edges set the step.
- **The psrr deck** (ST-1, one sample at tt): a step limit of 0.5, 1 and 2 ns took 49.5,
  33.1 and 25.1 s and read 67.2728, 67.2728 and 67.2737 dB with an op CM error of 3.488,
  3.418 and 2.468 mV. The deck runs at 1 ns. Forty settling cycles in place of 64 (ST-5,
  ss_cold, input CM 0.8 V, six samples) left the CM error at 24 to 30 mV against 6 to 11,
  so the 64 cycles stay.
- **The charge-transfer deck** (ST-2, tt): a 0.2 ns step limit read the cubic 47.65 ppm/V^2
  (standard error 11.65) in 292 s, where 0.05 ns read 47.55 (11.7, CI-10). At 0.05 ns the
  deck had used 544 s when a loaded run stopped it at its 40-minute time-out. It runs at
  0.2 ns.
- **The step deck** (ST-3, tt): 0.1, 0.25 and 0.5 ns took 310, 237 and 246 s, and the
  residue of the 0.3 V step read 206.5, 211.2 and 219.6 ppm. It stays at 0.1 ns.
- **The model bench** runs the charge-transfer deck, the step deck and the others (gains,
  noise, the comparator's ramp and ten samples, the clip sweep) three at a time; at tt
  with every leaf extracted it took about ten minutes of wall time. The project rows
  int1_transfer, dac_kick_high and dac_kick_low read the same decks' figures from it, so
  the separate int1_transfer and ota1_step benches no longer run in CI.

## The model and the DAC resistors

The model (model/modulator.py) runs the loop's difference equations with the errors that
the block decks measure at the corner, and benches/model_run.py is the command bench that
runs those decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (tools/deck.py) and then
the model. What each parameter comes from:

| parameter | source |
|---|---|
| k1, k2, c1, c2, g | capacitors between the named nets of the netlist (the extraction's for int1, parasitic capacitors included), MIM values from two units printed by benches/blocks/mim.sp at the corner |
| OTA1 and OTA2 DC gain | dc_gain_db of benches/ota1.sp and benches/ota2.sp, in place |
| settling | residues of benches/blocks/ota1_step.sp at X - Y of 0.3, 1.0 and 1.7 V, linear between them |
| charge transfer | cubic terms in X and X - Y and the input's tracking delay against \|X\| and X^2 from benches/blocks/int1_transfer.sp, each at its fit plus two standard errors |
| kT/C | 4 kT/C of Cs1 and Cs2, 2 kT Csum/Cx^2 at the summer, at the corner's temperature |
| OTA1 noise | benches/blocks/ota1_noise.sp: the 1/f part as a 1/f sequence of the same in-band power; the white density sampled through 1/(4 tau), tau from the step bench |
| comparator | offset: \|mean\| + 3 sigma of ten fixed-seed mismatch samples (seeds 1 to 10) of benches/blocks/quant_search.sp at the corner, with the mean's sign; hysteresis of benches/blocks/quant_ramp.sp at the corner, without mismatch |
| clip levels | benches/blocks/ota_clip.sp: each OTA's differential output where its gain falls to 10% |

OTA1's noise and clip levels come from its schematic (hosta_ota), not from the extraction:
the extraction adds capacitance only, and a .noise or DC sweep of the OTA inside the
extracted integrator has no place to put an input source. ngspice has no periodic noise
analysis, so the OTA noise in the model is an estimate from .noise. OTA2's noise and the
comparator's are left out: both are shaped by the loop.

- **Probes into the drawn cell**: ota1.sp reads node voltages such as
  v(xint1.xota.tail), which the extraction names xint1.xota_tail. signoff renames them in
  its own deck runs; tools/deck.py now does the same for each instance of a cell whose
  netlist carries flattened nets (the first model runs stopped there with "RHS invalid").
- **SNDR under 80 dB at 1 kHz with 10 kohm DAC resistors**: run MO-1 gave 79.9 / 76.6 /
  82.1 dB at tt / ss_cold / ff_hot, the worst tone 1016 Hz at every corner, with settling
  as 56% and 73% of the in-band error at tt and ss_cold. The step left 1.07% of a 0.3 V
  step unsettled at ss_cold and 0.97% of a 1.7 V step: the unsettled share falls with the
  step's size, so the charge transferred per cycle bends with X - Y. A 1 kHz tone has its
  harmonics in band up to the 19th, and that bend lands there; at 6.25 kHz the same bend
  partly cancels the loop's own third harmonic, which is how LR-3 read better than the
  ideal loop. Fix: DAC resistors of 6 kohm (L 52.4 um). On the schematic at ss_cold (run
  ST-1) 10, 6 and 4 kohm leave 2722, 100 and 3 ppm of a 0.3 V step, and the DAC kick
  reaches 1.007, 1.035 and 1.066 V; 4 kohm starts OTA1 slewing (4.1 ns at 1.7 V). With
  6 kohm drawn and extracted (int1.toml ends SIGNOFF PASS, 88,222 um^2) run MO-2 gives 82.8
  / 83.3 / 82.4 dB, the worst tone 6484 Hz at tt and ff_hot, where the ideal loop itself
  reads 83.0 dB, and 1016 Hz at ss_cold.
- **A planted fault that broke a deck instead of the row**: the first circuit fault for
  the model's row left one of Ci2's two units out (k2 = 1.0). The model bench then stopped
  in benches/ota2.sp, whose loop-gain check failed, and a bench that errors is no fault
  caught. The fault is now C1 of the summer at five units a side (c1 = 5): every deck runs,
  and the model's loop goes unstable.
- **Run MO-1**: `signoff sim signoff/hosta.toml model --corner C` at tt, ss_cold and ff_hot,
  side by side, on the circuit of commit 80a9e74 (10 kohm DAC resistors), with the model
  code of commit 4a624f3 before its last two changes (error shares over four phases, the
  clip sweep in 0.25 mV steps), which do not move sndr_db.
- **Run ST-1**: `signoff sim signoff/hosta.toml ota1_step --corner ss_cold --schematic` on
  three copies of commit 80a9e74's cells with the DAC resistors at 87.4, 52.4 and 35.0 um.
- **Run MO-2**: as MO-1 on the circuit of commit 4a624f3 (6 kohm, drawn and extracted).

## Sinc3 decimator

- **OpenSTA refused the netlist**: its Verilog reader rejected `output signed [21:0]`
  (STA-0171). The port is plain `[21:0]` and carries a two's-complement word.
- **Hold repair ran out of buffers**: after the clock tree, repair stopped with "Max buffer
  count reached" (RSZ-0060), because the 0.5 ns clock uncertainty applied to hold as well
  and a 0.2 ns hold margin was asked on top. Fix: a hold uncertainty of 0.05 ns and
  HOLD_SLACK_MARGIN = 0.1.

## Records outside CI

Each record runs through `signoff sim` with the extracted first integrator (merged fingers)
unless it says schematic; its figures, failures included, are in build/<target>.txt. The
records on commit c293859 ran with the DAC resistors at 10 kohm, before the model's first
runs had them cut to 6 kohm. The records CR-2, SL-2, MM-2, MD-2 and LR-6 ran on commit
8b56282's circuit, the one built (doubled input switches, symmetric drawing, OTA2 at
37.5 uA).

- **CR-3**: `make -o extract crossings JOBS=1` on commit fd55a68 (every leaf drawn, the
  quantizer's schematic in the loop), beside SO-3: every block bench ran at the three
  crossings without a failure; OTA1's gain and margin and OTA2's margin are met, the DAC
  step's OTA1 extremes lie between 0.558 and 1.020 V, and the charge-transfer cubic reads
  2.5 +- 19.0 ppm/V^2 at ss_cold_lowrc, 4.1 +- 95.3 at ff_hot_lowv_highrc and 21.5 +- 32.0
  at ff_hot_lowv_lowrc.
- **QX-1**: the quantizer's extraction through the search deck, on a copy of hosta.toml
  that points hosta_quant at it: the nominal offset and the 30 samples above ("The other
  leaves drawn").
- **LR-7**: the long record at ss_cold on commit fd55a68 (`tools/record_one.sh long
  long:ss_cold signoff/hosta.toml`, what `make long-record LONG_CORNERS=ss_cold JOBS=1`
  runs) was started beside SO-3 and had not ended when these notes were written; it is
  listed in `signoff/pending`.

- **Run RR-2 stopped at the bench's time-out**: `make ripple-record` on commit 009a404
  (8b56282's circuit), the long record at tt with 50 mV of supply ripple at 8.75 kHz,
  started beside CI-8 and ran on beside CI-9. Its transient took 2 h 46 min on the loaded
  machine (LR-4's took 106 minutes beside SO-2), and the long bench's 180-minute time-out
  then ended it while the model's block decks ran, so make reported it failed and printed
  no figure. benches/long_post.py, run by hand on its record, read what RR-3 reads below.
  Fix: the long bench's time-out is 240 minutes (commit 3a1214a), and the record ran again
  as RR-3.

- **Run RR-3**: `make ripple-record` on commit 3a1214a (8b56282's circuit), on one thread,
  with MT-1 beside it for its first 7 minutes and nothing else: about 87 minutes of
  transient (about 1.26 s a cycle), then 10 minutes of the model's block decks.

  | record | SNDR, H2, H3 | ideal loop, same input | model of the simulated circuit | model with dither | the ripple's bin (8.75 kHz) |
  |---|---|---|---|---|---|
  | RR-3, tt, 50 mV at 8.75 kHz on the supply | 82.6 dB, -114.5 dBc, -82.7 dBc | 83.8 dB, -84.0 dBc | 85.2 dB, -85.3 dBc | 80.6 to 86.9 dB, -88.9 to -80.9 dBc | -120.5 dBc |
  | LR-6, tt, no ripple | 82.7 dB, H3 -83.0 dBc | 83.4 dB, -83.8 dBc | 83.1 dB, -83.7 dBc | 80.3 to 86.4 dB | - |

  The ripple leaves its bin at -120.5 dBc, among the bitstream's other noise bins from
  8 to 13 (-127.9 to -111.7 dBc) and under the -97.8 dBc that the ideal loop, which has no
  supply, puts in the same bin on the same input (read from RR-3's record with
  benches/long_post.py's functions): no supply tone shows through, and the SNDR is within
  0.1 dB of LR-6's at tt without ripple. The model of the simulated circuit (which has no
  supply input) reads 2.6 dB over the transistors on this record, as at ss_cold in LR-6,
  with the transistors inside its dithered range; the model as the sndr row runs it (noise
  and the sampled comparator offset) reads 83.3 dB. This adds to long_record_agreement in
  `signoff/pending`.

- **Run LR-5 and LR-6**: `make long-record` (three corners side by side, one thread each)
  before any change of the third review's work (LR-5, commit 2b00eb1's circuit) and after
  it (LR-6). Transistors, the ideal loop with the built resonator fed the same source
  samples, the model of the simulated circuit (its block decks at the corner, the nominal
  comparator offset, no noise) and, in brackets, the model's and the ideal loop's range over
  20 draws of a 1e-4 FS dither. LR-5's model column is the model code of that time (the
  typed comparator offset, noise), which the record bench then printed.

  | run | corner | transistors SNDR, H3 | ideal loop SNDR, H3 | model SNDR, H3 | model with dither | ideal loop with dither |
  |---|---|---|---|---|---|---|
  | LR-5 | tt | 83.2 dB, -83.4 dBc | 83.4 dB, -83.8 dBc | 89.5 dB, -94.5 dBc | - | 81.1 to 89.0 dB, -90.8 to -81.5 dBc |
  | LR-5 | ss_cold | 80.8 dB, -82.1 dBc | 83.8 dB, -84.1 dBc | - | - | 82.5 to 89.2 dB, -92.1 to -82.6 dBc |
  | LR-5 | ff_hot | 82.4 dB, -82.6 dBc | 87.4 dB, -87.9 dBc | 89.1 dB, -92.6 dBc | - | 83.5 to 89.1 dB, -90.8 to -83.9 dBc |
  | LR-6 | tt | 82.7 dB, -83.0 dBc | 83.4 dB, -83.8 dBc | 83.1 dB, -83.7 dBc | 80.3 to 86.4 dB, -87.2 to -80.9 dBc | 81.1 to 89.0 dB, -90.8 to -81.5 dBc |
  | LR-6 | ss_cold | 83.6 dB, -84.4 dBc | 83.8 dB, -84.1 dBc | 86.2 dB, -86.7 dBc | 85.3 to 93.4 dB, -100.1 to -85.7 dBc | 82.4 to 87.7 dB, -89.3 to -82.6 dBc |
  | LR-6 | ff_hot | 80.9 dB, -81.2 dBc | 87.0 dB, -87.5 dBc | 83.2 dB, -84.0 dBc | 80.1 to 88.3 dB, -89.1 to -80.2 dBc | 82.4 to 89.1 dB, -90.9 to -82.7 dBc |

  Every record reads 80 dB or more. Against the same input, the transistors' third harmonic
  lies within 3 dB of the ideal loop's at tt and ss_cold but 6.3 dB over it at ff_hot, and
  the model's SNDR lies within 2 dB of the transistors' at tt, 2.6 dB over them at ss_cold
  and 2.3 dB at ff_hot (its third harmonic within 3 dB at every corner). Both misses stand
  in `signoff/pending`. The loop equations of the records (V1 read 3.5 ns before the P1D
  fall, the first integrator's update fitted against X, Y, V1 and V2) put the first
  integrator's own in-band error at -99, -97 and -96 dBc in LR-6 (-100, -93 and -97 dBc in
  LR-5), and the second integrator's under -130 dBc, so the circuit adds little to what the
  loop does by itself. What is left at ff_hot is the open question: the model of the
  circuit, whose distribution holds the transistors' figures there, sits 2 dB under the
  ideal loop's.

- **Run CR-2**: `make crossings` on commit 8b56282's circuit, 21 runs, all of which printed
  their figures, and every row met at the three crossings (ss_cold_lowrc,
  ff_hot_lowv_highrc, ff_hot_lowv_lowrc in that order below).
  - clock generator: non-overlap gaps 2.99 / 4.07 ns and 2.26 / 2.68 ns at both ff_hot
    crossings; the quantizer's DP/DN fall 4.61 / 3.51 / 3.51 ns before the next P1D.
  - OTA1 in its integrator: DC gain 66.9 / 64.7 / 64.7 dB, phase margin 76.4 / 77.1 /
    76.9 deg, op CM error 4.7 / 2.6 / 3.5 mV; OTA2: 66.9 / 64.7 / 64.7 dB, 84.8 / 83.8 /
    82.5 deg.
  - step bench: 11.3 / 6.6 / 10.2 time constants of linear settling, the 1.7 V step's
    residue 12 / 1427 / 36 ppm, V1 within 0.557..1.021 V (dac_kick rows met). High-resistance
    DAC resistors at the low supply still leave 1.4e-3 of a step, alike for every size (a
    gain of the DAC path, which the loop takes as a change of k1).
  - charge transfer: in-band cubic 2.9 +- 19.0, 3.4 +- 95.2 and 20.5 +- 32.1 ppm/V^2, the
    input's delay against |X| -2.28, 0.19 and -0.11 ns/V. At ff_hot_lowv_highrc the bench's
    standard error (95 ppm/V^2) is over the 80 that it holds at the sign-off corners.
- **Run SL-2**: `make startup-late` on commit 8b56282's circuit: with the reference and the
  bias 3 us after the supply, the modulator settles 41 / 43 / 40 cycles after the supply's
  ramp at tt / ss_cold / ff_hot (64 allowed), with output CM errors of 7.9 / 12.0 / 9.3 mV
  over the last 64 cycles.
- **Run MD-2**: `make mismatch-dc SIM_OPTS="-j 2"` on commit 8b56282's circuit: at xin = 0
  and an input CM of 0.9 V, tt, ten fixed-seed samples, the DC error read from the
  bitstream is -2.04 to +1.48 mV (mean -0.04, sigma 1.20 mV; the extremes at samples 8 and
  10), against -0.04 mV without mismatch; the density row holds at every sample (0 to
  0.78%).
- **Run MM-2**: `make mismatch` on commit 8b56282's circuit, 30 fixed-seed samples a run
  (seeds 1 to 30), with the search deck's first ten halving steps (QS-2 then ran the
  fourteen-step search at ff_hot).
  - Comparator ramp (quant_ramp, schematic of the quantizer, clock generator and bias):
    sigma 134.7 mV at tt and 148.8 mV at ss_cold, as in MM-1 (the quantizer did not change).
  - Comparator search (quant_search, the quantizer alone): sigma 172.3 mV at tt, 186.1 mV at
    ss_cold and 165 mV at ff_hot. At ss_cold sample 5 reads -540.6 mV, outside the +-500 mV
    that quant_offset holds at tt (where every sample is inside); the model's offset, from
    ten samples at the corner, is |mean| + 3 sigma, about 0.75 FS.
  - OTA1's input-referred offset (ota1_offset, extracted first integrator, tt): sigma
    1.16 mV (1.25 mV in MM-1 with the 10 kohm DAC resistors).
- **Run CR-1**: `make crossings JOBS=3` on commit c293859 (sweeps/crossings.toml: ss, 1.62 V,
  -40 C, low R and C; ff, 1.62 V, 85 C, high R and C; the same with low R and C), 21 runs,
  all of which printed their figures. Every block works at the three crossings, and every
  row met except int1_transfer (the open row): 379 ppm/V^2 at ss_cold_lowrc (standard error
  213), 258 at ff_hot_lowv_highrc (157), 167 at ff_hot_lowv_lowrc (172).
  - clock generator: non-overlap gaps 2.99 / 4.07 ns at ss_cold_lowrc and 2.26 / 2.68 ns at
    both ff_hot crossings; phase widths 90.7 to 93.8 ns.
  - quantizer: summer gain of X 0.0465 to 0.0469, weights of V1 and V2 10.00 +- 0.003,
    kickback 2.1 to 3.4 mV, DP/DN switching within 0.31 ns.
  - OTA1 in its integrator: DC gain 64.7 to 66.9 dB, phase margin 74.3 to 76.0 deg, op CM
    error 10.9 to 13.8 mV (no mismatch); OTA2 phase margin 76.3 to 78.4 deg.
  - step bench: no slewing; V1 stays within 0.568 to 0.995 V (dac_kick rows met). Linear
    settling reaches 7.2 to 7.5 time constants at ss_cold_lowrc and 6.7 to 6.8 at
    ff_hot_lowv_lowrc, but only 4.2 at ff_hot_lowv_highrc (tau 19.3 to 19.8 ns, residue
    1.5% of a step, the same within 0.06% for 0.3, 1.0 and 1.7 V steps): high-resistance
    DAC resistors at the low supply. A residue that does not depend on the step's size is a
    gain error of the DAC path, which the loop takes as a change of k1; the model issue
    reads it from the same bench.
- **Run SL-1**: `make startup-late` on commit c293859: the startup bench with the reference
  and the bias current ramping 3 us (15.4 cycles) after the supply, at tt / ss_cold /
  ff_hot. The modulator settles (both output common modes held and the bitstream toggling)
  after 43 / 45 / 41 cycles counted from the supply's ramp, against 64 for the startup row,
  with output common-mode errors of 7.4 / 11.9 / 10.0 mV over the last 64 cycles (50 mV).
  Nothing latches up waiting for the bias.
- **Run MM-1**: `make mismatch JOBS=2` on commit c293859, 30 fixed-seed mismatch samples a
  run (seeds 1 to 30).
  - Comparator (quant_ramp, schematic of the quantizer, clock generator and bias): offset
    referred to X of -289.6 to +334.7 mV at tt (mean 21, sigma 135 mV) and -309.5 to +370.3
    mV at ss_cold (mean 27, sigma 149 mV), the worst at sample 20 in both; the quant_offset
    row (+-1000 mV) holds at every sample. Referred to V2 that is at most 37 mV (U = X +
    10 V1 + 10 V2), which OTA2 absorbs. Hysteresis (up flip minus down flip) of -1.9 to
    +6.0 mV at tt and -1.8 to +2.2 mV at ss_cold, sigma 2.2 and 2.0 mV: within the fine
    ramp's 4 mV step, so this deck resolves no hysteresis at X.
  - OTA1's input-referred offset (ota1_offset, extracted first integrator, tt): -2.29 to
    +3.57 mV, mean 0.14, sigma 1.25 mV; V1 stays within -14.7 to +6.8 mV while it holds.
- **Run MD-1**: `make mismatch-dc SIM_OPTS="-j 2"` on commit c293859: the dc bench at
  xin = 0, tt, ten fixed-seed mismatch samples (seeds 1 to 10) and the nominal run. The DC
  error read from the bitstream is -1.05 to +3.73 mV (mean 0.61, sigma 1.33 mV; the worst
  at sample 10), against 0.59 mV without mismatch; the density row (2% of FS) holds at every
  sample (0 to 0.78%). The spread is OTA1's input-referred offset (sigma 1.25 mV in MM-1):
  the first integrator's offset reaches the output unscaled, while the later stages'
  offsets are divided by the loop's gain ahead of them.
- **Run CPU-3**: `/usr/bin/time signoff sim signoff/hosta.toml tone --corner C` for tt and
  ss_cold on commit c293859 (the extraction with merged fingers), one ngspice thread each,
  side by side with up to four other single-thread record runs: 412 s and 468 s of user
  time for 289 cycles, 1.43 and 1.62 s a cycle, against 2.68 s at tt on Magic's unmerged
  netlist (CPU-2). tt is within the 1.5 s budget, ss_cold 8% over it.
- **Long record, before and after** (benches/long.sp: -3 dBFS at 6.25 kHz, 4128 cycles at
  tt, its third harmonic in band; the ideal loop fed the bench's sine at the same sampling
  instants; Hann, 4096 cycles). One record scatters: the ideal loop alone reads 83.4 dB in
  one run and 86.0 dB in another whose sampling instants differ by the ripple's jitter, so
  only differences of several dB count.

  | run | circuit | SNDR | H3 | ideal loop SNDR, H3 |
  |---|---|---|---|---|
  | LR-1 | schematic, before the common-mode repair (commit 58a321e's circuit) | 78.6 dB | -78.8 dBc | 83.4 dB, -83.6 dBc |
  | LR-2 | schematic, OTA1 doubled (commit c293859), `--schematic` | 81.9 dB | -82.2 dBc | 83.4 dB, -83.6 dBc |
  | RR-1 | as LR-2, 50 mV of supply ripple at 8.75 kHz (`make ripple-record`, schematic) | 81.6 dB | -81.8 dBc | 86.0 dB, -86.3 dBc |
  | LR-3 | extracted first integrator, OTA1 doubled (commit c293859's circuit), `make long-record` | 86.0 dB | -87.3 dBc | 83.4 dB, -83.8 dBc |
  | LR-4 | extracted first integrator, 6 kohm DAC resistors (commit 2d5262b's circuit), `make long-record` | 83.2 dB | -83.4 dBc | 83.4 dB, -83.8 dBc |

  The circuit's third harmonic came down 3.4 dB with the repairs and OTA1 at twice the
  current, and stands 1.4 dB above the ideal loop's own. The ripple (in band, 50 mV on
  the supply, 23 dB under the tone's 0.71 V) leaves its bin at -100.9 dBc, below the -95.6 dBc
  that the same bin reads without ripple: no supply tone shows through. LR-2 took about 80
  minutes on one thread beside up to eight other runs. The post script that prints
  ripple_dbc was re-run on both records.
- **LR-3** ran the same record on the extraction at tt: 94 minutes on one thread, 1.37 s a
  cycle. Its bitstream reads 86.0 dB and -87.3 dBc, better than the ideal loop fed the same
  sampling instants (83.4 dB, -83.8 dBc), which is the record's own scatter again. At tt
  the charge transfer's cubic (100 ppm/V^2, CI-3) predicts a third harmonic near -98 dBc,
  far under the loop's own, so a long record at tt cannot show it. The open cubic is at
  ss_cold, where a long record costs about two hours.
- **LR-4** ran the record on the circuit with 6 kohm DAC resistors, now as a command bench
  (benches/long_run.py) that also runs the model's block decks at tt and drives the model
  with the same sampling instants: 106 minutes of transient on one thread beside the whole
  of SO-2 (1.55 s a cycle), then 4 minutes of block decks. The bitstream reads 83.2 dB, H2
  -100.2 dBc and H3 -83.4 dBc, next to the ideal loop's own 83.4 dB and -83.8 dBc. The
  model reads 89.5 dB, H2 -98.6 dBc and H3 -94.5 dBc, and the ideal loop with the
  extraction's capacitors (k1 0.2003, g 2.75e-4 against the design's 2.60e-4) 85.7 dB and
  -85.9 dBc. So the model is 6.4 dB more optimistic than the transistors on this record and
  its third harmonic 11 dB lower, while the transistors sit where the ideal loop does. One
  4096-cycle record of this tone moves by 2 to 3 dB between two loops that differ only in
  g by 6%, and the model's 2^16-sample records at 6328 and 6484 Hz read within 0.6 dB of
  the ideal loop (SO-2), so this record does not show a circuit distortion beyond the
  loop's own, and it does not confirm the model's lower H3 either. The long record's own
  post script (benches/long_post.py, run on LR-4's long.dat) gives the same transistor and
  ideal-loop figures. The record's ideal loop in long_run.py at that commit was the one
  with the extraction's capacitors; it now prints the design's ideal loop beside the
  model.

## The SNDR row on the transistors' own records (third review)

The third design review ran long transistor records at the corners and found the third
harmonic of the transistor modulator 5 to 10 dB above the ideal loop's, while the
charge-transfer row read a cubic of 415 ppm/V^2 at ss_cold that the model did not carry
(R22). The work below traced both to their causes. Run names are defined at the end of the
section; "extracted" is the merged extraction of the first integrator as drawn at the time.

- **The charge-transfer bench read its own sampling.** The bench read V1 1 ns before P1D
  fell, which is 2 ns after P1 had opened, while the P1 switches' charge still moved OTA1's
  output by a few hundred microvolts that depend on V1. Its groups also stepped V1 between
  levels set by X - Y and followed one another in time, so this and the start-up drift read
  as a cubic in X - Y. A prototype with X, V2 and Y drawn at random showed it (TP-1,
  schematic at ss_cold, 200 points): read as before, the residue was 20 uV rms with a V1^3
  term at 6 standard errors and its mirror in V1[n+1]^3, the signature of a reading error
  that cancels from cycle to cycle; read 4 ns before the P1D fall, the residue was 2.1 uV
  and the in-band cubic -22.5 +- 4.8 ppm/V^2. With OTA1's tail replaced by an ideal 200 uA
  source the same bench read -23 +- 4.7. Fix: the bench draws X, V2 and X's slope at random
  (tools/transfer_steps.py writes benches/blocks/int1_transfer_steps.sp), takes Y from a
  first-order loop that keeps V1 within +-0.4 V, reads V1 and V2 1 ns before P1 opens, and
  fits a slow drift apart (below).
- **The extraction settles slowly after priming.** On the extraction at ss_cold the residues
  fall from about +100 uV over the first forty points (lag-one autocorrelation 0.89, TP-2),
  and a drift linear and quadratic in time left 16.7 uV rms and a standard error of
  39 ppm/V^2. Legendre polynomials of the point's index up to degree 6 take it out, since
  the points are not ordered by X: 4.2 uV and 9.8 ppm/V^2. What settles is not traced (the
  bias lines and the CMFB node are the suspects); it is a drift, not a distortion.
- **Tolerance.** reltol 1e-4 reads the same cubic terms as 1e-5 within a tenth of their
  standard errors (TX-5 against TX-4 at tt and ss_cold) in about half the time, so the bench
  runs at 1e-4.
- **The input's tracking delay moves with its level.** Residues of the first integrator's
  own equation in the long records (V1[n+1] - V1[n] fitted against X, Y, V1 and V2, the
  source's sine at each P1D fall as X) leave an in-band third harmonic of -101, -93.5 and
  -97 dBc of the input at tt, ss_cold and ff_hot (LR-5), and at ss_cold a term in X^2 times
  X's change a cycle takes it out. The bench then moved X through P1 at random slopes
  (0.07 FS a cycle at most, thirteen times a -3 dBFS 6.25 kHz tone's) and fitted the
  tracking delay d0 + d1 |X| + d2 X^2 (TS-1): a fit in X^2 alone left 12 to 17 uV that grew
  with the slope, and the |X| term took it to 3 to 5 uV. The bottom-plate switches' lvt
  transmission gates are weakest at mid-rail at ss, 1.62 V and -40 C, so the delay falls as
  |X| grows: 3.92 - 5.41 |X| + 3.34 X^2 ns on the extraction at ss_cold, whose error at the
  input is a third harmonic of -93.1 dBc at -3 dBFS and 6.25 kHz, the figure the long record
  showed. Fix: the input switches at twice tg8 (nfet 16/0.15, pfet 32/0.35 um), which
  halves d1 and d2 (TS-1 on the schematic: -101.8 dBc against -96.0) and on the extraction
  reads -2.48 +- 0.35 ns/V and 1.38 +- 0.34 ns/V^2 at ss_cold (TX-6). The drawn cell still
  ends SIGNOFF PASS (IN-1). The bench prints d0, d1, d2 and their standard errors, and the
  model carries d1 and d2 at their upper bound; d0 is a plain delay of the input, a phase.
- **The long records' third harmonic is mostly the loop's own.** At -3 dBFS and 6.25 kHz
  the one-bit loop is close to overload and one 4096-cycle record is a poor statistic: the
  ideal loop fed the record's input plus a white dither of 1e-4 FS (a perturbation far
  under any circuit error) reads 82.5 to 89.2 dB and a third harmonic of -92.1 to -82.6 dBc
  over 20 draws at ss_cold (LR-5); with another seed, 30 draws at ff_hot reached -82.2 dBc.
  The same loop fed the pins' samples instead of the source's reads 87.1 and 91.4 dB at
  ss_cold and ff_hot, against 83.8 and 87.4 dB for the source's. A loop fitted to the
  transistor record's own coefficients (leakages, offsets, g) reads 88.1 dB at ff_hot,
  where the transistors read 82.4 dB, and each coefficient left out moves it by 1 to 7 dB.
  So a single record's SNDR and third harmonic scatter by about +-4 dB for a circuit whose
  own distortion lies 10 dB or more under them. The long record bench therefore prints each
  loop's median and range over 20 dithered draws beside the single figures.
- **Swing agreement against the ideal loop** (R24): the tone bench compared the transistors
  with the ideal loop built from the run's capacitors. The tone bench is now a command bench
  (benches/tone_run.py) that runs the model's block decks (both OTAs' gains, the step bench,
  .noise, the comparator ramp, the clip sweep) beside the transistor tone and compares the
  model with those errors at the run's own corner, with the nominal comparator offset, as
  the transistors run without mismatch. A planted slip in the model (the second
  integrator's ratio read upside down) must fail swing_agreement.
- **Comparator offset from samples** (R26): the model added a typed 3 x 149 mV (MM-1) to a
  ramp without mismatch, and quant_offset allowed +-1000 mV. A ramp sample costs 2 to 2.5
  CPU-minutes (hosta_clkgen and hosta_bias over 143 cycles), so benches/blocks/quant_search.sp
  runs hosta_quant alone on stand-in phases with a search and a 25-decision ramp, about 11 s
  a sample. The search first halved its step ten times; one ff_hot sample then ended 13 mV
  off its flip, outside the ramp, when a decision near the flip went wrong. It now takes
  fourteen steps that shrink by 0.6 a cycle, so the steps after each one add up to 1.5
  times it and make a wrong decision good (QS-2: 30 of 30 ff_hot samples inside the ramp).
  It reads -0.40 mV at tt without mismatch against the ramp's +0.48 mV (CS-1, CS-2), and within 5 mV of the ramp on the same mismatch draws (CS-4). Note
  that the kit's mismatch draws follow instance order: a deck's own devices ahead of the
  cell change which numbers the cell gets, so the comparison put the cell first. The model
  bench runs ten samples at each corner and takes |mean| + 3 sigma with the mean's sign; the
  row holds 30 samples at tt within +-500 mV, and a planted input pair of a quarter of the
  area fails it (CS-6: 5 of 30 outside, sigma 356 mV). The search deck's spread is larger
  than MM-1's: sigma 172 mV over 30 samples at tt, and 233, 252 and 224 mV over ten seeds at
  tt, ss_cold and ff_hot (CS-5, CS-8), so the model's offset is about 0.73 to 0.79 FS; its
  worst sample at tt is -488 mV and at ss_cold -541 mV (seed 5), where the row does not run.
- **Input common mode** (R23): the AC benches' fixture held OTA1's inputs at
  0.9 VCMI + 0.1 V1 (0.575 V) whatever the clocked loop left there, so no bench could show
  an input common-mode error. Cs1 meets X in P1 and the reference in P2, so OTA1's input CM
  settles near VCMI + 0.9 V less the input's CM: 0.549 V at ss_cold for 0.9 V and 0.635 V
  for 0.8 V (CM-2). Fix: a source in series with the fixture's inductor, which the psrr deck
  sets to the settled shift (within 0.5 mV), and the input CM as a deck parameter (xcm) of
  the dc and psrr decks. At 0.9 V ota1 at tt did not move and psrr's worst of 30 samples at
  tt moved from 57.54 to 57.72 dB (CM-0, CM-1). At 0.8 V and ss_cold the tail keeps 0.176 V
  on the worst sample, 16 mV over the bench's floor, and the worst PSRR falls from 52.4 to
  47.8 dB (CM-3, CM-6). Project rows hold density, PSRR and the op CM error at 0.8 and
  1.0 V at ss_cold. A common-mode-neutral input branch (the DAC on its own capacitor pair,
  Cs1's bottom plates shorted in P2) would remove the shift; it is not built, since the
  rows hold and the charge transfer it would have linearised is already linear.
- **OTA2 over its power budget** (R27): OTA2 was still OTA1's first circuit (0.40 mW
  against 0.15 mW). It is now scaled to a 37.5 uA tail at OTA1's densities, so the shared
  bias lines and OTA1 do not move, with a 10 uA replica: the tone bench at tt reads 1.054 mW
  against 1.309 mW (LS-5), so OTA2 draws about 0.16 mW. A first replica of a fifth of a half
  circuit put its devices at 5.6 and 6 um, in the kit's 5 to 7 um model bin, and OTA2's
  output CM sat 12.2 mV off at ss_cold; with every replica device 7 um wide or more it is
  5.8 mV. OTA2's planted cascode fault no longer failed ota2_pm at the lower crossover, so
  it now draws the cascodes at L = 4 um and four times the width (LS-7).
- **Resistors at an uncharacterised width** (R27): the VCM string and the VBN filter were
  res_high_po at W = 1 um; they are 1.41 um with lengths that give the same resistances, and
  VCMO and VCMI moved by under 0.02 mV (LS-3).
- **One-sided couplings in the drawing** (R27): BP coupled 10.9 fF into the CMFB node and BN
  0.3 fF, P2B 18.3 fF into V1P and 0.1 fF into V1N, and V1N ran beside BP in the array's
  channel (44 fF against 29 fF for V1P to BN). The bus lines had neighbours by order of
  placement. Fix: each differential pair of the bus (V1P/V1N, BP/BN) runs between two VSS
  shield lines tied on a strap under the field, the channel has a VSS line between V1 and
  the bottom plates and another outside them, and the second DAC resistor's tracks mirror
  the first's. Every remaining difference between a net's coupling and its mirror's is
  under 10 fF and inside OTA1 (the sources' rows), 0.12 fF from P2B to either output and
  0.17 / 0.33 fF from BP / BN to the CMFB node (LY-1). The cell grows to 90,975 um^2.

Runs of this section (`signoff sim signoff/hosta.toml BENCH --corner C` unless stated):

- **TP-1**, **TP-2**: the prototype of the random charge-transfer bench, 200 points, at
  ss_cold on commit 2b00eb1's cells: TP-1 the schematic (and a copy with OTA1's tail an
  ideal source), TP-2 the extraction.
- **TX-4**, **TX-5**: int1_transfer with 120 random points and the V1 reading before P1, on
  commit 2b00eb1's extraction, at tt, ss_cold and ff_hot with reltol 1e-5 (TX-4), and at tt
  and ss_cold with 1e-4 (TX-5): in-band cubic 49 +- 25, 6 +- 10 and 25 +- 39 ppm/V^2.
- **TS-1**: int1_transfer with moving X at ss_cold on commit 2b00eb1's cells with OTA2 at 37.5 uA, schematic with
  the first input switches and with them doubled, and the extraction.
- **TX-6**: int1_transfer at the three corners on the extraction of commit 8b56282 (the
  doubled input switches): in-band cubic 47.6 +- 11.7, 0.5 +- 33.4 and 19.2 +- 16.7 ppm/V^2,
  d1 0.25 +- 0.12, -2.48 +- 0.35 and 0.04 +- 0.18 ns/V, d2 -0.30 +- 0.12, 1.38 +- 0.34 and
  0.05 +- 0.17 ns/V^2.
- **LR-5**, **LR-6**: `make long-record` before any change (commit 2b00eb1's circuit, with
  V2 saved) and after (commit 8b56282's), in "Records outside CI".
- **IN-1**: `signoff run signoff/int1.toml` on commit 8b56282's drawing: SIGNOFF PASS,
  ota1_pm_drawn 75.3 to 76.3 deg.
- **LY-1**: the merged extractions of commit 2b00eb1's drawing and of the symmetric one,
  couplings compared net against mirror net.
- **CS-0** to **CS-8**: the comparator search deck and its samples at tt (CS-1 to CS-7,
  CS-6 with the planted pair) and at ss_cold and ff_hot (CS-8), on commit 2b00eb1's
  quantizer; CS-7 is the model at tt with them (sndr 81.85 dB).
- **QS-1**, **QS-2**: the search deck with 30 samples at ff_hot, with ten halving steps
  (QS-1: one sample 13 mV off its flip) and with fourteen steps of ratio 0.6 (QS-2), on
  commit 8b56282's quantizer.
- **PS-1**: `signoff sim signoff/hosta.toml psrr --corner ss_cold --samples 30 -j 3` on
  commit 009a404 (the circuit of 8b56282), beside CI-8: 90 samples at input CM 0.9, 0.8
  and 1.0 V. Worst PSRR 52.3 / 48.0 / 54.9 dB (sample 20 each), worst op CM error 10.4 /
  13.0 / 10.4 mV; at 0.8 and 1.0 V the same figures as CI-8's rows.
- **PL-1**: `make plots` on commit bb5d37b: the model at the three corners over the tone
  set (sndr 81.66 / 82.68 / 81.82 dB at tt / ss_cold / ff_hot), the decimator words' table,
  the overload record (18 cycles to recover) and the psrr and startup curves at tt.
- **CM-0** to **CM-6**: the psrr and dc decks at input CM 0.8, 0.9 and 1.0 V on commit
  2b00eb1's cells: CM-0 and CM-1 ota1 and psrr at tt before and after the fixture change,
  CM-2 and CM-5 psrr without mismatch at ss_cold and ff_hot, CM-3 and CM-6 psrr with 30
  samples at ss_cold at 0.8 and 1.0 V and at 0.9 V, CM-4 dc at ss_cold.
- **LS-1** to **LS-8**: the lesser repairs on commit 2b00eb1's circuit and after them (LS-1
  and LS-6 psrr with 30 samples at ss_cold, LS-3 ota1, ota2, bias and quant, LS-4 startup,
  LS-5 tone at tt, LS-7 ota2 with the faults, LS-8 the model).
