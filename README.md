# Hosta

Hosta is a 20 kHz audio and sensor ADC for a microcontroller on SKY130 (sky130A): a fully
differential, second-order, input-feedforward switched-capacitor delta-sigma modulator with a
one-bit quantizer, clocked at 5.12 MHz with an oversampling ratio of 128, followed by a sinc3
decimator by 64, 128 or 256 (80, 40 or 20 kS/s). It runs from a noisy 1.62 to 1.98 V supply shared with the CPU,
at -40 to 85 C. The bench (or the chip) gives the clock, a 1.0 V differential reference
(VREFP - VREFN, the full scale) and a 10 uA bias current.

The input X bypasses the loop filter and is summed passively with capacitors at the
quantizer (the reduced-integrator-swing feedforward path), so the integrators carry only
quantization error and the first OTA keeps its headroom near full scale.

```
 INP/INN --+--------------------------------------------(Cx)-----+
           |                                                     v
           +--> [Cs1] -> (+) -> OTA1, Ci1 --V1--+--> [Cs2] -> OTA2, Ci2 --V2--(C2)--> (sum) -> StrongARM -> SR latch -> YOUT
                          ^-                    +--------------------(C1)------------^                       |
                          +------ DAC: Cs1's bottom plate to VREFP / VREFN (DP, DN) <-------------------------+
 CLK -> hosta_clkgen (P1, P2, delayed phases, PC)      IBIAS, VREFP/VREFN -> hosta_bias (cascode bias, VCMO, VCMI)
 YOUT, CLK, mode[1:0] -> hosta_sinc3 (three integrators at 5.12 MHz, three combs at the word rate) -> word_out[24:0], word_valid
```

Loop: V1[n+1] = V1[n] + k1 (X[n] - Y[n]) - g1 V2[n], V2[n+1] = V2[n] + k2 V1[n],
U[n] = X[n] + c1 V1[n] + c2 V2[n], Y[n] = sign(U[n]); k1 = 1/5, k2 = 1/2, c1 = c2 = 10 and
g1 = g/k2 with g = 2.60e-4 (a capacitive T-network in the first integrator), so STF = 1 and
the NTF's two zeros sit inside the band instead of at DC.

## Results

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. Every leaf is drawn by
its own gdstk script (layout/) and has its own configuration, which runs DRC in Magic and
the kit's KLayout deck, LVS in netgen, its row on its own extraction and its planted layout
fault: `signoff/int1.toml` (OTA1's phase margin), `int2.toml` (OTA2's), `quant.toml` (the
bitstream's density with the drawn quantizer alone), `clkgen.toml` (the whole modulator's
gain error with the drawn clock generator alone) and `bias.toml` (start-up with the drawn
bias alone). `signoff/hosta.toml` judges the whole modulator.

In `signoff/hosta.toml` every bench simulates the extractions of the first and second
integrators, the clock generator and the bias (Magic, capacitance only, parallel fingers
merged by tools/merge_fingers.py and couplings under 0.1 fF moved to ground by
tools/reduce_caps.py). The quantizer runs there as its schematic, without wire loads: on
its extraction the comparator's offset spreads past the quant_offset row, and its input
pair needs a larger area (`signoff/pending`, quant_extracted_in_loop). "Extracted" below
means those netlists, "model" the Python model with its parameters from block decks run
on them at the same corner. What is still open, with its reasons and attempts, stands in
`signoff/pending`.

Every figure of run SO-3, at each corner, is in the datasheet (doc/datasheet.md,
"Electrical characteristics"); this table gives each row's verdict, its worst figure and the
run that made it. The sign-off's own table (build/signoff/hosta/spec/table.md) says "met on
the schematic" for the rows whose cell is the quantizer, the one leaf that runs there as its
schematic.

