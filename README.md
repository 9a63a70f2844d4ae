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

RESULTS-TABLE

## Using it

Set-up and the main job, on a fresh machine with the tools below on PATH:

    make tone

installs the Python packages the project imports, runs the whole transistor-level modulator
on a -3 dBFS 20 kHz tone at the typical corner through `signoff sim`, prints its figures, and
writes `build/plots/tone_tt.png` (the sampled input, the bitstream after a short sinc^2 filter,
and the sampled first-integrator output). The tests:

    make test

runs the unit tests of the measurement code, the post scripts and the ideal loop. CI
(`.ci/run`) installs, builds (`make all`: the sizing tables), runs `make test`, then
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

Other targets: `make tables` (gm/ID, fT and delay tables in build/gmid/), `make signoff` (the
whole sign-off), `make blocks` (each block's own decks), `make sweeps` (records too long or
too many for CI: the OTA1 step and noise runs, the corner crossings).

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
    tools/      sizing tables (gmid.py, delay.py), measurement code (measure.py), corner
                headers for runs outside signoff (corner.py), the tone plot
    model/      the Python model; today its ideal loop (loop.py)
    tests/      pytest for the measurement code and the ideal loop; tests/cases (own inputs)
    signoff/    hosta.toml, hosta.limits.toml (the locked limits' copy), pending
    doc/        design_review.rst, design_notes.md, plots/

## CPU

CPU-TABLE
