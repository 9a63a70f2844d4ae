# Hosta datasheet

Hosta is a 20 kHz audio and sensor ADC for a microcontroller on SKY130 (sky130A). A fully
differential second-order input-feedforward switched-capacitor delta-sigma modulator with a
one-bit quantizer runs at 5.12 MHz (OSR 128), and a sinc3 decimator by 128 turns its
bitstream into 22-bit words at 40 kS/s. The input is summed passively at the quantizer, so
the integrators carry only quantization error and the first OTA keeps its headroom near
full scale.

The first integrator (hosta_int1 with OTA1) is drawn, and every figure marked "extracted"
simulates its extraction with the other blocks as transistor schematics with estimated wire
loads. "Schematic" means every block as a schematic, and "model" means the Python model of
the modulator's errors with its parameters from block simulations at the same corner. Only
`SIGNOFF PASS` from the project's sign-off command is signed off. The drawn first
integrator's configuration ends `SIGNOFF PASS`. The whole modulator's ends `SIGNOFF OPEN`,
because the charge-transfer cubic, a project row, is missed at ss_cold (the project's
pending list holds its attempts).

Runs named here:

- **SO-2**: `signoff run signoff/int1.toml` and `signoff run signoff/hosta.toml` on commit
  2d5262b, 8 cores, with one long record beside it. It gives every figure of the electrical
  characteristics and the decimator's.
- **LR-4**: `make long-record` on commit 2d5262b's circuit, and the other records outside CI
  (the design notes, "Records outside CI"), some of them on the circuit before the DAC
  resistors were cut to 6 kohm, as marked.

## Features

- 80 dB SNDR or better in 20 kHz at -3 dBFS over a set of tones across the band, at every
  corner of 1.62 to 1.98 V and -40 to 85 C (model with parameters from the extracted first
  integrator, SO-2)
- Input feedforward: the first integrator swings under 40% of the reference at -3 dBFS
  (extracted and model, SO-2)
- PMOS-input folded-cascode OTAs with switched-capacitor common-mode feedback, 50 dB or more
  of OTA1 supply rejection at 100 kHz over mismatch (extracted, SO-2)
- NTF zero pair in band from a capacitive resonator in the first integrator
- Modulator power under 1.5 mW at 1.8 V, typical (extracted, SO-2)
- Sinc3 decimator in synthesisable SystemVerilog, 22-bit two's-complement words, sky130_fd_sc_hd

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the CPU; ground |
| INP, INN | analog in | input X = INP - INN, common mode 0.9 V, full scale +-1.0 V differential (VREFP - VREFN) |
| VREFP, VREFN | reference in | 1.40 V and 0.40 V |
| CLK | clock in | 5.12 MHz, 50% duty, rail to rail |
| IBIAS | bias in | 10 uA into the pin |
| YOUT | digital out | the modulator's bit, high = +1, valid from the fall of P1D to the next, read during P2 |
| clk, rst_n | decimator in | the modulator's clock (its rising edge), synchronous active-low reset |
| bit_in | decimator in | YOUT, sampled on the rising edge of clk |
| word_out[21:0], word_valid | decimator out | the 22-bit word and its one-cycle strobe (see "Decimator") |

## Block pins

