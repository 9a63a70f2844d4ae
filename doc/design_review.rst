Design review of the plan
=========================

The plan (the architecture and its budgets) was reviewed before design work by reviewers
who had no part in it and worked cases by hand and with the plan's own difference
equations; no circuit was simulated in the review. The plan was fixed as stated. A second
reading of the plan brought the cases marked S below. Each row names the failing case, its
severity, the fix or the reason for none, and the test or run that covers it, with its
state today. "Pending" means the covering part is not built yet and the case stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 25 24

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - The swing row read the continuous V1. When the DAC switches close, Cs1's bottom
       plate steps by X - Y (up to 1.7 V) and 0.3 to 0.5 of it reaches V1 before OTA1
       answers: a healthy circuit would read 70 to 110% against a sampled 35%.
     - blocker
     - int1_swing_pct is V1 sampled once a cycle 1 ns before P1D falls (what the summer
       and Cs2 take); the continuous extremes of each OTA1 output are printed beside it as
       int1_peak_v and int1_low_v, unlocked.
     - tone bench (benches/tone_post.py prints both), at all three corners in CI. Sign-off
       run SO-1 of the README: sampled swing 32.7 to 33.4%, OTA1 outputs within
       0.608..1.105 V.
   * - R2
     - The kick of R1 at ss_cold, 1.62 V takes one OTA1 output to about 1.41 V, over the
       folded cascode's 1.25 V limit, and slewing 1 pC at 35 uA a side takes 29 ns.
     - major
     - OTA1 tail 100 uA (50 uA a side); a 10 kohm resistor in series with the DAC
       switches, which limits the step current (see S1); VCMO moved to 0.80 V (see S1).
     - tone at ss_cold (int1_peak_v, int1_low_v: 0.608..1.105 V in SO-1, inside 0.35 to
       1.25 V); ota1 step bench (benches/blocks/ota1_step.sp, ``make sweeps``) at tt,
       ss_cold and ff_hot: outputs within 0.579..1.092 V (sweep run SW-1 of the README).
   * - R3
     - Slewing was missing from the settling budget; the residue (about 1 mV,
       signal-dependent) costs 2 to 4 dB of SNDR at a 5 kHz tone, and a 20 kHz test tone
       hides its harmonics out of band.
     - major
     - Slew within 20 ns, then at least 6 time constants; the model's SNDR tone at or
       below 6.6 kHz on a coherent bin.
     - ota1 step bench (``make sweeps``, SW-1): slewing 0 to 6.4 ns (within 20 ns); the
       linear part is set by the DAC's series resistors: 5.1 to 6.8 time constants, read
       from the step's shortfall (5.1 at ss_cold, under the 6 asked), which leaves the step
       0.11 to 0.59% short alike for both signs, a k1 change; the residue after P2 is 1.6 to
       1.9 mV. The model reads the step bench's residues at three sizes at every corner in
       CI, and its settling share at the worst tone is in the datasheet (CI-8).
   * - R4
     - The quantization budget was 7 to 10 dB optimistic: the ideal MOD2 loop gives 83
       to 88 dB at -3 dBFS, not 94 dB.
     - major
     - Noise budget rebuilt around 6.3 to 7.5e-10 V^2 of quantization; the 86 dB stretch
       row stays printed; an NTF zero pair is a later mode.
     - model bench with all errors off, SQNR printed beside SNDR at every corner in CI:
       83.0 dB at the worst tone with the resonator (R12).
   * - R5
     - OTA1's 1/f noise comes from the NMOS folding sinks; sized for headroom alone they
       give 2.5 to 10 times the budget.
     - major
     - Sinks of at least 500 um^2 each with L of at least 4 um; input pair
       pfet_01v8_lvt.
     - ota1 .noise deck integrated 78 Hz to 20 kHz by device (benches/blocks/ota1_noise.sp,
       ``make sweeps``) at tt and ff_hot: 8.2e-11 and 8.7e-11 V^2 in all, 78 to 79% from
       the sinks (SW-1), within the 1.5e-10 V^2 1/f budget; with OTA1 at twice the width
       and current 4.06e-11 and 4.34e-11 V^2, 79 and 78% from the sinks (SW-2 of the
       datasheet, extracted); the model bench folds OTA1's noise into its SNDR at every
       corner in CI.
   * - R6
     - A rectangular one-period gain fit errs by up to 0.19 dB in an ideal loop, so a
       faultless modulator would fail the 0.1 dB row about one time in four.
     - major
     - Hann-weighted fit over the same 256 samples.
     - tests/test_measure.py: the fit on ideal-loop bitstreams at many start phases (Hann
       up to 0.018 dB over 720 phases, not under 0.01 dB as first stated: the stricter
       bound stays as a listed expected failure; rectangular up to 0.194 dB); tone at
       three corners in CI.
   * - R7
     - Agreement on the peak of a chaotic V1 sequence spreads by 16% between healthy
       runs, over the 15% limit.
     - major
     - Agreement on the rms of the sampled V1 over the same period, with the model in its
       own closed loop on the same input.
     - swing_agreement at three corners in CI, against the model with its full errors
       since R24 (CI-8).
   * - R8
     - ngspice's .ac solves its own operating point with capacitors open, so the
       Castello CMFB node floats and both outputs sit at VDD.
     - major
     - AC decks settle the CMFB with a clocked transient and tie the CMFB node through
       1 GH to a source set to its settled voltage; OTA1's inputs are held by a DC-only
       loop; an operating-point check fails the deck.
     - ota1, ota2 and psrr benches in CI (their operating-point check), at every corner
       and on all 30 psrr samples in SO-1.
   * - R9
     - The 22-bit sinc3 overflows: its DC gain is 2^21.
     - blocker
     - Bit as 0/1, modular 22-bit registers, output minus 2^20.
     - decim_bench in CI: every output word against a direct-convolution reference, with
       all-ones and all-zeros held over 4 to 6 frames and model bitstreams at +-0.95 FS;
       0 failures in 1368 words in runs SO-2 and CI-8.
   * - R10
     - CPU: PSRR's 30 samples, AC settles, the model and fault reruns push CI to 35 to
       47 minutes on 8 cores.
     - major
     - 1.5 s a cycle budget, measured and recorded; AC benches settle 32 cycles; faults
       only on short benches.
     - README, "CPU", with the runs: 1.43 / 1.62 s a cycle at tt / ss_cold on the
       extraction (CPU-3). The sign-off took 56 minutes (SO-2), since the model bench
       costs 12 minutes a corner and its planted fault reruns it at three corners, and
       CI on a clean clone now takes 129 minutes (CI-8) with the third review's benches:
       the case stands, listed in ``signoff/pending`` (cpu_extracted).
   * - R11
     - The density window's own error reaches 1.15% of FS in the ideal loop, not "well
       under 1%".
     - minor
     - Text corrected: up to 1.2% of FS from the window.
     - tests/test_measure.py on the ideal loop; dc bench at three corners and three
       inputs in CI (0% at all nine in SO-1: at 0 and +-0.5 FS the loop falls into short
       periodic patterns, as the ideal loop does).
   * - S1
     - At ss_cold with X = -0.7 V and Y = +1, Cs1 steps 0.85 V a side and 0.3 to 0.5 of
       it reaches V1 before OTA1 answers: with VCMO at 0.90 V the kicked output reaches
       1.24 to 1.50 V, over the 1.25 V limit. A slow P2D edge does not help when the DAC
       gating sharpens it again, and no locked row sees the resulting distortion.
     - major
     - VCMO moved to 0.80 V, the middle of the 0.35 to 1.25 V output range. Slowing the
       DAC-select drivers, tried first, does not act (a TG to a fixed level is fully on
       within about 0.1 V of overdrive) and let DP overlap the next P1D at ff_hot; the fix
       is a 10 kohm resistor in series with each side's DAC switches in the first
       integrator, which holds the step current near OTA1's slew current, with strong
       DAC-select drivers again (6 kohm since the model's runs, with OTA1 at twice its first
       current; R21). The model's settling takes the step bench's full-size DAC steps from
       V1's extremes.
     - The case held. Project rows in signoff/hosta.toml, at every corner in CI:
       dac_kick_high and dac_kick_low on the ota1 step bench (X - Y = +-1.7 V, V1 swung
       between +0.01 and +0.35 V, its sampled peak), and int1_peak and int1_low on the
       tone bench, each OTA1 output within 0.35..1.25 V. Without the resistors the step
       bench reads 0.29..1.33 V (it would fail both rows); with them 0.58..1.09 V. The
       quantizer's block deck prints the DP/DN edges and their gap to P1D per corner; the
       model's settling takes the step bench's residues.