| row | limit | verdict | worst figure | netlist | run |
|---|---|---|---|---|---|
| function_tt: \|gain error\| of the -3 dBFS tone, Hann fit | at most 0.1 dB | met | 0.0323 dB, tt | extracted, quantizer schematic | SO-3 |
| function: the same at every corner | at most 0.1 dB | met | 0.0323 dB, tt | extracted, quantizer schematic | SO-3 |
| int1_swing: sampled V1, share of VREF | at most 50% | met | 32.7%, ff_hot | extracted, quantizer schematic | SO-3 |
| density: DC inputs -0.5, 0, +0.5 FS, 256 cycles | at most 2% of FS | met | 0.78%, ss_cold, -0.5 FS | extracted, quantizer schematic | SO-3 |
| power at 1.8 V | at most 2 mW | met | 1.06 mW, tt | extracted, quantizer schematic | SO-3 |
| ota1_gain: OTA1 DC gain | at least 60 dB | met | 66.7 dB, ff_hot | extracted | SO-3 |
| ota1_pm: OTA1 phase margin | at least 55 deg | met | 75.5 deg, ss_cold | extracted | SO-3 |
| ota1_psrr: OTA1 PSRR at 100 kHz, worst of 30 mismatch samples | at least 40 dB | met | 57.4 dB, tt sample 4 | extracted | SO-3 |
| ota1_psrr_stretch (stretch) | at least 50 dB | met | 57.4 dB, tt sample 4 | extracted | SO-3 |
| ota2_pm: OTA2 phase margin in its integrator | at least 55 deg | met | 85.6 deg, ff_hot | extracted | SO-3 |
| startup: cycles to settled common modes and a toggling bitstream | at most 64 | met | 29, ss_cold | extracted, quantizer schematic | SO-3 |
| cm_error: worst output common-mode error, last 64 cycles | at most 50 mV | met | 14.0 mV, ss_cold | extracted, quantizer schematic | SO-3 |
| sndr: SNDR in 20 kHz at -3 dBFS, worst of the tone set | at least 80 dB | met | 82.13 dB, ff_hot (82.54 at tt, 82.72 at ss_cold) | model | SO-3 |
| sndr_stretch (stretch) | at least 86 dB | missed (printed, gates nothing) | 82.13 dB, ff_hot | model | SO-3 |
| swing_agreement: model with its full errors at the corner against the transistors, rms of the sampled V1 | at most 15% | met | 1.96%, ss_cold | model against extracted, quantizer schematic | SO-3 |
| decimator_bench, decimator_checked: words of every mode against the bit-exact reference | 0 failures, at least 1000 words | met | 0 of 1500 | RTL | SO-3 |
| decimator_reset: unknown output bits after reset and mode changes | 0 | met | 0 | RTL | SO-3 |
| decimator_route, decimator_setup/hold_slow/fast | 0 violations, no negative slack | met | hold 0.226 ns at the fast corner | routed layout | SO-3 |
| op_cm_error (project row): op CM error, worst of 30 samples at ss_cold | at most 50 mV | met | 16.5 mV, sample 25 | extracted | SO-3 |
| density_input_cm (project row): DC +-0.5 FS at input CM 0.8 and 1.0 V, ss_cold | at most 2% of FS | met | 0.78%, 1.0 V and -0.5 FS | extracted, quantizer schematic | SO-3 |
| ota1_psrr_input_cm (project row): OTA1 PSRR at input CM 0.8 and 1.0 V, 30 samples at ss_cold | at least 40 dB | met | 48.8 dB, 0.8 V, sample 25 | extracted | SO-3 |
| op_cm_error_input_cm (project row): op CM error at input CM 0.8 and 1.0 V, 30 samples at ss_cold | at most 50 mV | met | 16.9 mV, 0.8 V, sample 25 | extracted | SO-3 |
| int1_peak, int1_low (project rows): OTA1 outputs over the tone | 0.35 to 1.25 V | met | 1.052 V at ss_cold, 0.590 V at ff_hot | extracted, quantizer schematic | SO-3 |
| dac_kick_high, dac_kick_low (project rows): OTA1 outputs in 1.7 V DAC steps, step deck in the model bench | 0.35 to 1.25 V | met | 1.020 V at ff_hot, 0.564 V at ss_cold | extracted | SO-3 |
| int1_transfer (project row): in-band cubic of the charge transfer, 120 random points, deck in the model bench | at most 250 ppm/V^2 | met | 44.6 ppm/V^2, tt | extracted | SO-3 |
| quant_offset (project row): comparator offset at X, 30 samples of the search deck at tt | within +-500 mV | met | -196 mV, sample 5 | schematic | SO-3 |
| ota1_pm_drawn (signoff/int1.toml) | at least 55 deg | met | 75.0 deg, ff_hot | extracted | DR-1 |
| ota2_pm_drawn (signoff/int2.toml) | at least 55 deg | met | 85.5 deg, ff_hot | extracted | DR-2 |
| density_drawn (signoff/quant.toml), the drawn quantizer alone | at most 2% of FS | met | 0%, every corner and input | extracted quantizer | DR-3 |
| function_drawn (signoff/clkgen.toml), the drawn clock generator alone | at most 0.1 dB | met | 0.0407 dB, tt | extracted clock generator | DR-4 |
| startup_drawn (signoff/bias.toml), the drawn bias alone | at most 64 cycles | met | 30, ss_cold | extracted bias | DR-5 |