| cell | contents | pins |
|---|---|---|
| hosta_int1 | OTA1, Cs1 (1 pF a side, input and DAC), Ci1 (5 pF), resonator, bottom-plate switches, DAC switches with 6 kohm series resistors | VDD VSS INP INN VREFP VREFN VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB V1P V1N V2P V2N VBP VCP VCN VBN |
| hosta_int2 | OTA2, Cs2 (0.25 pF), Ci2 (0.5 pF), switches | VDD VSS V1P V1N VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB V2P V2N VBP VCP VCN VBN |
| hosta_quant | passive summer (Cx 40 fF, C1 and C2 400 fF a side), StrongARM comparator, NAND SR latch, DAC select | VDD VSS INP INN V1P V1N V2P V2N VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB PC YOUT DP DPB DN DNB |
| hosta_clkgen | non-overlapping phases, delayed phases, comparator clock | VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PC |
| hosta_bias | cascode bias from IBIAS, VCMO (0.80 V) and VCMI (0.55 V) from a poly string between the references | VDD VSS IBIAS VREFP VREFN VCMO VCMI VBP VCP VCN VBN |
| hosta_mod | the modulator (the blocks above) | VDD VSS INP INN VREFP VREFN CLK IBIAS YOUT V1P V1N V2P V2N |
| hosta_sinc3 | the decimator | clk rst_n bit_in word_out[21:0] word_valid |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.80 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| clock | | 5.12 | | MHz |
| VREFP - VREFN (full scale) | | 1.00 | | V |
| VREFP, VREFN | | 1.40, 0.40 | | V |
| input common mode | | 0.90 | | V |
| input, differential | -1.0 | | +1.0 | V |
| input source, each side | | 50 ohm, 10 pF | | |
| IBIAS | | 10 | | uA |

The sign-off corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C)
and ff_hot (ff, 1.98 V, 85 C, low R and C).

## Electrical characteristics

Run SO-2. The sign-off's rows and limits are in the README ("Results"); the figures are
here.

### Conversion

| quantity | condition | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|
| SNDR in 20 kHz, worst of the tone set | -3 dBFS, 11 tones x 2 phases | 82.8 dB | 83.3 dB | 82.4 dB | model |
| worst tone |  | 6484 Hz | 1016 Hz | 6484 Hz | model |
| SNDR at the audio tone | -3 dBFS, 1016 Hz | 85.1 dB | 83.3 dB | 84.3 dB | model |
| ideal loop's SQNR, worst of the tone set | every error off | 83.0 dB | 83.0 dB | 83.0 dB | model |
| first-integrator swing, sampled peak | -3 dBFS, 20 kHz, 2^16 samples | 35.6 % | 37.3 % | 35.8 % | model |
| swing agreement, rms of sampled V1 | -3 dBFS, 20 kHz, one period | 2.1 % | 0.5 % | 4.1 % | model against extracted |
| gain error, -3 dBFS 20 kHz tone (Hann fit) | one period, 256 cycles | 0.0150 dB | 0.0064 dB | 0.0142 dB | extracted |
| first-integrator swing, sampled peak | -3 dBFS, 20 kHz, 256 cycles | 26.9 % | 36.4 % | 33.6 % | extracted |
| bitstream density error | DC -0.5 FS, 256 cycles | 0.78 % | 0.00 % | 0.00 % | extracted |
| bitstream density error | DC 0.0 FS, 256 cycles | 0.78 % | 0.00 % | 0.00 % | extracted |
| bitstream density error | DC 0.5 FS, 256 cycles | 0.00 % | 0.00 % | 0.00 % | extracted |
| DC offset from the density | DC 0 | 0.57 mV | 0.49 mV | 1.21 mV | extracted |
| power, supply and bias current | -3 dBFS tone | 1.309 mW | 1.133 mW | 1.487 mW | extracted |

### First integrator, OTAs and start-up

