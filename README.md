# Hosta

Hosta is a 20 kHz audio and sensor ADC for a microcontroller on SKY130 (sky130A): a fully
differential, second-order, input-feedforward switched-capacitor delta-sigma modulator with a
one-bit quantizer, clocked at 5.12 MHz with an oversampling ratio of 128, followed by a sinc3
decimator by 128 (40 kS/s). It runs from a noisy 1.62 to 1.98 V supply shared with the CPU,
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
 YOUT, CLK -> hosta_sinc3 (three integrators at 5.12 MHz, three combs at 40 kHz) -> word_out[21:0], word_valid
```

Loop: V1[n+1] = V1[n] + k1 (X[n] - Y[n]) - g1 V2[n], V2[n+1] = V2[n] + k2 V1[n],
U[n] = X[n] + c1 V1[n] + c2 V2[n], Y[n] = sign(U[n]); k1 = 1/5, k2 = 1/2, c1 = c2 = 10 and
g1 = g/k2 with g = 2.60e-4 (a capacitive T-network in the first integrator), so STF = 1 and
the NTF's two zeros sit inside the band instead of at DC.

## Results

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `signoff/int1.toml`
(the drawn first integrator: DRC in Magic and the kit's KLayout deck, LVS in netgen,
OTA1's phase margin on its own extraction, its planted layout fault) ends `SIGNOFF PASS`,
and `signoff/hosta.toml` ends `SIGNOFF OPEN`. What is not met, with its reason and attempts,
stands in `signoff/pending`.

The first integrator (hosta_int1 with OTA1) is drawn by layout/hosta_int1.py and every
bench of `signoff/hosta.toml` simulates its extraction (Magic, capacitance only, parallel
fingers merged by tools/merge_fingers.py). The other blocks are transistor schematics with
estimated wire loads. "Extracted" below means that netlist, "model" the Python model with
its parameters from block decks run on it at the same corner.

Every figure, at each corner, is in the datasheet (doc/datasheet.md, "Electrical
characteristics"); this table gives each row's verdict and the run that made its figures.

| row | limit | verdict | worst corner | netlist | run |
|---|---|---|---|---|---|
| function_tt: \|gain error\| of the -3 dBFS tone, Hann fit | at most 0.1 dB | met | tt | extracted | SO-2 |
| function: the same at every corner | at most 0.1 dB | met | tt | extracted | SO-2 |
| int1_swing: sampled V1, share of VREF | at most 50% | met | ss_cold | extracted | SO-2 |
| density: DC inputs -0.5, 0, +0.5 FS, 256 cycles | at most 2% of FS | met | tt | extracted | SO-2 |
| power at 1.8 V | at most 2 mW | met | tt | extracted | SO-2 |
| ota1_gain: OTA1 DC gain | at least 60 dB | met | ff_hot | extracted | SO-2 |
| ota1_pm: OTA1 phase margin in its integrator | at least 55 deg | met | ff_hot | extracted | SO-2 |
| ota1_pm_drawn (signoff/int1.toml) | at least 55 deg | met | ff_hot | extracted | SO-2 |
| ota1_psrr: OTA1 PSRR at 100 kHz, worst of 30 mismatch samples | at least 40 dB | met | tt, sample 24 | extracted | SO-2 |
| ota1_psrr_stretch (stretch) | at least 50 dB | met | tt, sample 24 | extracted | SO-2 |
| ota2_pm: OTA2 phase margin in its integrator | at least 55 deg | met | ff_hot | extracted | SO-2 |
| startup: cycles to settled common modes and a toggling bitstream | at most 64 | met | ss_cold | extracted | SO-2 |
| cm_error: worst output common-mode error, last 64 cycles | at most 50 mV | met | ff_hot | extracted | SO-2 |
| sndr: SNDR in 20 kHz at -3 dBFS, worst of the tone set | at least 80 dB | met | ff_hot | model | SO-2 |
| sndr_stretch (stretch) | at least 86 dB | missed (printed, gates nothing) | ff_hot | model | SO-2 |
| swing_agreement: model against transistors, rms of the sampled V1 | at most 15% | met | ff_hot | model against extracted | SO-2 |
| decimator_bench, decimator_checked: words against the bit-exact reference | 0 failures, at least 1000 words | met | - | RTL | SO-2 |
| decimator_reset: unknown output bits after reset | 0 | met | - | RTL | SO-2 |
| decimator_route, decimator_setup/hold_slow/fast | 0 violations, no negative slack | met | hold at the fast corner | routed layout | SO-2 |
| op_cm_error (project row): op CM error, worst of 30 samples at ss_cold | at most 50 mV | met | ss_cold, sample 10 | extracted | SO-2 |
| int1_peak, int1_low (project rows): OTA1 outputs over the tone | 0.35 to 1.25 V | met | ss_cold (high), ff_hot (low) | extracted | SO-2 |
| dac_kick_high, dac_kick_low (project rows): OTA1 outputs in 1.7 V DAC steps | 0.35 to 1.25 V | met | ff_hot | extracted | SO-2 |
| quant_offset (project row): comparator offset at X, 10 samples at tt | within +-1000 mV | met | tt, sample 2 | schematic | SO-2 |
| int1_transfer (project row): in-band cubic of the charge transfer | at most 250 ppm/V^2 | missed at ss_cold (pending) | ss_cold | extracted | SO-2 |

The planted faults are caught in SO-2: a slip in the capacitor array's pattern fails LVS of
the drawn first integrator, OTA2's cascodes drawn at the sinks' length fail ota2_pm, the
summer's C1 at five units a side fails the model's sndr row, and the decimator's third comb
loading its own output fails decim_bench. The records that no row reads (corner crossings,
late start-up, mismatch, long records, supply ripple) are in the design notes, "Records
outside CI", and their figures in the datasheet.

Runs named here:

- **SO-2**: `signoff run signoff/int1.toml` and `signoff run signoff/hosta.toml` on commit
  2d5262b (8 cores, one long record beside it). Its sign-off table is the one above.
- **CI-5**: `.ci/run` on a clean clone of commit 3127d03 with an empty HOME and nothing
  beside it: green, the same verdicts and figures as SO-2; its time is in the CPU table.
- **MO-1**, **MO-2**, **ST-1**: the model before and after the DAC resistors went from 10
  to 6 kohm, and the step bench that chose 6 kohm (design notes, "The model and the DAC
  resistors"). **MO-3**: `signoff sim signoff/hosta.toml model --corner ss_cold` on the
  released model bench, which runs the step bench beside the other decks.
- **CPU-3**, **CI-3**, **CI-4**: the CPU runs of the circuit before that change (commit
  c293859's, 10 kohm), kept in the CPU table below.
- **CR-1**, **SL-1**, **MM-1**, **MD-1**, **LR-1** to **LR-4**, **RR-1**, **TX-3**: the
  records outside CI (corner crossings, late start-up, mismatch, DC error with mismatch,
  long records, supply ripple, charge transfer), in the design notes.
- **SO-1**, **SW-1**, **CI-1**, **CPU-1**, **CPU-2**, **CI-2**: runs of earlier circuits that
  the design review and the design notes cite.

## Using it

Set-up and the main job, on a fresh machine with the tools below on PATH:

    make tone

installs the Python packages the project imports, runs the whole transistor-level modulator
on a -3 dBFS 20 kHz tone at the typical corner through `signoff sim`, prints its figures
(the model's swing agreement among them), and writes `build/plots/tone_tt.png` (the sampled
input, the bitstream after a short sinc^2 filter, and the sampled first-integrator output).
The tests:

    make test

runs the unit tests of the measurement code, the post scripts, the model, the block-deck
runner and the decimator's reference. CI (`.ci/run`) installs, builds (`make all`: the
sizing tables and the first integrator's drawing and extraction), runs `make test`, then
`signoff run` on each configuration in `signoff/` (`hosta.toml`: the whole modulator with
the extracted first integrator, the model and the decimator; `int1.toml`: the drawn first
integrator's DRC, LVS and its own row), and prints `signoff/pending`.

Other targets:

| target | what it does |
|---|---|
| `make decimator` | the decimator's bench, reset test and ORFS flow (build/decim*) |
| `make plots` | the datasheet's curves in doc/plots/ from model, psrr and startup runs |
| `make tables` | gm/ID, fT, delay and switch on-resistance tables in build/gmid/ |
| `make layout`, `make extract` | build/gds/hosta_int1.gds with its plot, and its merged extraction |
| `make signoff` | the whole sign-off |
| `make blocks`, `make sweeps` | each block's own decks; OTA1's step and noise records |
| `make crossings` | each block's shortest bench at the corner crossings of sweeps/crossings.toml |
| `make long-record`, `make ripple-record` | 4128 cycles at tt beside the model and the ideal loop; the same with supply ripple |
| `make startup-late`, `make mismatch`, `make mismatch-dc` | start-up with the reference and bias 3 us late; 30 mismatch samples of the comparator ramp and OTA1's offset; the DC error over ten samples |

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
    layout/     hosta_int1.py, the gdstk drawing of the first integrator
    benches/    plain ngspice decks run by signoff (tone, dc, startup, ota1, ota2, psrr), their
                post scripts, the model's and the long record's command benches
                (model_run.py, long_run.py), and blocks/ with each block's own decks
    model/      loop.py (the ideal loop), modulator.py (the loop with its errors),
                params.py (its parameters from block runs)
    rtl/ tb/ flow/  the sinc3 decimator, its Icarus benches and bit-exact reference, its
                ORFS script
    tools/      sizing tables (gmid.py, delay.py, ron.py), measurement code (measure.py), block
                decks inside a command bench (deck.py), corner headers for runs outside
                signoff (corner.py), the plots
    tests/      pytest; tests/cases (own inputs, with their generator); tests/faults (the
                planted faults' patches)
    signoff/    hosta.toml, int1.toml, the locked limits' copies, pending
    sweeps/     crossings.toml, the corner crossings that make crossings runs
    doc/        datasheet.md, design_review.rst, design_notes.md, plots/ (the datasheet's
                curves, written by `make plots`, `make tone` and `make layout`)

## CPU

The budget: the whole modulator at 1.5 s a clock cycle or less on one ngspice thread, and
CI at 30 minutes or less on 8 cores. With the extracted first integrator (fingers merged)
the modulator is within it at tt and 8% over at ss_cold. CI takes 38 minutes on 8 cores
(CI-5), over its 30-minute aim (`signoff/pending`, cpu_extracted): the model bench with its
block decks at three corners, its planted fault at three more, and the decimator's flow
came on top of the 30 minutes of CI-4. In SO-2, before the model bench ran its step bench
beside its other decks (MO-3), the sign-off alone took 56 minutes.

| what | measured | budget | run |
|---|---|---|---|
| whole modulator, extracted int1, tone bench (289 cycles), one thread, tt / ss_cold | 1.43 / 1.62 s a cycle (412 / 468 s user time) | 1.5 s | CPU-3 |
| the same in the sign-off, 8 runs side by side, tt | 556 s, 1.92 s a cycle | 1.5 s | SO-2 |
| CI on a clean clone (`.ci/run`), 8 cores, nothing beside it | 2296 s (38 min): sign-off rows 1649 s, faults 486 s | 30 min | CI-5 |
| `signoff run signoff/hosta.toml`, 8 cores, one long record beside it | 3341 s (56 min): rows 2270 s, faults 1071 s | 30 min for CI | SO-2 |
| model bench, one corner, decks one after another, 8 runs side by side | 12 min (the step bench 6.3, the comparator ramp 3.2) | | SO-2 |
| model bench at ss_cold, the step bench beside the other decks, one long record beside it | 253 s (4.2 min), the same figures as SO-2 | | MO-3 |
| decimator flow (ORFS, 2 cores) | 284 s | | SO-2 |
| CI before the model and the decimator, 10 kohm DAC resistors | 1775 s (29.6 min) | 30 min | CI-4 |
| CI before the fingers were merged | 3417 s (57 min) | 30 min | CI-2 |
| the schematic before the drawing, tone at tt / ss_cold, one thread | 0.95 / 1.03 s a cycle | 1.5 s | CPU-1 |

In SO-2 the rows' part ends with the charge-transfer bench (8 minutes a corner, started
after the psrr and op_cm_error samples), and the faults' part with the model's planted
fault, whose three corners ran two at a time (18 minutes).