The planted faults of `signoff/hosta.toml`: the summer's C1 with five of its units on C2's
plate must fail the model's sndr row, the model's second-integrator ratio read upside down
swing_agreement, and the decimator's third comb loading its own output and its mode
decoder's swapped codes decim_bench (both caught in SO-3). Two are not caught and stand in
`signoff/pending` as listed misses: OTA2's cascodes drawn at L = 4 um (schematic and
drawing) leave ota2_pm at 60.7 deg at worst on the drawn second integrator (SO-3), and the
comparator pair at half its area passes quant_offset while the quantizer runs as its
schematic.
Each leaf's planted layout fault fails its own LVS (DR-1 to DR-5): a slip in the first
integrator's capacitor pattern, a top-plate switch of the second integrator drawn onto the
wrong virtual ground, summer units left floating by a trimmed channel line, a P2D pull-up
drawn without its lvt implant, and the VCMI tap one divider unit off.

The long transistor records, which no row reads (`make long-record`, LR-6 on commit
8b56282's circuit, before the other four leaves were drawn; design notes, "Records outside
CI"), read 82.7 / 83.6 / 80.9 dB at tt / ss_cold / ff_hot, each 80 dB or
more. Two of the asks on them are not met and stand in `signoff/pending`
(long_record_agreement): at ff_hot the transistors' third harmonic lies 6.3 dB over the
ideal loop's on the same input (3 dB asked), and the model of the simulated circuit reads
2.6 dB over the transistors at ss_cold and 2.3 dB at ff_hot (2 dB asked). The other records
(corner crossings, late start-up, mismatch, DC error, supply ripple) are there too, and
their figures in the datasheet: with 50 mV of supply ripple at 8.75 kHz the record at tt
reads 82.6 dB and the ripple's bin -120.5 dBc, among the other noise bins (RR-3); the model
reads 2.6 dB over the transistors on that record too.

Runs named here:

- **SO-3**: `signoff run signoff/hosta.toml` on commit fd55a68 (the circuit of this
  commit: every leaf drawn, all but the quantizer extracted in the loop), 8 cores, with a
  long record and the corner crossings beside it on one thread each and a two-core run of
  `quant.toml` for part of it: every row met (31 of
  31, 3442 s for the rows). It gives the table above and the datasheet's "The drawn
  modulator".
- **DR-1** to **DR-5**: `signoff run` of `int1.toml`, `int2.toml`, `quant.toml`,
  `clkgen.toml` and `bias.toml` on the drawings of commit fd55a68 (DR-3 on the quantizer
  as this commit draws it), each `SIGNOFF PASS`, with its planted layout fault caught.
- **DM-1**: the decimator's modes: `signoff sim signoff/hosta.toml decim_bench`,
  `decim_reset` and `decim_flow`, and `tools/words_sndr.py` on CI-9's model runs
  (datasheet, "Decimator").
- **ST-1** to **ST-5**: the simulation-time trials (design notes, "Simulation time with
  every leaf drawn").
- **CI-8**: `.ci/run` on a clean clone of commit 009a404, the circuit with the first
  integrator alone drawn, with an empty HOME and the shared folder beside it: both
  configurations `SIGNOFF PASS`. Its figures stay in the datasheet's tables of that circuit.
- **RR-3**: `make ripple-record` on commit 3a1214a (the circuit of CI-8), the long record
  at tt with 50 mV of supply ripple at 8.75 kHz: 87 minutes of transient on one thread;
  design notes, "Records outside CI". **RR-2**, the same on commit 009a404, stopped at the
  long bench's former 180-minute time-out on a loaded machine.
- **CI-9**: the same on a clean clone of commit d382429 (CI-8's circuit, model and benches
  with the docs named by CI-8): green, both configurations `SIGNOFF PASS`; its time is in
  the CPU table.
- **MT-1**: `make tone` on a fresh clone of commit 3a1214a (CI-8's circuit) with an empty
  HOME, the README's main command as a new user runs it, beside one long record: 439 s
  wall; gain error 0.0249 dB, V1 swing 32.8% and power 1.055 mW, as in CI-8 at tt.
- **PS-1**: OTA1's supply rejection at ss_cold, 30 samples at input common modes 0.8, 0.9
  and 1.0 V (`signoff sim signoff/hosta.toml psrr --corner ss_cold --samples 30`): 52.3 dB
  at worst at 0.9 V; design notes.
- **PL-1**: `make plots` on commit bb5d37b (the same circuit, model and benches as CI-8):
  the datasheet's curves.
- **LR-6**, **CR-2**, **SL-2**, **MM-2**, **MD-2**: the records outside CI on commit
  8b56282's circuit; **LR-5**, the long records on commit 2b00eb1's circuit, before the
  third review's changes; and **TX-6**,
  **IN-1**, **QS-1**, **QS-2** and the others of the third review's work: the design notes.
- **SO-2**, **CI-5**, **CPU-3**, **CI-4**, **CI-2**, **CPU-1**: runs of earlier circuits
  kept in the CPU table; **CR-1**, **SL-1**, **MM-1**, **MD-1**, **LR-1** to **LR-4**,
  **RR-1** and the model runs **MO-1** to **MO-3**: records of earlier circuits in the
  design notes.

## Layout

Each leaf as its script draws it (`make layout`); the areas are the leaves' own sign-off
figures (DR-1 to DR-5), and the datasheet ("Typical curves") says what each picture holds.

| hosta_int1, 90,975 um^2 | hosta_int2, 30,187 um^2 | hosta_quant, 21,037 um^2 |
|---|---|---|
| ![hosta_int1](doc/plots/hosta_int1_layout.png) | ![hosta_int2](doc/plots/hosta_int2_layout.png) | ![hosta_quant](doc/plots/hosta_quant_layout.png) |

| hosta_clkgen, 1,830 um^2 | hosta_bias, 24,506 um^2 |
|---|---|
| ![hosta_clkgen](doc/plots/hosta_clkgen_layout.png) | ![hosta_bias](doc/plots/hosta_bias_layout.png) |

## Using it

Set-up and the main job, on a fresh machine with the tools below on PATH:

    make tone

installs the Python packages the project imports, draws and extracts the five leaves (the
netlists that the benches simulate), runs the whole transistor-level modulator on a
-3 dBFS 20 kHz tone at the typical corner through `signoff sim` beside the model's block
decks, prints its figures (the swing agreement against the model among them), and writes
`build/plots/tone_tt.png` (the sampled input, the bitstream after a short sinc^2 filter,
and the sampled first-integrator output). On CI-8's circuit it took 7.3 minutes (439 s, run
MT-1).
The tests:

    make test

runs the unit tests of the measurement code, the post scripts, the model, the block-deck
runner and the decimator's reference. CI (`.ci/run`) installs, checks on its clean clone that `make -n tone` builds every
extraction that `signoff/hosta.toml` names, builds (`make all`: the sizing tables and every leaf's drawing and extraction), runs
`make test`, then `signoff run` on each configuration in `signoff/` (`hosta.toml`: the
whole modulator with the extracted leaves, the model and the decimator; `int1.toml`,
`int2.toml`, `quant.toml`, `clkgen.toml` and `bias.toml`: each drawn leaf's DRC, LVS and
its own row on its extraction, run one after another beside `hosta.toml`), and prints
`signoff/pending`.

Other targets:

| target | what it does |
|---|---|
| `make decimator` | the decimator's bench, reset test and ORFS flow (build/decim*) |
| `make plots` | the datasheet's curves in doc/plots/ from model, psrr and startup runs |
| `make tables` | gm/ID, fT, delay and switch on-resistance tables in build/gmid/ |
| `make layout`, `make extract` | build/gds/hosta_<leaf>.gds with its plot for each of the five leaves, and their reduced extractions |
| `make signoff` | the whole sign-off |
| `make blocks`, `make sweeps` | each block's own decks; OTA1's step and noise records |
| `make crossings` | each block's shortest bench at the corner crossings of sweeps/crossings.toml |
| `make long-record`, `make ripple-record` | 4128 cycles of a -3 dBFS 6.25 kHz tone at tt, ss_cold and ff_hot side by side, beside the model and the ideal loop fed the same input; the same at tt with supply ripple |
| `make startup-late`, `make mismatch`, `make mismatch-dc` | start-up with the reference and bias 3 us late; 30 mismatch samples of the comparator's ramp and search decks and of OTA1's offset; the DC error over ten samples |

The records write build/<target>.txt, failures included.

### Tools the project needs

- `signoff` (installed on this machine; `signoff help`): the project's sign-off. It runs the
  benches at the corners of the locked limits, with fixed-seed mismatch where a row asks, and
  judges every figure. The project writes no check of its own for what it judges.
- ngspice 45, Magic, netgen and KLayout (signoff's DRC, LVS and extraction), the sky130A
  kit under `$PDK_ROOT`, Icarus Verilog, yosys and OpenROAD with ORFS in `$FLOW_HOME` (the
  decimator), Python 3.11 with numpy, scipy, matplotlib, gdstk and pytest
  (`requirements.txt`), GNU make.

## Layout of the repository

    cells/      one block a file: hosta_ota (OTA1), hosta_ota2, hosta_int1, hosta_int2,
                hosta_quant, hosta_clkgen, hosta_bias, and hosta_mod (the top)
    layout/     draw.py (the drawing primitives) and one gdstk script a leaf: hosta_int1.py,
                hosta_int2.py, hosta_quant.py, hosta_clkgen.py, hosta_bias.py
    benches/    plain ngspice decks run by signoff (tone, dc, startup, ota1, ota2, psrr), their
                post scripts, the model's and the long record's command benches
                (model_run.py, long_run.py), and blocks/ with each block's own decks
    model/      loop.py (the ideal loop), modulator.py (the loop with its errors),
                params.py (its parameters from block runs)
    rtl/ tb/ flow/  the sinc3 decimator, its Icarus benches and bit-exact reference, its
                ORFS script
    tools/      sizing tables (gmid.py, delay.py, ron.py), the extraction's finger merge and
                capacitor reduction (merge_fingers.py, reduce_caps.py), measurement code (measure.py), block
                decks inside a command bench (deck.py), corner headers for runs outside
                signoff (corner.py), the plots
    tests/      pytest; tests/cases (own inputs, with their generator); tests/faults (the
                planted faults' patches)
    signoff/    hosta.toml, one configuration a drawn leaf (int1, int2, quant, clkgen, bias),
                the locked limits' copies, pending
    sweeps/     crossings.toml, the corner crossings that make crossings runs
    doc/        datasheet.md, design_review.rst, design_notes.md, plots/ (the datasheet's
                curves, written by `make plots`, `make tone` and `make layout`)

## CPU

The budget: the whole modulator at 2 s a clock cycle or less on one ngspice thread with
every leaf extracted, and CI at 45 minutes or less on 8 cores (aim 30). The whole modulator
takes 1.43 s a cycle at tt with the five leaves extracted and their fingers merged, and
1.32 s with the couplings under 0.1 fF grounded (ST-4), within its budget. CI is over its
own (`signoff/pending`, cpu_extracted): the rows of `signoff/hosta.toml` alone took 57
minutes in SO-3. Its largest parts are the 150 psrr runs (30 samples at three corners and
60 at the input common-mode points), 13 whole-modulator dc runs, the tone and model
benches at three corners and again under two planted faults, and the leaves' own
whole-modulator rows (nine dc runs, three tones and three start-ups), which CI runs beside
the whole modulator's faults. The psrr deck runs at a 1 ns step limit and the
charge-transfer deck at 0.2 ns, which read the same figures as before (ST-1, ST-2), and the
model bench runs its three longest decks side by side.

| what | measured | budget | run |
|---|---|---|---|
| `signoff run signoff/hosta.toml`, rows only, every leaf drawn, two single-thread records and a two-core quant.toml run beside it | 3442 s (57 min) | | SO-3 |
| whole modulator, five leaves extracted, dc deck (289 cycles), one thread, tt | 1.43 s a cycle (413 s); 1.32 s (381 s) with couplings under 0.1 fF grounded | 2 s | ST-4 |
| CI on a clean clone (`.ci/run`), 8 cores, one long record beside it for 30 minutes | 6478 s (108 min): rows 3997 s, faults 2252 s | 30 min | CI-9 |
| the same, one long record and PS-1 beside it | 7730 s (129 min): rows 4676 s, faults 2771 s, int1.toml's checks 218 s | 30 min | CI-8 |
| whole modulator, extracted int1, tone bench (289 cycles), one thread, tt / ss_cold | 1.43 / 1.62 s a cycle (412 / 468 s user time) | 1.5 s | CPU-3 |
| the same in the sign-off, 8 runs side by side, tt | 556 s, 1.92 s a cycle | 1.5 s | SO-2 |
| CI on a clean clone before the third review's benches | 2296 s (38 min): sign-off rows 1649 s, faults 486 s | 30 min | CI-5 |
| `signoff run signoff/hosta.toml` before the third review's benches, one long record beside it | 3341 s (56 min): rows 2270 s, faults 1071 s | 30 min for CI | SO-2 |
| decimator flow (ORFS, 2 cores) | 284 s | | SO-2 |
| CI before the model and the decimator, 10 kohm DAC resistors | 1775 s (29.6 min) | 30 min | CI-4 |
| CI before the fingers were merged | 3417 s (57 min) | 30 min | CI-2 |
| the schematic before the drawing, tone at tt / ss_cold, one thread | 0.95 / 1.03 s a cycle | 1.5 s | CPU-1 |

CI-9, CI-8 and the rows below them ran on earlier circuits with the first integrator alone
drawn; CPU-3's per-cycle figures are of commit c293859's circuit.
