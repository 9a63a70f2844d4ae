# Hosta datasheet

Hosta is a 20 kHz audio and sensor ADC for a microcontroller on SKY130 (sky130A). A fully
differential second-order input-feedforward switched-capacitor delta-sigma modulator with a
one-bit quantizer runs at 5.12 MHz (OSR 128), and a sinc3 decimator by 64, 128 or 256
turns its bitstream into words at 80, 40 or 20 kS/s. The input is summed passively at the
quantizer, so the integrators carry only quantization error and the first OTA keeps its
headroom near full scale.

Every leaf is drawn. Figures marked "extracted" in "The drawn modulator" simulate the
extractions of both integrators, the clock generator and the bias, with the quantizer as its
schematic (its extraction is out of the loop until its input pair grows, see "Records
outside CI"). The tables after it are of the earlier circuit with the first integrator
alone drawn (CI-8), where "extracted" means that integrator's extraction with the other
blocks as schematics with estimated wire loads. "Schematic" means every block as a
schematic, and "model" means the Python model of the modulator's errors with its
parameters from block simulations at the same corner. Only `SIGNOFF PASS` from the
project's sign-off command is signed off. Every leaf's own configuration ends `SIGNOFF
PASS` (DR-1 to DR-5), and every row of the whole modulator's is met (SO-3). The project's
pending list keeps the quantizer's extraction and its planted weak-pair fault, the planted
OTA2 cascode fault that the drawn second integrator's margin absorbs, the long
records' agreement with the model (records outside CI, LR-6, RR-3), and CI's run time.

Runs named here:

- **SO-3**: `signoff run signoff/hosta.toml` on commit fd55a68, every leaf drawn: the
  table "The drawn modulator".
- **DR-1** to **DR-5**: `signoff run` of each leaf's own configuration (int1, int2,
  quant, clkgen, bias) on the drawings of commit fd55a68: the drawn leaves' rows and the
  layout areas.
- **CI-8**: `.ci/run` on a clean clone of commit 009a404 (8 cores, empty HOME), the
  circuit with the first integrator alone drawn, which runs `signoff run
  signoff/int1.toml` and `signoff run signoff/hosta.toml`. It gives every figure of the
  electrical characteristics after "The drawn modulator", unless a row names another run.
- **PL-1**: `make plots` on commit bb5d37b (the same circuit, model and benches): the
  curves.
- **DM-1**: the decimator with its modes, on commit f1ff30f's circuit and model:
  `signoff sim signoff/hosta.toml decim_bench`, `decim_reset` and `decim_flow`, and
  `python3 tools/words_sndr.py` on the model.json at tt, ss_cold and ff_hot of CI-9's model
  bench (commit d382429, the same circuit and model). It gives the decimator's figures and
  the words' table.
- **PS-1**: `signoff sim signoff/hosta.toml psrr --corner ss_cold --samples 30` on
  commit 009a404: OTA1's supply rejection and the op common-mode error at input common
  modes 0.8, 0.9 and 1.0 V, 30 samples each (at 0.8 and 1.0 V the same as CI-8).
- **RR-3**: `make ripple-record` on commit 3a1214a (the same circuit): the long record at
  tt with 50 mV of supply ripple at 8.75 kHz.
- **LR-6**, **CR-2**, **SL-2**, **MM-2**, **MD-2**, **LS-3** and the
  other records outside CI: the design notes, "Records outside CI" and "The SNDR row on
  the transistors' own records".

## Features

- 80 dB SNDR or better in 20 kHz at -3 dBFS over a set of tones across the band, at every
  corner of 1.62 to 1.98 V and -40 to 85 C (model with parameters from the extracted first
  integrator, CI-8); long transistor records at -3 dBFS and 6.25 kHz read 80.9 dB or more
  at the three corners (LR-6)
- Input feedforward: the first integrator swings under 40% of the reference at -3 dBFS
  (extracted and model, CI-8)
- PMOS-input folded-cascode OTAs with switched-capacitor common-mode feedback; OTA1's
  supply rejection at 100 kHz is 57.8 dB or more over mismatch at tt and 48.0 dB or more at
  ss_cold over the input common-mode range (extracted, CI-8)
