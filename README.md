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
```

Loop: V1[n+1] = V1[n] + k1 (X[n] - Y[n]), V2[n+1] = V2[n] + k2 V1[n],
U[n] = X[n] + c1 V1[n] + c2 V2[n], Y[n] = sign(U[n]); k1 = 1/5, k2 = 1/2, c1 = c2 = 10, so
NTF = (1 - z^-1)^2 and STF = 1.

## Results

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. Today the run ends
`SIGNOFF OPEN`: what is not met yet, and the parts not built yet, stand in `signoff/pending`
with their reasons. Every figure below names the run that made it; "schematic" means the
transistor-level schematics with estimated wire loads (nothing is drawn yet).

Runs named below (the cells' devices are the same in all of them):

- **SO-1**: `signoff run signoff/hosta.toml` on commit 0f5457c, 2026-12-23, 8 cores, 617 s
  wall (CI runs the same command on every push and prints the same table).
- **SW-1**: `make sweeps` (signoff sim, one ngspice thread a run) on commit d902aa6.
- **CPU-1**: the CPU runs of the section "CPU" below, on commit c590ae1.
- **CI-1**: `.ci/run` on a clean clone of commit a10ad32 with an empty HOME, 2026-12-23:
  green, SIGNOFF OPEN, 636 s wall on 8 cores.

| row | limit | value | corner (worst) | netlist | run |
|---|---|---|---|---|---|
| function_tt: \|gain error\| of the -3 dBFS tone, Hann fit | at most 0.1 dB | 0.0149 dB | tt | schematic | SO-1 |
| function: the same at every corner | at most 0.1 dB | 0.0170 dB (0.0111 to 0.0170) | ff_hot | schematic | SO-1 |
| int1_swing: sampled V1, share of VREF | at most 50% | 33.4% (32.7 to 33.4) | tt | schematic | SO-1 |
| density: DC inputs -0.5, 0, +0.5 FS, 256 cycles | at most 2% of FS | 0% at all nine runs | all | schematic | SO-1 |
| power at 1.8 V | at most 2 mW | 0.872 mW | tt | schematic | SO-1 |
| ota1_gain: OTA1 DC gain | at least 60 dB | 66.7 dB (66.7 to 67.1) | ss_cold | schematic | SO-1 |
| ota1_pm: OTA1 phase margin in its integrator | at least 55 deg | 79.6 deg (79.6 to 81.4) | ff_hot | schematic | SO-1 |
| ota1_psrr: OTA1 PSRR at 100 kHz, worst of 30 mismatch samples | at least 40 dB | 61.4 dB (61.4 to 89.5) | tt, sample 12 | schematic | SO-1 |
| ota1_psrr_stretch (stretch) | at least 50 dB | 61.4 dB | tt, sample 12 | schematic | SO-1 |
| ota2_pm: OTA2 phase margin in its integrator | at least 55 deg | 74.6 deg (74.6 to 80.9) | ff_hot | schematic | SO-1 |
| startup: cycles to settled common modes and a toggling bitstream | at most 64 | 30 (19 to 30) | ss_cold | schematic | SO-1 |
| cm_error: worst output common-mode error, last 64 cycles | at most 50 mV | 37.4 mV (24.2 to 37.4) | ss_cold | schematic | SO-1 |
| int1_peak (project row): highest OTA1 output over the tone | at most 1.25 V | 1.105 V (1.040 to 1.105) | ss_cold | schematic | SO-1 |
| int1_low (project row): lowest OTA1 output over the tone | at least 0.35 V | 0.608 V (0.608 to 0.621) | tt | schematic | SO-1 |
| dac_kick_high (project row): highest OTA1 output, X - Y = +-1.7 V steps from V1's peak | at most 1.25 V | 1.092 V (1.074 to 1.092) | ff_hot | schematic | SO-1 |
| dac_kick_low (project row): lowest OTA1 output, the same steps | at least 0.35 V | 0.579 V (0.579 to 0.597) | tt | schematic | SO-1 |
| sndr, sndr_stretch (model) | at least 80 / 86 dB | not measured: the model is not built | - | - | pending |
| swing_agreement (model against transistors) | at most 15% | not measured: the model is not built | - | - | pending |
| decimator rows (bench, reset, route, setup, hold) | see the specification | not measured: the decimator is not built | - | - | pending |

"Schematic" rows are met on the transistor schematics with estimated wire loads; the
specification asks them of the extracted first integrator too, which is not drawn yet
(pending). The project rows hold each OTA1 output, read continuously, inside the folded
cascode's 0.35..1.25 V range (the DAC kick; design review, case S1). The tone bench also
prints the first-integrator rms, 0.136 / 0.129 / 0.134 V at tt / ss_cold / ff_hot (SO-1),
for the model's swing agreement to come.

Records that no row reads (SW-1, schematic): with the largest DAC steps (X - Y = +-1.7 V,
V1 swung between +0.01 and +0.35 V) OTA1's input pair slews for 0 to 6.4 ns and each step
arrives 0.11 to 0.59% short, alike for both signs (the DAC's series resistors; design
notes), with 1.6 to 1.9 mV of residue after P2. OTA1's input-referred noise, 78 Hz to
20 kHz, is 8.2e-11 V^2 at tt and 8.7e-11 V^2 at ff_hot (budget 1.5e-10 V^2 of 1/f plus
1.0e-10 V^2 thermal), 78 to 79% of it from the NMOS folding sinks (main and CMFB parts).
The output common mode sits 24 to 37 mV above VCMO (cm_error above), an offset whose cause
is still open (design notes, "Common-mode offset"). Each block's own deck
(`make blocks`) is recorded in the Hosta datasheet, section "Blocks".

## Using it

Set-up and the main job, on a fresh machine with the tools below on PATH:

    make tone

installs the Python packages the project imports, runs the whole transistor-level modulator
on a -3 dBFS 20 kHz tone at the typical corner through `signoff sim`, prints its figures, and
writes `build/plots/tone_tt.png` (the sampled input, the bitstream after a short sinc^2 filter,
and the sampled first-integrator output; about 5 minutes on one core). `signoff sim` itself
exits non-zero there while the swing_agreement row, which also reads the tone bench, has no
model figure (pending); make reports that status as ignored and fails instead when the
bench printed no figures. The tests:

    make test

runs the unit tests of the measurement code, the post scripts and the ideal loop. CI
(`.ci/run`) installs, builds (`make all`: the sizing tables), runs `make test`, then
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

Other targets: `make tables` (gm/ID, fT, delay and switch on-resistance tables in
build/gmid/), `make signoff` (the whole sign-off), `make blocks` (each block's own decks),
`make sweeps` (the design review's OTA1 records: the large-step bench at three corners and
the .noise run by device at tt and ff_hot, collected in build/sweeps.txt).

### Tools the project needs

- `signoff` (installed on this machine; `signoff help`): the project's sign-off. It runs the
  benches at the corners of the locked limits, with fixed-seed mismatch where a row asks, and
  judges every figure. The project writes no check of its own for what it judges.
- ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, matplotlib
  and pytest (`requirements.txt`), GNU make.

## Layout of the repository

    cells/      one block a file: hosta_ota, hosta_int1, hosta_int2, hosta_quant,
                hosta_clkgen, hosta_bias, and hosta_mod (the top, which benches include)
    benches/    plain ngspice decks run by signoff (tone, dc, startup, ota1, ota2, psrr), their
                post scripts, and blocks/ with each block's own decks
    tools/      sizing tables (gmid.py, delay.py, ron.py), measurement code (measure.py), corner
                headers for runs outside signoff (corner.py), the tone plot
    model/      the Python model; today its ideal loop (loop.py)
    tests/      pytest for the measurement code and the ideal loop; tests/cases (own inputs)
    signoff/    hosta.toml, hosta.limits.toml (the locked limits' copy), pending
    doc/        datasheet.md, design_review.rst, design_notes.md, plots/ (the datasheet's
                curves; tone_tt.png is written by `make tone`)

## CPU

The budget: the whole modulator at 1.5 s a clock cycle or less on one ngspice thread, and
CI at 30 minutes or less on 8 cores.

| what | measured | budget | run |
|---|---|---|---|
| whole modulator, tone bench at tt (289 cycles) | 0.95 s a cycle (273 s) | 1.5 s | CPU-1: `make tone` |
| whole modulator, tone bench at ss_cold (289 cycles) | 1.03 s a cycle (298 s) | 1.5 s | CPU-1: `signoff sim signoff/hosta.toml tone --corner ss_cold` |
| `signoff run signoff/hosta.toml`, 8 cores | 617 s | - | SO-1 |
| CI on a clean clone (`.ci/run`), 8 cores | 636 s (10.6 min) | 30 min | CI-1 |

CPU-1: commit c590ae1, 2026-12-23 (the bias block's sizes changed since, not its device
count), one ngspice thread each, timed with /usr/bin/time around
the whole command (netlisting and the post script included, so the cost a cycle is an
upper bound); the two ran side by side with the five `make sweeps` runs, seven
single-thread jobs on 8 cores. Where the time goes in CI: the whole-modulator benches
(tone, dc at three inputs, startup, at three corners: 15 runs of 4 to 5 minutes each)
and the 30 psrr mismatch samples; signoff spreads them over the cores.