| quantity | condition | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|
| OTA1 DC gain | in its integrator | 67.1 dB | 66.9 dB | 66.7 dB | extracted |
| OTA1 phase margin | in its integrator | 76.3 deg | 75.3 deg | 75.3 deg | extracted |
| OTA1 PSRR at 100 kHz | worst of 30 mismatch samples | 57.5 dB (sample 24) | - | - | extracted |
| OTA2 phase margin | in its integrator | 76.2 deg | 81.1 deg | 75.0 deg | extracted |
| start-up from a supply ramp | cycles | 28 | 30 | 27 | extracted |
| output common-mode error | last 64 cycles | 3.5 mV | 6.8 mV | 7.6 mV | extracted |
| op common-mode error | no mismatch | 7.6 mV | 11.0 mV | 13.1 mV | extracted |
| op common-mode error | worst of 30 mismatch samples | - | 16.2 mV (sample 10) | - | extracted |
| OTA1 outputs, highest | -3 dBFS tone, continuous | 0.997 V | 1.073 V | 1.010 V | extracted |
| OTA1 outputs, lowest | -3 dBFS tone, continuous | 0.610 V | 0.565 V | 0.563 V | extracted |
| OTA1 outputs in 1.7 V DAC steps, highest | step bench | 1.007 V | 0.992 V | 1.015 V | extracted |
| OTA1 outputs in 1.7 V DAC steps, lowest | step bench | 0.555 V | 0.550 V | 0.550 V | extracted |
| charge-transfer cubic, in band | 44 points | 69 ppm/V^2 | 415 ppm/V^2 | 61 ppm/V^2 | extracted |
| its standard error |  | 157 ppm/V^2 | 191 ppm/V^2 | 211 ppm/V^2 | extracted |
| comparator offset at X | 10 mismatch samples | -289.6 to +206.5 mV | - | - | schematic |

### Model: each error's share of the in-band noise and distortion at the worst tone

| quantity | condition | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|
| quantization (every error off) | in-band power, 8 phases | 93 % | 77 % | 82 % | model |
| settling |  | -8 % | 11 % | 0 % | model |
| kT/C |  | 8 % | 13 % | 5 % | model |
| OTA1 noise (estimate) |  | 5 % | 5 % | -1 % | model |
| comparator offset and hysteresis |  | -17 % | 10 % | -1 % | model |
| finite OTA gain |  | -5 % | -3 % | -3 % | model |
| clipping |  | 0 % | 0 % | 0 % | model |

### Model parameters from the block decks

| quantity | condition | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|
| k1 from the netlist | Cs1/Ci1 | 0.2003 | 0.2002 | 0.2003 | extracted |
| resonator g from the netlist |  | 275 ppm | 289 ppm | 261 ppm | extracted |
| OTA2 DC gain | in its integrator | 67.1 dB | 66.8 dB | 66.7 dB | schematic |
| first-integrator settling, time constant | 0.3 V step | 9.6 ns | 11.7 ns | 7.8 ns | extracted |
| unsettled share of a 1.7 V step | end of P2 | 148 ppm | 624 ppm | 21 ppm | extracted |
| OTA1 noise in band, input-referred | 1/f + sampled white, folded (estimate) | 6.66e-11 V^2 | 5.00e-11 V^2 | 8.78e-11 V^2 | schematic OTA1 |
| kT/C of Cs1 in band | 4 kT/(Cs1 OSR) | 1.24e-10 V^2 | 8.51e-11 V^2 | 1.67e-10 V^2 | extracted |
| comparator offset in the model | nominal + 3 sigma (MM-1) | 447 mV | 447 mV | 447 mV | schematic |
| OTA1 clip level, differential | gain down to 10% of its peak | 0.98 V | 0.99 V | 0.97 V | schematic |
| OTA2 clip level, differential | gain down to 10% of its peak | 1.06 V | 1.05 V | 1.04 V | schematic |
| rms of V1 moved by the errors | -3 dBFS, 20 kHz, errors against none | 0.47 % | 0.25 % | 0.28 % | model |

### Blocks on their own decks (BL-2 and SW-2)

BL-2 is `make blocks` and SW-2 `make sweeps` on commit 0065f1b, whose clock generator,
quantizer, bias and OTA1 are the ones built (schematic decks; OTA1's noise from its own
.noise deck).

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