- NTF zero pair in band from a capacitive resonator in the first integrator
- Modulator power 1.06 mW at 1.8 V, typical (extracted, CI-8)
- Sinc3 decimator by 64, 128 or 256 in synthesisable SystemVerilog, sky130_fd_sc_hd: 19, 22
  or 25-bit two's-complement words aligned to the top of a 25-bit word

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the CPU; ground |
| INP, INN | analog in | input X = INP - INN, common mode 0.8 to 1.0 V, full scale +-1.0 V differential (VREFP - VREFN) |
| VREFP, VREFN | reference in | 1.40 V and 0.40 V |
| CLK | clock in | 5.12 MHz, 50% duty, rail to rail |
| IBIAS | bias in | 10 uA into the pin |
| YOUT | digital out | the modulator's bit, high = +1, valid from the fall of P1D to the next, read during P2 |
| clk, rst_n | decimator in | the modulator's clock (its rising edge), synchronous active-low reset |
| mode[1:0] | decimator in | decimation ratio: 00 by 128, 01 by 64, 10 by 256, 11 as 00 (see "Decimator") |
| bit_in | decimator in | YOUT, sampled on the rising edge of clk |
| word_out[24:0], word_valid | decimator out | the word, aligned to the top, and its one-cycle strobe (see "Decimator") |

## Block pins

| cell | contents | pins |
|---|---|---|
| hosta_int1 | OTA1, Cs1 (1 pF a side, input and DAC), Ci1 (5 pF), resonator, bottom-plate switches, DAC switches with 6 kohm series resistors | VDD VSS INP INN VREFP VREFN VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB V1P V1N V2P V2N VBP VCP VCN VBN |
| hosta_int2 | OTA2, Cs2 (0.25 pF), Ci2 (0.5 pF), switches | VDD VSS V1P V1N VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB V2P V2N VBP VCP VCN VBN |
| hosta_quant | passive summer (Cx 40 fF, C1 and C2 400 fF a side), StrongARM comparator, NAND SR latch, DAC select | VDD VSS INP INN V1P V1N V2P V2N VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB PC YOUT DP DPB DN DNB |
| hosta_clkgen | non-overlapping phases, delayed phases, comparator clock | VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PC |
| hosta_bias | cascode bias from IBIAS, VCMO (0.80 V) and VCMI (0.55 V) from a poly string between the references | VDD VSS IBIAS VREFP VREFN VCMO VCMI VBP VCP VCN VBN |
| hosta_mod | the modulator (the blocks above) | VDD VSS INP INN VREFP VREFN CLK IBIAS YOUT V1P V1N V2P V2N |
| hosta_sinc3 | the decimator | clk rst_n mode[1:0] bit_in word_out[24:0] word_valid |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.80 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| clock | | 5.12 | | MHz |
| VREFP - VREFN (full scale) | | 1.00 | | V |
| VREFP, VREFN | | 1.40, 0.40 | | V |
| input common mode | 0.80 | 0.90 | 1.00 | V |
| input, differential | -1.0 | | +1.0 | V |
| input source, each side | | 50 ohm, 10 pF | | |
| IBIAS | | 10 | | uA |

The sign-off corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C)
and ff_hot (ff, 1.98 V, 85 C, low R and C).

## Electrical characteristics

The sign-off's rows and limits are in the README ("Results"); the figures are here.

### The drawn modulator (SO-3)

Each row's worst figure at each corner, with the sample or point where more than one ran.

| row | tt | ss_cold | ff_hot | unit | netlist |
|---|---|---|---|---|---|
| gain error, -3 dBFS 20 kHz tone | 0.0323 | 0.0206 | 0.0244 | dB | extracted |
| first-integrator swing, sampled peak | 29.8 | 30.3 | 32.7 | % | extracted |
| bitstream density error, DC -0.5, 0, +0.5 FS | 0 | 0.78 (-0.5 FS) | 0 | % | extracted |
| power, supply and bias current | 1.06 | - | - | mW | extracted |
| OTA1 DC gain | 67.1 | 66.8 | 66.7 | dB | extracted |
| OTA1 phase margin | 76.5 | 75.5 | 76.0 | deg | extracted |
| OTA1 PSRR at 100 kHz, worst of 30 samples | 57.4 (sample 4) | - | - | dB | extracted |
| OTA2 phase margin | 85.9 | 88.3 | 85.6 | deg | extracted |
| start-up | 27 | 29 | 27 | cycles | extracted |
| output common-mode error, last 64 cycles | 8.6 | 14.0 | 13.3 | mV | extracted |
| SNDR in 20 kHz, worst of the tone set | 82.54 | 82.72 | 82.13 | dB | model |
| swing agreement, rms of sampled V1 | 0.59 | 1.96 | 0.56 | % | model against extracted |
| op common-mode error, worst of 30 samples | - | 16.5 (sample 25) | - | mV | extracted |
| density error at input CM 0.8 and 1.0 V, DC +-0.5 FS | - | 0.78 (1.0 V, -0.5 FS) | - | % | extracted |
| OTA1 PSRR at input CM 0.8 and 1.0 V, worst of 30 samples | - | 48.8 (0.8 V, sample 25) | - | dB | extracted |
| op common-mode error at input CM 0.8 and 1.0 V, worst of 30 samples | - | 16.9 (0.8 V, sample 25) | - | mV | extracted |
| OTA1 outputs over the tone, highest / lowest | 0.987 / 0.606 | 1.052 / 0.618 | 1.000 / 0.590 | V | extracted |
| OTA1 outputs in 1.7 V DAC steps, highest / lowest | 1.013 / 0.569 | 0.998 / 0.564 | 1.020 / 0.565 | V | extracted |
| charge-transfer cubic, in band, 120 random points | 44.6 | 0.15 | 18.6 | ppm/V^2 | extracted |
| comparator offset at X, 30 samples of the search deck | -196 (sample 5) | - | - | mV | schematic quantizer |

