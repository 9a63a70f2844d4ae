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

Loop: V1[n+1] = V1[n] + k1 (X[n] - Y[n]) - g1 V2[n], V2[n+1] = V2[n] + k2 V1[n],
U[n] = X[n] + c1 V1[n] + c2 V2[n], Y[n] = sign(U[n]); k1 = 1/5, k2 = 1/2, c1 = c2 = 10 and
g1 = g/k2 with g = 2.60e-4 (a capacitive T-network in the first integrator), so STF = 1 and
the NTF's two zeros sit inside the band instead of at DC.

## Results

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. Today
`signoff/int1.toml` (the drawn first integrator: DRC in Magic and the kit's KLayout deck, LVS
in netgen, OTA1's phase margin on its own extraction, its planted layout fault) ends
`SIGNOFF PASS`, and `signoff/hosta.toml` ends `SIGNOFF OPEN`: what is not met yet, and the
parts not built yet, stand in `signoff/pending` with their reasons.

The first integrator (hosta_int1 with OTA1) is drawn by layout/hosta_int1.py and every
bench of `signoff/hosta.toml` simulates its extraction (Magic, capacitance only, parallel
fingers merged by tools/merge_fingers.py). The other blocks are transistor schematics with
estimated wire loads. "Extracted" below means that netlist; "schematic" means every block as
a schematic.

Runs named below:

- **CI-3**: `.ci/run` on a clean clone of commit 3824942 with an empty HOME, 2026-12-24,
  8 cores, with one to three single-thread record runs beside it: green, `signoff run
  signoff/int1.toml` SIGNOFF PASS and `signoff run signoff/hosta.toml` SIGNOFF OPEN, 2050 s
  wall. Its sign-off table is the one below.
- **CI-4**: the same on commit c853602 (documents only changed since CI-3), with nothing
  beside it: green, the same verdicts and figures, 1775 s wall.
- **CPU-3**: `signoff sim signoff/hosta.toml tone --corner C` at tt and ss_cold, one thread
  each, on the circuit of commit c293859 (the same as CI-3's), side by side with up to four
  other single-thread runs (design notes, "Records outside CI").
- **CPU-2**, **CI-2**: the same on commit cd11ff5, before the fingers were merged and before
  OTA1 was doubled.
- **CPU-1**: the tone bench at tt and ss_cold on the schematic of commit c590ae1, one thread
  each.
- **CR-1**, **SL-1**, **MM-1**, **MD-1**, **LR-1** to **LR-3**, **RR-1**, **TX-3**: the
  records outside CI (corner crossings, late start-up, mismatch, DC error with mismatch,
  long records, supply ripple, charge transfer), in the design notes.
- **SO-1** (`signoff run signoff/hosta.toml` on commit 0f5457c), **SW-1** (`make sweeps` on
  commit d902aa6) and **CI-1** (`.ci/run` on a clean clone of commit a10ad32): the runs of
  the first circuit (schematic only, before the resonator and the common-mode repair), which
  the design review cites.

| row | limit | value | corner (worst) | netlist | run |
|---|---|---|---|---|---|
| function_tt: \|gain error\| of the -3 dBFS tone, Hann fit | at most 0.1 dB | 0.0144 dB | tt | extracted | CI-3 |
| function: the same at every corner | at most 0.1 dB | 0.0144 dB (0.0113 to 0.0144) | tt | extracted | CI-3 |
| int1_swing: sampled V1, share of VREF | at most 50% | 31.7% (29.6 to 31.7) | ff_hot | extracted | CI-3 |
| density: DC inputs -0.5, 0, +0.5 FS, 256 cycles | at most 2% of FS | 0.78% (0 to 0.78) | tt | extracted | CI-3 |
| power at 1.8 V | at most 2 mW | 1.309 mW | tt | extracted | CI-3 |
| ota1_gain: OTA1 DC gain | at least 60 dB | 66.7 dB (66.7 to 67.1) | ff_hot | extracted | CI-3 |
| ota1_pm: OTA1 phase margin in its integrator | at least 55 deg | 73.6 deg (73.6 to 74.8) | ss_cold | extracted | CI-3 |
| ota1_pm_drawn (signoff/int1.toml) | at least 55 deg | 73.6 deg (73.6 to 74.8) | ss_cold | extracted | CI-3 |
| ota1_psrr: OTA1 PSRR at 100 kHz, worst of 30 mismatch samples | at least 40 dB | 56.6 dB (56.6 to 91.4) | tt, sample 16 | extracted | CI-3 |
| ota1_psrr_stretch (stretch) | at least 50 dB | 56.6 dB | tt, sample 16 | extracted | CI-3 |
| ota2_pm: OTA2 phase margin in its integrator | at least 55 deg | 75.0 deg (75.0 to 81.1) | ff_hot | extracted | CI-3 |
| startup: cycles to settled common modes and a toggling bitstream | at most 64 | 30 (27 to 30) | ss_cold | extracted | CI-3 |
| cm_error: worst output common-mode error, last 64 cycles | at most 50 mV | 7.7 mV (3.3 to 7.7) | ff_hot | extracted | CI-3 |
| op_cm_error (project row): op CM error, worst of 30 samples at ss_cold | at most 50 mV | 14.3 mV (4.3 to 14.3) | ss_cold, sample 10 | extracted | CI-3 |
| int1_peak (project row): highest OTA1 output over the tone | at most 1.25 V | 1.064 V (0.985 to 1.064) | ss_cold | extracted | CI-3 |
| int1_low (project row): lowest OTA1 output over the tone | at least 0.35 V | 0.602 V (0.602 to 0.629) | ff_hot | extracted | CI-3 |
| dac_kick_high (project row): highest OTA1 output, X - Y = +-1.7 V steps | at most 1.25 V | 1.005 V (0.976 to 1.005) | ff_hot | extracted | CI-3 |
| dac_kick_low (project row): lowest OTA1 output, the same steps | at least 0.35 V | 0.571 V (0.571 to 0.577) | ss_cold | extracted | CI-3 |
| quant_offset (project row): comparator offset at X, 10 samples at tt | within +-1000 mV | -289.6 mV (-289.6 to +206.5) | tt, sample 2 | schematic | CI-3 |
| int1_transfer (project row): in-band cubic of the charge transfer | at most 250 ppm/V^2 | 372.6 ppm/V^2, standard error 196 (47.7 to 372.6); missed at ss_cold (pending) | ss_cold | extracted | CI-3 |
| sndr, sndr_stretch (model) | at least 80 / 86 dB | not measured: the model is not built | - | - | pending |
| swing_agreement (model against transistors) | at most 15% | not measured: the model is not built | - | - | pending |
| decimator rows (bench, reset, route, setup, hold) | see the specification | not measured: the decimator is not built | - | - | pending |

The planted faults are caught in CI-3: a slip in the capacitor array's pattern fails LVS of
the drawn first integrator, and OTA2's cascodes drawn at the sinks' length fail ota2_pm
(44.2 deg at ff_hot). The charge-transfer row is open at ss_cold (100.2 and 47.7 ppm/V^2 at
tt and ff_hot, each with a standard error of 150 to 200): `signoff/pending` has its
attempts, and the design notes its cause (OTA1's large-signal settling). The records that
no row reads (corner crossings, late start-up, mismatch, long records, supply ripple) are in
the design notes, "Records outside CI".

## Using it

Set-up and the main job, on a fresh machine with the tools below on PATH:

    make tone

installs the Python packages the project imports, runs the whole transistor-level modulator
on a -3 dBFS 20 kHz tone at the typical corner through `signoff sim`, prints its figures, and
writes `build/plots/tone_tt.png` (the sampled input, the bitstream after a short sinc^2 filter,
and the sampled first-integrator output; about 7 minutes on one core, CPU-3). `signoff sim` itself
exits non-zero there while the swing_agreement row, which also reads the tone bench, has no
model figure (pending); make reports that status as ignored and fails instead when the
bench printed no figures. The tests:

    make test

runs the unit tests of the measurement code, the post scripts and the ideal loop. CI
(`.ci/run`) installs, builds (`make all`: the sizing tables and the first integrator's
drawing), runs `make test`, then `signoff run` on each configuration in `signoff/`
(`hosta.toml`, the whole modulator with the extracted first integrator; `int1.toml`, the
drawn first integrator's DRC, LVS and its own row), and prints `signoff/pending`.

Other targets: `make tables` (gm/ID, fT, delay and switch on-resistance tables in
build/gmid/), `make layout` (build/gds/hosta_int1.gds and its plot), `make signoff` (the
whole sign-off), `make blocks` (each block's own decks), `make sweeps` (OTA1's step and
noise records). Records too long for CI, each written to build/<target>.txt with failures:
`make crossings` (each block's shortest bench at the corner crossings of
sweeps/crossings.toml), `make long-record` (4128 cycles at tt beside the ideal loop), `make
ripple-record` (the same with supply ripple), `make startup-late` (reference and bias 3 us after the supply), `make
mismatch` (30 samples of the comparator ramp and of OTA1's offset) and `make mismatch-dc`
(the DC error at xin = 0 over ten samples).

### Tools the project needs

- `signoff` (installed on this machine; `signoff help`): the project's sign-off. It runs the
  benches at the corners of the locked limits, with fixed-seed mismatch where a row asks, and
  judges every figure. The project writes no check of its own for what it judges.
- ngspice 45, Magic, netgen and KLayout (signoff's DRC, LVS and extraction), the sky130A
  kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, matplotlib, gdstk and pytest
  (`requirements.txt`), GNU make.

## Layout of the repository

    cells/      one block a file: hosta_ota (OTA1), hosta_ota2, hosta_int1, hosta_int2,
                hosta_quant, hosta_clkgen, hosta_bias, and hosta_mod (the top)
    layout/     hosta_int1.py, the gdstk drawing of the first integrator
    benches/    plain ngspice decks run by signoff (tone, dc, startup, ota1, ota2, psrr), their
                post scripts, and blocks/ with each block's own decks
    tools/      sizing tables (gmid.py, delay.py, ron.py), measurement code (measure.py), corner
                headers for runs outside signoff (corner.py), the tone plot
    model/      the Python model; today its ideal loop (loop.py)
    tests/      pytest for the measurement code and the ideal loop; tests/cases (own inputs);
                tests/faults (the planted faults' patches)
    signoff/    hosta.toml, int1.toml, the locked limits' copies, pending
    sweeps/     crossings.toml, the corner crossings that make crossings runs
    doc/        datasheet.md, design_review.rst, design_notes.md, plots/ (the datasheet's
                curves; tone_tt.png is written by `make tone`, hosta_int1_layout.png by
                `make layout`)

## CPU

The budget: the whole modulator at 1.5 s a clock cycle or less on one ngspice thread, and
CI at 30 minutes or less on 8 cores. With the extracted first integrator (fingers merged)
the modulator is within it at tt and 8% over at ss_cold (`signoff/pending`), and CI takes
30 minutes on a machine of its own.

| what | measured | budget | run |
|---|---|---|---|
| whole modulator, extracted int1, tone bench (289 cycles), one thread, tt / ss_cold | 1.43 / 1.62 s a cycle (412 / 468 s user time) | 1.5 s | CPU-3 |
| the same in CI, 8 runs side by side, tt / ss_cold / ff_hot | 2.01 / 2.18 / 1.99 s a cycle | 1.5 s | CI-3 (each run's files' times) |
| CI on a clean clone (`.ci/run`), 8 cores, nothing beside it | 1775 s (29.6 min) | 30 min | CI-4 |
| the same with one to three record runs beside it | 2050 s (34 min) | 30 min | CI-3 |
| the same before the fingers were merged, tone at tt, one thread | 2.68 s a cycle (774 s) | 1.5 s | CPU-2 |
| CI before the fingers were merged | 3417 s (57 min) | 30 min | CI-2 |
| the schematic before the drawing, tone at tt / ss_cold, one thread | 0.95 / 1.03 s a cycle | 1.5 s | CPU-1 |

Where the time goes in CI-3: the whole-modulator benches on the extraction (tone at three
corners, about 10 minutes a run side by side, and dc at three inputs each, 8 to 10
minutes), the 60 psrr and op_cm_error mismatch samples, and the charge-transfer bench.