"10 kohm" marks a record of the circuit before the DAC resistors were cut to 6 kohm (commit
c293859's), which the design notes give with its run.

| quantity | condition | value | netlist | run |
|---|---|---|---|---|
| SNDR, H2, H3, -3 dBFS at 6.25 kHz, 4096 cycles | tt; the model and the ideal loop fed the same sampling instants | 83.2 dB, -100.2 dBc, -83.4 dBc (model 89.5 dB, -98.6 dBc, -94.5 dBc; ideal loop 83.4 dB, H3 -83.8 dBc) | extracted; model | LR-4 |
| comparator offset at X | 30 mismatch samples, tt / ss_cold | sigma 135 / 149 mV, worst +334.7 / +370.3 mV | schematic | MM-1 |
| comparator hysteresis at X | the same | not resolved: within the ramp's 4 mV step | schematic | MM-1 |
| OTA1 input-referred offset | 30 mismatch samples, tt | sigma 1.25 mV, -2.29 to +3.57 mV | extracted, 10 kohm | MM-1 |
| DC error of the modulator | xin = 0, 10 mismatch samples, tt | sigma 1.33 mV, -1.05 to +3.73 mV | extracted, 10 kohm | MD-1 |
| start-up, reference and bias 3 us after the supply | cycles from the supply's ramp, tt / ss_cold / ff_hot | 43 / 45 / 41 | extracted, 10 kohm | SL-1 |
| SNDR and H3, -3 dBFS at 6.25 kHz, 4096 cycles | tt | 86.0 dB, -87.3 dBc (ideal loop 83.4 dB, -83.8 dBc) | extracted, 10 kohm | LR-3 |
| supply ripple, 50 mV at 8.75 kHz | the same record on the schematic; the ripple's bin | -100.9 dBc, under that bin's noise without ripple | schematic, 10 kohm | RR-1 |
| corner crossings | 1.62 V at ss and ff, low and high R and C | every block works; every row met except the charge-transfer cubic | extracted, 10 kohm | CR-1 |
| SNDR of the decimator's words, -3 dBFS | model at the worst corner, 2048 words at 40 kS/s, at 996 / 4004 / 9902 / 18809 Hz | 84.9 / 87.7 / 85.6 / 77.3 dB (ff_hot) | model | SO-2, tools/plot_model.py |

## Typical curves

![SNDR against tone frequency at -3 dBFS, the model at each corner and the ideal loop](plots/sndr_tone.png)

![SNDR against input level at 1016 Hz, the model at each corner](plots/sndr_amplitude.png)

![Spectra of the model at the worst corner: -3 dBFS at 1016 Hz and at the worst tone](plots/spectrum.png)

(tools/plot_model.py on the model runs of SO-2. 1016 Hz is the coherent bin nearest the
997 Hz audio test tone in 2^16 samples.)

![The decimator's words at 40 kS/s for a -3 dBFS tone at 996 Hz: the model's bitstream at the worst corner through the decimator's bit-exact reference](plots/words.png)

(tools/plot_model.py on SO-2's model parameters; the words' SNDR at four tones is in the
records table.)

![Overload: 1.2 FS held for 0.8 ms between two stretches of a 0.5 FS sine, with the bitstream after a sinc^3 average and the first integrator's output, model at the worst corner](plots/overload.png)

(tools/plot_model.py, SO-2's model parameters. V1 rests at its clip level while the input
is over full scale, and stays within 1.25 times its swing before the overload from 20 clock
cycles (3.9 us) after the input returns.)

![One period of the -3 dBFS 20 kHz tone at tt: input, bitstream after a short sinc^2 filter, and the sampled first-integrator output](plots/tone_tt.png)

(tools/plot_tone.py on the tt tone run of SO-2, extracted first integrator.)

![OTA1 supply rejection against frequency in its integrator at tt, nominal sample](plots/psrr_tt.png)

(tools/plot_curves.py on a `signoff sim ... psrr --corner tt --samples 0` run of commit
2d5262b; the row's worst mismatch sample is in the table above.)

![Start-up from a supply ramp at tt: supply, both OTA output common modes against VCMO, and the bitstream](plots/startup_tt.png)

(tools/plot_curves.py on SO-2's startup run at tt.)

![The drawn first integrator: capacitor array on top, OTA1 and its switches, the resonator, the CMFB, the DAC resistors](plots/hosta_int1_layout.png)

(layout/hosta_int1.py, as `make layout` draws it; 209.2 x 421.7 um, 88,222 um^2.)

## Decimator

rtl/hosta_sinc3.sv takes the bit as 0 or 1, integrates it in three 22-bit registers at
5.12 MHz in modular arithmetic, and differentiates in three combs at 40 kHz. The DC gain is
128^3 = 2^21, and the word is the result minus 2^20, a 22-bit two's-complement number from
-2^20 (all zeros) to +2^20 (all ones).

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | 5.12 MHz, the modulator's clock |
| rst_n | in | 1 | synchronous reset, active low |
| bit_in | in | 1 | the modulator's bit, 1 = +FS |
| word_out | out | 22 | two's complement, held between strobes |
| word_valid | out | 1 | high for one clock cycle every 128 |

Count cycle 0 as the first rising edge of clk with rst_n high. The word is latched at
cycle n = 128 m + 127 and covers the bits up to cycle n - 3 (the integrators are
registers); word_valid is high in the cycle after. The first two words after reset are the
filter's partial responses to a zero history.

The words come at twice the band's width, so the sinc3 response is the only filter: it
falls by 0.43 dB at 4 kHz, 2.7 dB at 10 kHz and 11.8 dB at 20 kHz, and the modulator's
noise between 20 and 60 kHz folds into the band. A 20 kHz audio path needs a droop
compensator after it; a sensor path below a few kHz can use the words as they are.

| quantity | condition | value | run |
|---|---|---|---|
| words differing from the bit-exact reference | random, all-ones and all-zeros held, 0101, model bitstreams up to +-0.95 FS | 0 of 1368 | SO-2 (decim_bench) |
| unknown output bits after reset | unknown inputs before reset | 0 | SO-2 (decim_reset) |
| detailed-route violations | ORFS on sky130_fd_sc_hd | 0 | SO-2 (decim_flow) |
| worst setup / hold slack, ss_100C_1v60 | 5.12 MHz, 5% derate | 153.4 / 0.81 ns | SO-2 (decim_flow) |
| worst setup / hold slack, ff_n40C_1v95 | 5.12 MHz, 5% derate | 155.0 / 0.23 ns | SO-2 (decim_flow) |
| cells after synthesis | 162 flip-flops | 1286 cells, 10,294 um^2 | SO-2 (decim_flow) |
| placed design | | 11,332 um^2 at 68% utilization, die 133.0 x 133.0 um | SO-2 (decim_flow) |

The timing constraints give a fifth of the period to the input and output paths outside the
block, 0.5 ns of setup and 0.05 ns of hold uncertainty, and a 5% derate on every path.

## Integration notes

- Drive INP and INN from a source that settles within the 90 ns sampling phase into 1 pF a
  side; the benches use 50 ohm and 10 pF. The input common mode must stay at 0.9 V.
- VREFP and VREFN carry the DAC's charge every cycle; the benches feed them through 10 ohm.
  Any reference noise in band reaches the output one for one.
- Full scale is VREFP - VREFN. The SNDR peaks near -4 dBFS and falls above -2 dBFS, where
  the one-bit loop nears overload; past full scale the first integrator rests at its clip
  level and recovers within 20 cycles of the input coming back (model, SO-2's parameters;
  the amplitude and overload curves).
- The comparator's offset is untrimmed (sigma 149 mV at X, run MM-1, schematic); the loop
  takes it up in the second integrator's state, so it costs no SNDR and no DC offset. OTA1's
  offset (sigma 1.25 mV, MM-1, extracted with 10 kohm) reaches the output as a DC offset.
- Clock the decimator from the modulator's CLK and take YOUT into bit_in on its rising
  edge. YOUT changes within a few nanoseconds of CLK's fall (P1D falls 1.1 to 1.9 ns after
  P1, the comparator and latch take up to 2.1 ns; BL-2, schematic), half a period before.
- Keep the supply's in-band ripple low: OTA1's rejection of differential supply ripple is
  given at 100 kHz in the table, and a 50 mV ripple at 8.75 kHz did not show in the
  bitstream (run RR-1, schematic).