The drawn leaves on their own, each with the other blocks as schematics (DR-1 to DR-5):

| row | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| OTA1 phase margin, drawn first integrator | 76.3 | 75.4 | 75.0 | deg |
| OTA2 phase margin, drawn second integrator | 85.7 | 88.2 | 85.5 | deg |
| density error, drawn quantizer, DC -0.5, 0, +0.5 FS | 0 | 0 | 0 | % |
| gain error, drawn clock generator | 0.0407 | 0.0350 | 0.0371 | dB |
| start-up, drawn bias | 28 | 30 | 28 | cycles |

### The earlier circuit (CI-8)

Run CI-8, with the first integrator alone drawn, unless a row names another.

### Conversion

| quantity | condition | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|
| SNDR in 20 kHz, worst of the tone set | -3 dBFS, 11 tones x 2 phases | 81.7 dB | 82.7 dB | 81.8 dB | model |
| worst tone |  | 6484 Hz | 1016 Hz | 6484 Hz | model |
| SNDR at the audio tone | -3 dBFS, 1016 Hz | 85.5 dB | 82.7 dB | 84.6 dB | model |
| ideal loop's SQNR, worst of the tone set | every error off | 83.0 dB | 83.0 dB | 83.0 dB | model |
| first-integrator swing, sampled peak | -3 dBFS, 20 kHz, 2^16 samples | 37.1 % | 36.9 % | 35.1 % | model |
| swing agreement, rms of sampled V1 | -3 dBFS, 20 kHz, one period, the model's full errors at the corner | 2.3 % | 0.1 % | 6.0 % | model against extracted |
| gain error, -3 dBFS 20 kHz tone (Hann fit) | one period, 256 cycles | 0.0249 dB | 0.0259 dB | 0.0266 dB | extracted |
| first-integrator swing, sampled peak | -3 dBFS, 20 kHz, 256 cycles | 32.8 % | 32.3 % | 31.0 % | extracted |
| bitstream density error | DC -0.5, 0 and +0.5 FS, 256 cycles | 0.00 % | 0.00 % | 0.00 % | extracted |
| DC offset from the density | DC 0 | -0.04 mV | -0.04 mV | -0.03 mV | extracted |
| power, supply and bias current | -3 dBFS tone | 1.055 mW | 0.910 mW | 1.202 mW | extracted |

### First integrator, OTAs and start-up

| quantity | condition | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|
| OTA1 DC gain | in its integrator | 67.1 dB | 66.9 dB | 66.7 dB | extracted |
| OTA1 phase margin | in its integrator | 76.3 deg | 75.4 deg | 75.3 deg | extracted |
| OTA1 PSRR at 100 kHz | worst of 30 mismatch samples | 57.8 dB (sample 20) | 52.3 dB (sample 20, run PS-1) | - | extracted |
| OTA2 phase margin | in its integrator | 82.7 deg | 86.8 deg | 81.8 deg | extracted |
| start-up from a supply ramp | cycles | 27 | 29 | 26 | extracted |
| output common-mode error | last 64 cycles | 4.2 mV | 7.6 mV | 8.4 mV | extracted |
| op common-mode error | no mismatch | 2.7 mV | 5.7 mV | 1.9 mV | extracted |
| op common-mode error | worst of 30 mismatch samples | - | 10.4 mV (sample 28) | - | extracted |
| OTA1 outputs, highest | -3 dBFS tone, continuous | 0.997 V | 1.062 V | 0.998 V | extracted |
| OTA1 outputs, lowest | -3 dBFS tone, continuous | 0.601 V | 0.590 V | 0.584 V | extracted |
| OTA1 outputs in 1.7 V DAC steps, highest | step bench | 1.014 V | 0.999 V | 1.021 V | extracted |
| OTA1 outputs in 1.7 V DAC steps, lowest | step bench | 0.569 V | 0.563 V | 0.565 V | extracted |
| charge-transfer cubic, in band | 120 random points | 47.6 ppm/V^2 | 0.5 ppm/V^2 | 19.2 ppm/V^2 | extracted |
| its standard error |  | 11.7 ppm/V^2 | 33.4 ppm/V^2 | 16.7 ppm/V^2 | extracted |
| input tracking delay against \|X\|, d1 | the same points, X moving | 0.25 +- 0.12 ns/V | -2.48 +- 0.35 ns/V | 0.04 +- 0.18 ns/V | extracted |
| input tracking delay against X^2, d2 |  | -0.30 +- 0.12 ns/V^2 | 1.38 +- 0.34 ns/V^2 | 0.05 +- 0.17 ns/V^2 | extracted |
| comparator offset at X | 30 mismatch samples, search deck | -488.1 to +216.2 mV (sample 5 lowest) | - | - | schematic |

