# Hosta datasheet (first circuit, schematic level)

Hosta is a 20 kHz audio and sensor ADC front end for SKY130 (sky130A): a fully differential
second-order input-feedforward switched-capacitor delta-sigma modulator with a one-bit
quantizer at 5.12 MHz (OSR 128). The sinc3 decimator that follows it is not built yet.

State of this issue of the datasheet: every figure comes from transistor-level schematics
with estimated wire loads; nothing is drawn or extracted yet. Only `SIGNOFF PASS` from the
project's sign-off command is signed off, and today's sign-off ends `SIGNOFF OPEN` (the open
items stand in the project's pending list).

Runs named here: **SO-1**, `signoff run signoff/hosta.toml` on commit 623eb3c
(2026-12-23); **BL-1**, `make blocks` (each block's own deck through `signoff sim` at three
corners) on commit c590ae1; **SW-1**, `make sweeps` on commit 342cd78. The cells' devices
are the same in all three.

## Pins

| pin | direction | level |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the CPU; ground |
| INP, INN | analog in | CM 0.9 V, full scale +-1.0 V differential (VREFP - VREFN); driven by 50 ohm and 10 pF a side in the benches |
| VREFP, VREFN | reference in | 1.40 V / 0.40 V |
| CLK | clock in | 5.12 MHz, 50% duty, rail to rail |
| IBIAS | bias in | 10 uA into the pin |
| YOUT | digital out | one bit, high = +1; valid from the fall of P1D to the next; read during P2 |

## Operating conditions

Corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C),
ff_hot (ff, 1.98 V, 85 C, low R and C).

## Performance (SO-1, schematic)

| quantity | condition | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| gain error, -3 dBFS 20 kHz tone (Hann fit) | one period, 256 cycles | 0.0127 dB | 0.0088 dB | 0.0196 dB | 0.1 dB |
| first-integrator swing, sampled | -3 dBFS tone | 33.3% | 35.2% | 31.5% | 50% of VREF |
| OTA1 outputs, continuous extremes | -3 dBFS tone | 0.608..1.033 V | 0.594..1.103 V | 0.611..1.057 V | 0.35..1.25 V (range) |
| bitstream density error | DC -0.5, 0, +0.5 FS | 0% | 0% | 0% | 2% of FS |
| power, supply and bias current | -3 dBFS tone | 0.867 mW | 0.752 mW | 0.985 mW | 2 mW at tt |
| OTA1 DC gain | in its integrator | 66.4 dB | 65.4 dB | 66.7 dB | 60 dB |
| OTA1 phase margin | in its integrator | 81.5 deg | 80.6 deg | 80.3 deg | 55 deg |
| OTA1 PSRR at 100 kHz | worst of 30 mismatch samples | 53.0 dB | - | - | 40 dB |
| OTA2 phase margin | in its integrator | 76.1 deg | 80.6 deg | 75.6 deg | 55 deg |
| start-up from a supply ramp | cycles | 18 | 29 | 20 | 64 |
| output common-mode error | last 64 cycles | 21.4 mV | 33.9 mV | 32.9 mV | 50 mV |
| OTA1 outputs with X - Y = +-1.7 V steps from V1's sampled peak | extremes | 0.546..1.050 V | 0.571..1.058 V | 0.543..1.061 V | 0.35..1.25 V (project rows) |

Power at ss_cold and ff_hot is printed by the tone bench beside the row, which is judged at
tt alone. PSRR is a mismatch figure, run at tt as its row asks.

Not characterised yet: SNDR (the model that gives it is not built), the decimator, the
drawn and extracted first integrator.

![One period of the -3 dBFS tone at tt: input, bitstream after a short sinc^2 filter, and the sampled first-integrator output](plots/tone_tt.png)

(`make tone`, commit c590ae1; the filter's first and last few cycles show its own
transient.)

## Blocks (BL-1 and SW-1, schematic)

| block | quantity | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| clock generator | P1 to P2 / P2 to P1 non-overlap gap | 1.96 / 2.47 ns | 2.99 / 4.07 ns | 1.51 / 1.88 ns |
| clock generator | P1 to P1D delay | 1.37 ns | 1.88 ns | 1.10 ns |
| clock generator | supply current | 11.5 uA | 9.3 uA | 17.3 uA |
| quantizer | summer gain of X; weights of V1, V2 against X | 0.0467; 10.00, 10.00 | 0.0468; 10.00, 10.00 | 0.0466; 10.00, 10.00 |
| quantizer | comparator and latch, PC to YOUT, 1 mV input | 1.05 ns | 2.07 ns | 0.86 ns |
| quantizer | kickback on the summer node | 2.3 mV | 2.1 mV | 3.9 mV |
| quantizer | DP/DN low before the next P1D | 3.0 ns | 4.6 ns | 2.3 ns |
| quantizer | VCMO step at the summer's reset | 0.70 mV | 0.15 mV | 1.60 mV |
| bias | VCMO, VCMI | 0.800, 0.550 V | 0.800, 0.550 V | 0.800, 0.550 V |
| bias | power of the bias block | 73 uW | 65 uW | 82 uW |
| OTA1, largest DAC steps from V1's peak (SW-1) | slewing; step short by; residue after P2 | 6.3 ns; 0.16%; 1.9 mV | 4.4 ns; 0.71%; 1.8 mV | 7.3 ns; 0.14%; 2.0 mV |
| OTA1 noise, 78 Hz to 20 kHz (SW-1) | input-referred | 8.3e-11 V^2 | - | 9.0e-11 V^2 |