Second review: the first circuit as built
-----------------------------------------

A second review read the landed netlists, benches and measurement code before the corners
closed and the first integrator was drawn. Its findings and their state:

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 25 24

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R12
     - The plain MOD2 loop gives 78.3 to 81 dB at -3 dBFS for tones of 5.5 to 6.6 kHz
       (its own third harmonic in band), under the 80 dB row with every circuit error off.
     - blocker
     - NTF zero pair: a resonator T-network in hosta_int1 (g = 2.60e-4); the SNDR figure is
       to be the worst over a set of tones.
     - tests/test_loop.py: the sweep's worst tone 78.8 dB without g, 83.0 dB with the built
       g. The model bench at every corner in CI (sndr_db is the worst of 22 records, printed
       beside the ideal loop's SQNR and the 997 Hz figure; datasheet, run SO-2).
   * - R13
     - The CMFB's regular-Vt switches read 0.5 to 3.8 Mohm at ss_cold and stall the refresh.
     - major
     - lvt transmission gates 2/0.15 + 4/0.35 from the on-resistance table (tgc).
     - startup and cm_error at three corners in CI; op_cm_error on 30 samples at ss_cold.
   * - R14
     - The CMFB reference VBN is not the balancing gate voltage and a fifth of each sink is
       under feedback: 24 to 37 mV of output CM error, 51 to 63 mV with mismatch.
     - major
     - A replica-derived reference CMR and half of each sink under feedback.
     - Project row op_cm_error (psrr deck, 30 samples at ss_cold, at most 50 mV) in CI;
       schematic runs of the design notes: 1.4 to 4.4 mV at three corners, at most 4.5 mV
       over the samples; on the extraction 14.3 mV at worst (CI-3), 16.2 mV with the 6 kohm
       DAC resistors (SO-2).
   * - R15
     - The AC benches probe device internals and hierarchical names, voided on an
       extraction.
     - blocker for the layout
     - Node-voltage saturation checks with margins from a schematic run at ss_cold; the
       CMFB node by net path, which signoff maps to the flattened name.
     - ota1, ota2 and psrr on the extracted first integrator at three corners in CI.
   * - R16
     - Ideal wire-load capacitors inside hosta_int1 and the shared hosta_ota would fail LVS,
       and removing them from hosta_ota would strip OTA2's estimates.
     - major
     - hosta_ota2 in its own file keeps its estimates; hosta_int1 and hosta_ota lost theirs
       when drawn.
     - LVS of signoff/int1.toml in CI; ota2_pm in CI (75.0 to 81.1 deg in CI-3, with
       OTA2's estimated loads in its own cell).
   * - R17
     - The step bench ran with the AC decks' DC fixtures (about 54 dB of effective gain).
     - major
     - The step bench includes the integrators alone, starts from zero and steps 0.3, 1.0
       and 1.7 V, printing slewing and linear settling apart.
     - ota1_step at three corners in CI (dac_kick rows): no slewing, 4.6 to 6.9 time
       constants of linear settling (CI-3); its settling figures for the model.
   * - R18
     - Start-up began with the reference and bias present while VDD was 0 V.
     - major
     - Reference and bias ramp with the supply; ``make startup-late`` records them 3 us
       late.
     - startup at three corners in CI; the late records SL-1 and, on the circuit built,
       SL-2 (design notes, "Records outside CI"): 41 / 43 / 40 cycles at tt / ss_cold /
       ff_hot against 64.
   * - R19
     - The model's parameters lacked benches (comparator offset and hysteresis, clip levels,
       OTA2 gain, step sizes, noise at ss_cold, folded white noise).
     - major
     - A comparator ramp deck with mismatch (quant_ramp), OTA1's offset deck, the step
       bench at three sizes, OTA2's gain printed by its deck, a DC transfer sweep of both
       OTAs for their clip levels (ota_clip), .noise at every corner, and the white noise
       sampled through the settling bandwidth and folded into the band in the model.
     - Project row quant_offset in CI (R26); ``make mismatch`` (MM-2 on the circuit built:
       the ramp deck's offset sigma 135 / 149 mV at X at tt / ss_cold, no hysteresis
       resolved; OTA1's offset sigma 1.16 mV) and ``make mismatch-dc`` (MD-2: DC error
       -2.04 to +1.48 mV over ten samples); the model bench runs every deck at each corner
       in CI (its parameters are in the datasheet, CI-8).
   * - R20
     - Resistors at widths the kit does not characterise; power counted the bias twice; the
       kick rows' 1.25 V against OTA1's 1.22 V ceiling at ss_cold; no supply-ripple run.
     - minor
     - DAC resistors at 2.85 um; power_mw without the second bias term; the ceiling stated
       in the step deck; ``make ripple-record``, the long record with 50 mV of ripple at
       8.75 kHz.
     - LVS; tests/test_measure.py (power); run RR-3 on the circuit as built (design notes):
       the ripple's bin reads -120.5 dBc, among the record's other noise bins, and the SNDR
       82.6 dB, within 0.1 dB of LR-6's at tt without ripple (RR-1 on the schematic before).
   * - R21
     - The transistor modulator adds in-band third-harmonic distortion (-72 dBc against
       -78 dBc ideal in a long record) that no row sees.
     - blocker for the SNDR row
     - A charge-transfer bench (int1_transfer) and a project row on its in-band cubic
       (at most 250 ppm/V^2, -90 dBc at -3 dBFS), fitted with the record's drift apart and
       printed with its standard error. With OTA1 replaced by an ideal transconductor the
       same cells give 5 to 6 ppm/V^2; OTA1 is built at twice the width and current, and
       the DAC resistors at 6 kohm settle the step to 7.3 time constants at ss_cold. The
       cubic of 100 to 415 ppm/V^2 that this bench read was its own reading error (R22).
     - int1_transfer at three corners in CI, met since R22 (CI-8). The model reads the step bench's residue at three
       step sizes: with 10 kohm DAC resistors the residue fell with the step's size and
       cost the 1 kHz tone 76.6 dB at ss_cold (MO-1); the resistors were cut to 6 kohm and
       the sndr row is met at every corner (SO-2). ``make long-record``: LR-1 to LR-3 on
       the earlier circuits and LR-4, the transistors against the model fed the same
       samples (design notes, "Records outside CI").

Third review: the drawn first integrator, the model and the decimator as built
------------------------------------------------------------------------------

A third review read the drawn first integrator, the model and the datasheet, and ran long
transistor records at the corners. Its findings and their state:

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 25 24

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R22
     - The long records' third harmonic stands 5 to 10 dB over the ideal loop's at ss_cold
       and ff_hot, while the model carries no distortion of the circuit and the
       charge-transfer bench cannot resolve its own 250 ppm/V^2.
     - blocker for the SNDR row's meaning
     - The charge-transfer bench draws X, its slope and V2 at random, reads V1 before P1
       opens and fits a slow drift apart: its 415 ppm/V^2 was its own reading of OTA1's
       output after P1 opened, and the transfer is linear to -100 dBc or better. The loop
       equations of the records and the bench's moving input found the real distortion, a
       tracking delay of the input switches that falls by 2 ns at ss_cold as |X| grows
       (-93 dBc): the input switches are doubled, and the model carries the bench's cubic
       and delay terms at fit plus two standard errors. The long record bench runs three
       corners and prints each loop's spread over a small dither, since one record
       scatters by about +-4 dB.
     - int1_transfer at three corners in CI (standard error 12 to 33 ppm/V^2 in TX-6); the
       model's sndr row with the terms (CI-8); ``make long-record`` LR-5 before and LR-6
       after (design notes, "Records outside CI"): 82.7 / 83.6 / 80.9 dB on the
       transistors; the third harmonic at ff_hot 6.3 dB over the ideal loop's and the
       model's SNDR 2.6 / 2.3 dB off at ss_cold / ff_hot stand in ``signoff/pending``.
   * - R23
     - Cs1 carries the input's common mode onto OTA1's input: at ss_cold an input CM of
       0.80 V leaves the tail 0.18 V, 18 mV over the benches' floor, and no bench or
       datasheet line covers an input CM other than 0.9 V.
     - major on silicon
     - The AC fixture keeps OTA1's input CM where the clocked transient left it, xcm is a
       deck parameter, and the datasheet states 0.8 to 1.0 V. The common-mode-neutral input
       branch is not built: the rows hold, and the transfer it would have linearised is
       linear.
     - Project rows density_input_cm, ota1_psrr_input_cm and op_cm_error_input_cm at 0.8
       and 1.0 V at ss_cold in CI; CM-3: PSRR 47.8 dB at worst at 0.8 V against 52.4 dB at
       0.9 V (CM-6).
   * - R24
     - swing_agreement compared the transistors with the ideal loop, so it could not fail
       for a wrong error model.
     - major
     - The tone bench runs the model's block decks beside the transistors and compares the
       model with its full errors at the corner, the comparator at the circuit's own offset.
     - swing_agreement at three corners in CI (CI-8); the planted model fault
       model_k2_inverted, which must fail it.
   * - R25
     - Sinc3 by 128 aliases shaped noise into the top of the band: the words read 77.3 dB
       at 18.8 kHz while the headline is the bitstream's.
     - moderate to major (product claim)
     - The datasheet says that the 80 dB row is the bitstream's and tabulates the words'
       SNDR across the band at each corner; its integration notes name the filter that a
       full 20 kHz band needs. hosta_sinc3 takes a mode input for decimation by 64, 128
       or 256, and the datasheet tabulates the words' SNDR in every mode and names mode 01
       (by 64) as the one to pair with a half-band filter.
     - decim_bench (every word of every mode against the bit-exact reference, mode changes
       included) and decim_reset in CI, the ORFS flow with the mode logic (decim_flow), the
       planted faults decim_comb_delay and decim_mode_decode, which must fail
       decim_bench; tools/words_sndr.py (run DM-1): the words' table in every mode.
   * - R26
     - The model's comparator offset is a typed constant and quant_offset allows
       +-1000 mV, so a weaker comparator moves no row.
     - moderate
     - The model bench runs ten fixed-seed samples of a comparator search deck at each
       corner and takes |mean| + 3 sigma; quant_offset holds 30 samples at tt within
       +-500 mV.
     - model bench and quant_offset in CI; the planted quant_weak_pair fails quant_offset
       (CS-6). MM-2: 30 samples at ss_cold reach -541 mV (seed 5), where the row does not
       run.
   * - R27
     - OTA2 draws 0.40 mW against 0.15 mW; the VCM string and VBN filter at W = 1 um; stale
       comments; one-sided couplings in the drawing (BP to CMC, P2B to V1P); PSRR judged at
       tt alone.
     - minor
     - OTA2 at 37.5 uA of tail; the resistors at 1.41 um; comments true to the netlists;
       each differential pair of the bus and the array's channel between VSS shields, the
       DAC resistors' tracks mirrored; PSRR at ss_cold recorded.
     - tone power at tt 1.055 mW (CI-8); LVS; the couplings of LY-1 (design notes); OTA1's
       PSRR at ss_cold over 30 samples 51.0 dB at worst, sample 13 (LS-1, LS-6), and
       52.3 dB, sample 20, on the circuit as built (PS-1; 48.0 and 54.9 dB at input CM
       0.8 and 1.0 V, rows in CI-8).