### Input common mode

At ss_cold, where OTA1's tail has the least headroom. Cs1 carries the input's common mode
onto OTA1's input (about VCMI + 0.9 V less the input's), so a low input common mode takes
headroom from the tail.

| quantity | condition | 0.8 V | 0.9 V | 1.0 V | netlist |
|---|---|---|---|---|---|
| bitstream density error | DC -0.5 / +0.5 FS, 256 cycles | 0.78 / 0.00 % | 0.00 / 0.00 % | 0.00 / 0.78 % | extracted |
| OTA1 PSRR at 100 kHz | worst of 30 mismatch samples | 48.0 dB (sample 20) | 52.3 dB (sample 20, run PS-1) | 54.9 dB (sample 20) | extracted |
| op common-mode error | worst of 30 mismatch samples | 13.0 mV (sample 18) | 10.4 mV (sample 28) | 10.4 mV (sample 28) | extracted |

### Model: each error's share of the in-band noise and distortion at the worst tone

| quantity | condition | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|
| quantization (every error off) | in-band power, 8 phases | 76 % | 65 % | 65 % | model |
| settling |  | -3 % | 42 % | -4 % | model |
| charge transfer (cubic and tracking delay) |  | 19 % | -3 % | 25 % | model |
| kT/C |  | 7 % | 10 % | 4 % | model |
| OTA1 noise (estimate) |  | -2 % | 1 % | 3 % | model |
| comparator offset and hysteresis |  | 1 % | 6 % | 1 % | model |
| finite OTA gain |  | -6 % | -8 % | -1 % | model |
| clipping |  | 0 % | 0 % | 0 % | model |

### Model parameters from the block decks

| quantity | condition | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|
| k1 from the netlist | Cs1/Ci1 | 0.2003 | 0.2003 | 0.2003 | extracted |
| resonator g from the netlist |  | 275 ppm | 289 ppm | 261 ppm | extracted |
| OTA2 DC gain | in its integrator | 67.1 dB | 66.9 dB | 66.7 dB | extracted |
| first-integrator settling, time constant | 0.3 V step | 10.1 ns | 12.4 ns | 8.0 ns | extracted |
| unsettled share of a 1.7 V step | end of P2 | 183 ppm | 741 ppm | 29 ppm | extracted |
| charge-transfer cubic in X - Y, in band | fit plus two standard errors, each term | 92.5 ppm/V^2 | 37.6 ppm/V^2 | 83.7 ppm/V^2 | extracted |
| input tracking delay d1 / d2 | fit plus two standard errors | 0.50 ns/V / -0.54 ns/V^2 | -3.19 ns/V / 2.07 ns/V^2 | 0.39 ns/V / 0.39 ns/V^2 | extracted |
| OTA1 noise in band, input-referred | 1/f + sampled white, folded (estimate) | 6.52e-11 V^2 | 4.90e-11 V^2 | 8.65e-11 V^2 | schematic OTA1 |
| kT/C of Cs1 in band | 4 kT/(Cs1 OSR) | 1.24e-10 V^2 | 8.51e-11 V^2 | 1.67e-10 V^2 | extracted |
| comparator offset in the model | \|mean\| + 3 sigma of ten search samples, with the mean's sign | -729 mV (sigma 233) | -789 mV (sigma 252) | -699 mV (sigma 224) | schematic |
| comparator hysteresis in the model | ramp deck, no mismatch | 2.09 mV | 2.14 mV | 2.07 mV | schematic |
| OTA1 clip level, differential | gain down to 10% of its peak | 0.98 V | 0.99 V | 0.97 V | schematic |
| OTA2 clip level, differential | gain down to 10% of its peak | 1.17 V | 1.14 V | 1.14 V | schematic |
| rms of V1 moved by the errors | -3 dBFS, 20 kHz, errors against none | 0.51 % | 0.13 % | 0.42 % | model |

### Blocks on their own decks (BL-2 and SW-2)

BL-2 is `make blocks` and SW-2 `make sweeps` on commit 0065f1b (schematic decks; OTA1's
noise from its own .noise deck). Since then the clock generator, the quantizer and OTA1
have changed in their comments only, and the bias's poly resistors went to the kit's
1.41 um width at the same resistances (VCMO and VCMI moved by under 0.02 mV, run LS-3).

| block | quantity | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| clock generator | P1 to P2 / P2 to P1 non-overlap gap | 1.96 / 2.47 ns | 2.99 / 4.07 ns | 1.51 / 1.88 ns |
| clock generator | P1 to P1D delay | 1.37 ns | 1.88 ns | 1.10 ns |
| clock generator | supply current | 11.5 uA | 9.3 uA | 17.3 uA |
| quantizer | summer gain of X; weights of V1, V2 against X | 0.0467; 10.00, 10.00 | 0.0468; 10.00, 10.00 | 0.0466; 10.00, 10.00 |
| quantizer | comparator and latch, PC to YOUT, 1 mV input | 1.05 ns | 2.06 ns | 0.86 ns |
| quantizer | kickback on the summer node | 2.3 mV | 2.1 mV | 3.9 mV |
| quantizer | DP/DN low before the next P1D | 3.0 ns | 4.6 ns | 2.3 ns |
| quantizer | VCMO step at the summer's reset | 0.70 mV | 0.15 mV | 1.60 mV |
| bias | VCMO, VCMI | 0.800, 0.550 V | 0.800, 0.550 V | 0.800, 0.550 V |
| bias | power of the bias block | 73 uW | 65 uW | 82 uW |
| OTA1 noise, 78 Hz to 20 kHz | input-referred; flicker share | 4.06e-11 V^2 (6.4 uV rms); 93% | - | 4.34e-11 V^2 (6.6 uV rms); 91% |

Power at ss_cold and ff_hot is printed by the tone bench beside the row, which is judged at
tt alone. The model's SNDR is the worst of 22 records (11 tones, two phases each, 2^16
samples, Blackman-Harris); the ideal loop's own worst is its SQNR at 6484 Hz, whose third
harmonic lands at the band edge. The shares are each error's added in-band power at the
worst tone (the model with that error alone, against the loop with none) over eight
phases, as a share of the whole model's; a share can be negative where an error dithers
the loop's own tones. OTA1's noise in the model is an estimate from .noise (ngspice has no
periodic noise analysis): its 1/f and in-band white parts, and its white density sampled
through the settling bandwidth 1/(4 tau) and folded into the band.

## Records outside CI

Records of commit 8b56282's circuit, with the first integrator alone drawn, unless the run
is CR-3 or QX-1, which ran on the drawn modulator of commit fd55a68 (the design notes,
"Records outside CI" and "The other leaves drawn", give each run with its command and its
other figures).

| quantity | condition | value | netlist | run |
|---|---|---|---|---|
| SNDR and H3, -3 dBFS at 6.25 kHz, 4096 cycles | tt / ss_cold / ff_hot | 82.7 / 83.6 / 80.9 dB, -83.0 / -84.4 / -81.2 dBc | extracted | LR-6 |
| the same, ideal loop fed the same input | tt / ss_cold / ff_hot | 83.4 / 83.8 / 87.0 dB, -83.8 / -84.1 / -87.5 dBc | ideal loop | LR-6 |
| the same, model of the simulated circuit | tt / ss_cold / ff_hot | 83.1 / 86.2 / 83.2 dB, -83.7 / -86.7 / -84.0 dBc | model | LR-6 |
| supply ripple, 50 mV at 8.75 kHz | the same record at tt: SNDR, H3; the ripple's bin | 82.6 dB, -82.7 dBc; the ripple's bin at -120.5 dBc, among the other noise bins | extracted | RR-3 |
| comparator offset at X, ramp deck | 30 mismatch samples, tt / ss_cold | sigma 135 / 149 mV | schematic | MM-2 |
| comparator offset at X, search deck | 30 mismatch samples, tt / ss_cold / ff_hot | sigma 172 / 186 / 165 mV; worst -541 mV (ss_cold, sample 5) | schematic | MM-2 |
| comparator hysteresis at X | 30 mismatch samples, tt / ss_cold | not resolved: within the ramp's 4 mV step | schematic | MM-1 (the same quantizer) |
| OTA1 input-referred offset | 30 mismatch samples, tt | sigma 1.16 mV | extracted | MM-2 |
| DC error of the modulator | xin = 0, input CM 0.9 V, 10 mismatch samples, tt | sigma 1.20 mV, -2.04 to +1.48 mV | extracted | MD-2 |
| start-up, reference and bias 3 us after the supply | cycles from the supply's ramp, tt / ss_cold / ff_hot | 41 / 43 / 40 | extracted | SL-2 |
| corner crossings | ss at 1.62 V and -40 C with low R and C; ff at 1.62 V and 85 C with high and with low R and C | every block works; every row met | extracted | CR-2 |
| corner crossings, every leaf drawn | the same three crossings, each block's shortest bench | every block works; OTA1's gain and margin and OTA2's margin met; DAC-step extremes 0.558 to 1.020 V | extracted | CR-3 |
| comparator offset at X, search deck, drawn quantizer | no mismatch, tt / ss_cold / ff_hot; 30 mismatch samples, tt | +1.5 mV at each corner; -621 to +425 mV, two searches beyond the deck's reach | extracted quantizer | QX-1 |

## Typical curves

![SNDR against tone frequency at -3 dBFS, the model at each corner and the ideal loop](plots/sndr_tone.png)

![SNDR against input level at 1016 Hz, the model at each corner](plots/sndr_amplitude.png)

![Spectra of the model at the worst corner: -3 dBFS at 1016 Hz and at the worst tone](plots/spectrum.png)

(tools/plot_model.py on the model runs of PL-1. 1016 Hz is the coherent bin nearest the
997 Hz audio test tone in 2^16 samples.)

![The decimator's words at 40 kS/s for a -3 dBFS tone at 996 Hz: the model's bitstream at the worst corner through the decimator's bit-exact reference](plots/words.png)

(tools/plot_model.py on PL-1's model parameters, by 128; the words' SNDR in every mode at
seven tones and three corners is in "Decimator".)

![Overload: 1.2 FS held for 0.8 ms between two stretches of a 0.5 FS sine, with the bitstream after a sinc^3 average and the first integrator's output, model at the worst corner](plots/overload.png)

(tools/plot_model.py, PL-1's model parameters. V1 rests at its clip level while the input
is over full scale, and stays within 1.25 times its swing before the overload from 18 clock
cycles (3.5 us) after the input returns.)

![One period of the -3 dBFS 20 kHz tone at tt: input, bitstream after a short sinc^2 filter, and the sampled first-integrator output](plots/tone_tt.png)

(tools/plot_tone.py on the tt tone run of CI-8, extracted first integrator.)

![OTA1 supply rejection against frequency in its integrator at tt, nominal sample](plots/psrr_tt.png)

(tools/plot_curves.py on PL-1's `signoff sim ... psrr --corner tt --samples 0` run; the
row's worst mismatch sample is in the table above.)

![Start-up from a supply ramp at tt: supply, both OTA output common modes against VCMO, and the bitstream](plots/startup_tt.png)

(tools/plot_curves.py on PL-1's startup run at tt.)

![The drawn first integrator: capacitor array on top, OTA1 and its switches, the resonator, the CMFB, the DAC resistors](plots/hosta_int1_layout.png)

(layout/hosta_int1.py, as `make layout` draws it; 213.4 x 426.3 um, 90,975 um^2.)

![The drawn second integrator: the Cs2 and Ci2 array in a ring of dummies, OTA2 with its pair interdigitated and its sinks in common centroid, the switches and the CMFB](plots/hosta_int2_layout.png)

(layout/hosta_int2.py; 30,187 um^2 by `signoff run signoff/int2.toml`, run DR-2.)

![The drawn quantizer: the summer's 42 units in a ring of dummies, the StrongARM with its pair in common centroid, the SR latch and the DAC-select drivers](plots/hosta_quant_layout.png)

(layout/hosta_quant.py; 21,037 um^2 by `signoff run signoff/quant.toml`, run DR-3.)

![The drawn clock generator: the P1 path, the inputs and PC, the P2 path, each stage an nfet under a pfet on one poly line](plots/hosta_clkgen_layout.png)

(layout/hosta_clkgen.py; 1,830 um^2 by `signoff run signoff/clkgen.toml`, run DR-4.)

![The drawn bias: the IBIAS mirror, the replicas, the VCM divider's 20 poly units with dummies and the VCMO and VCMI decoupling](plots/hosta_bias_layout.png)

(layout/hosta_bias.py; 24,506 um^2 by `signoff run signoff/bias.toml`, run DR-5.)

## Decimator

rtl/hosta_sinc3.sv takes the bit as 0 or 1, integrates it in three 25-bit registers at
5.12 MHz in modular arithmetic, and differentiates in three combs at the word rate. The
mode input selects the decimation ratio R of 64, 128 or 256, for words at 80, 40 or
20 kS/s. The DC gain is R^3, so the filter's result has 3 log2(R) + 1 bits (19, 22 or 25).
It is aligned to the top of the 25-bit word_out and offset by half of full scale, so the
word is a two's-complement number from -2^23 (all zeros) to +2^23 (all ones) in every
mode, and the bits below the mode's width read 0.

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | 5.12 MHz, the modulator's clock |
| rst_n | in | 1 | synchronous reset, active low |
| mode | in | 2 | decimation ratio (table below), sampled on every rising edge of clk |
| bit_in | in | 1 | the modulator's bit, 1 = +FS |
| word_out | out | 25 | two's complement, full scale +-2^23 in every mode, held between strobes |
| word_valid | out | 1 | high for one clock cycle every R |

| mode | ratio R | word rate | bits of the result | the result in word_out | low bits at 0 |
|---|---|---|---|---|---|
| 00 | 128 | 40 kS/s | 22 | [24:3] | [2:0] |
| 01 | 64 | 80 kS/s | 19 | [24:6] | [5:0] |
| 10 | 256 | 20 kS/s | 25 | [24:0] | none |
| 11 | 128 | 40 kS/s | 22 | [24:3] | [2:0] |

Code 11 is unused and reads as 00. Count cycle 0 as the first rising edge of clk with rst_n
high. The word is latched at cycle n = R m + R - 1 and covers the bits up to cycle n - 3
(the integrators are registers); word_valid is high in the cycle after. The first three
words after reset are the filter's partial responses to a zero history (the third lacks
only its oldest tap, of weight 1).

A mode change restarts the decimation. The rising edge of clk that first samples a mode of
another ratio clears the decimator as a synchronous reset does and takes the new ratio, so
the bit sampled at that edge is lost, the next edge is cycle 0 of the new mode, and the
words that follow are exactly those after a reset. A word of the old mode that was not yet
latched is dropped, and word_valid stays low until the first word of the new mode, R
cycles after the change. A change between 00 and 11 restarts nothing. Set mode while rst_n
is low and hold it through the last edge of the reset.

The sndr row's 80 dB is the bitstream's: the SNDR in 20 kHz of the modulator's bit before
any decimation. By 128 the words come at twice the band's width, so the sinc3 response is
the only filter ahead of the rate's fall. It droops by 0.43 dB at 4 kHz, 2.7 dB at 10 kHz
and 11.8 dB at 20 kHz, and the modulator's shaped noise between 20 and 60 kHz, which rises
toward the band edge, folds into the band. The words' SNDR therefore falls toward the top
of the band (table below). A sensor path below a few kHz can use these words as they are,
and mode 10 (by 256) serves a path that needs 10 kHz or less.

A following half-band filter that decimates by 2 must be paired with mode 01 (by 64), which
gives 40 kS/s after the filter. The sinc3 by 64 droops by only 2.2 dB at 18 kHz, and its
80 kS/s words keep the shaped noise of 20 to 40 kHz apart from the band instead of folding
it, so the half-band filter can remove that noise before it halves the rate. Its passband
must reach 18 kHz (with the droop corrected there) and its stopband start at 22 kHz, deep
enough to hold the shaped noise under the in-band noise.

The decimator's words: SNDR of the words for a -3 dBFS tone at the coherent bin nearest
each frequency in 2^18 modulator cycles (4096, 2048 and 1024 words by 64, 128 and 256), the
model's bitstream at each corner through the decimator's bit-exact reference (run DM-1).
Each cell gives tt / ss_cold / ff_hot. By 64, the SNDR in 20 kHz is what a half-band filter
can keep, and the SNDR in the whole 40 kHz Nyquist band shows the shaped noise of 20 to
40 kHz that the words still carry. By 256, the band is its 10 kHz Nyquist band, and higher
tones do not fit. The bitstream's own SNDR at the same corners is in "Conversion".

| tone | by 64, in 20 kHz | by 64, in 40 kHz | by 128, in 20 kHz | by 256, in 10 kHz |
|---|---|---|---|---|
| 996 Hz | 84.9 / 82.9 / 85.0 dB | 76.4 / 76.6 / 76.5 dB | 85.7 / 83.4 / 86.2 dB | 87.3 / 84.5 / 87.8 dB |
| 2402 Hz | 86.0 / 83.5 / 85.8 dB | 76.9 / 76.9 / 76.7 dB | 87.2 / 84.5 / 86.9 dB | 89.7 / 87.4 / 89.5 dB |
| 4004 Hz | 86.8 / 85.8 / 86.5 dB | 76.8 / 77.5 / 77.4 dB | 87.6 / 87.1 / 87.6 dB | 89.0 / 89.1 / 89.0 dB |
| 6270 Hz | 84.5 / 86.1 / 83.9 dB | 76.9 / 76.7 / 76.9 dB | 86.7 / 86.9 / 86.3 dB | 86.5 / 86.4 / 86.2 dB |
| 9902 Hz | 86.5 / 86.8 / 86.2 dB | 75.0 / 75.3 / 74.6 dB | 85.5 / 85.8 / 85.5 dB | 79.1 / 79.5 / 79.3 dB |
| 14004 Hz | 85.8 / 85.5 / 85.3 dB | 74.5 / 74.3 / 73.5 dB | 82.8 / 82.5 / 82.4 dB | - |
| 18809 Hz | 84.8 / 85.1 / 84.3 dB | 74.0 / 74.8 / 74.4 dB | 77.9 / 78.1 / 77.6 dB | - |

By 64 the words keep 82.9 dB or more in 20 kHz at every tone and corner, while the whole
Nyquist band holds 73.5 to 77.5 dB, so the half-band filter is needed. By 128 the words keep
82 dB or more up to 14 kHz, and at 18.8 kHz the folded noise leaves 77.6 to 78.1 dB, under
the bitstream's 80 dB. By 256 the words read 84.5 dB or more up to 6.3 kHz, and 79.1 to
79.5 dB at 9.9 kHz, where the sinc3 droops by 11.5 dB.

| quantity | condition | value | run |
|---|---|---|---|
| words differing from the bit-exact reference | every mode and every change between them, random, all-ones and all-zeros held, 0101, model bitstreams up to +-0.95 FS | 0 of 1500 | DM-1 (decim_bench) |
| unknown output bits after reset and mode changes | unknown inputs before reset, then each code in turn | 0 | DM-1 (decim_reset) |
| detailed-route violations | ORFS on sky130_fd_sc_hd | 0 | DM-1 (decim_flow) |
| worst setup / hold slack, ss_100C_1v60 | 5.12 MHz, 5% derate | 151.6 / 0.81 ns | DM-1 (decim_flow) |
| worst setup / hold slack, ff_n40C_1v95 | 5.12 MHz, 5% derate | 154.5 / 0.23 ns | DM-1 (decim_flow) |
| cells after synthesis | 186 flip-flops | 1563 cells, 12,215 um^2 | DM-1 (decim_flow) |
| placed design | | 13,339 um^2 at 68% utilization, die 144.7 x 144.7 um | DM-1 (decim_flow) |

The timing constraints give a fifth of the period to the input and output paths outside the
block (mode among the inputs), 0.5 ns of setup and 0.05 ns of hold uncertainty, and a 5%
derate on every path.

## Integration notes

- Drive INP and INN from a source that settles within the 90 ns sampling phase into 1 pF a
  side; the benches use 50 ohm and 10 pF. Keep the input common mode within 0.8 to 1.0 V.
  Cs1 carries any departure from 0.9 V onto OTA1's input common mode (about VCMI + 0.9 V
  less the input's), and at ss_cold an input common mode of 0.8 V lowers the worst-sample
  supply rejection from 52.3 dB at 0.9 V (PS-1) to 48.0 dB (CI-8; table "Input common
  mode").
- VREFP and VREFN carry the DAC's charge every cycle; the benches feed them through 10 ohm.
  Any reference noise in band reaches the output one for one.
- Full scale is VREFP - VREFN. The SNDR peaks near -4 dBFS and falls above -2 dBFS, where
  the one-bit loop nears overload; past full scale the first integrator rests at its clip
  level and recovers within 18 cycles of the input coming back (model, PL-1's parameters;
  the amplitude and overload curves).
- The comparator's offset is untrimmed (sigma 172 mV at X over 30 samples at tt, run MM-2,
  schematic); the loop takes it up in the second integrator's state, and the model, which
  carries |mean| + 3 sigma of ten samples at each corner, still meets the SNDR row. OTA1's
  offset (sigma 1.16 mV, MM-2, extracted) reaches the output as a DC offset (MD-2).
- Clock the decimator from the modulator's CLK and take YOUT into bit_in on its rising
  edge. YOUT changes within a few nanoseconds of CLK's fall (P1D falls 1.1 to 1.9 ns after
  P1, the comparator and latch take up to 2.1 ns; BL-2, schematic), half a period before.
- Keep the supply's in-band ripple low: OTA1's rejection of differential supply ripple is
  given at 100 kHz in the table, and a 50 mV ripple at 8.75 kHz on the supply did not show
  in the bitstream of the circuit as built at tt (run RR-3: the ripple's bin at -120.5 dBc,
  the SNDR within 0.1 dB of the record without ripple). No other ripple frequency, amplitude
  or corner was run.
