# Hosta datasheet (first integrator drawn and extracted)

Hosta is a 20 kHz audio and sensor ADC front end for SKY130 (sky130A): a fully differential
second-order input-feedforward switched-capacitor delta-sigma modulator with a one-bit
quantizer at 5.12 MHz (OSR 128). The sinc3 decimator that follows it is not built yet.

State of this issue of the datasheet: the first integrator (hosta_int1 with OTA1) is drawn
and every figure marked "extracted" simulates its extraction, with the other blocks as
transistor schematics with estimated wire loads. Only `SIGNOFF PASS` from the project's
sign-off command is signed off: the drawn first integrator's configuration ends `SIGNOFF
PASS`, and the whole modulator's ends `SIGNOFF OPEN` (the open items stand in the project's
pending list).

Runs named here: **CI-3**, `.ci/run` on a clean clone of commit 3824942 (2026-12-24), whose
sign-off gives every figure of the performance table; **BL-2** (`make blocks`) and **SW-2**
(`make sweeps`) on commit 0065f1b, the same circuit; **MM-1**, **MD-1**, **SL-1**, **CR-1**,
**LR-2**, **LR-3**, **RR-1**, records outside CI on the same circuit (the project's design notes,
"Records outside CI").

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

## Performance (CI-3, extracted first integrator)

| quantity | condition | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| gain error, -3 dBFS 20 kHz tone (Hann fit) | one period, 256 cycles | 0.0144 dB | 0.0113 dB | 0.0128 dB | 0.1 dB |
| first-integrator swing, sampled | -3 dBFS tone | 31.3% | 29.6% | 31.7% | 50% of VREF |
| OTA1 outputs, continuous extremes | -3 dBFS tone | 0.623..0.985 V | 0.629..1.064 V | 0.602..0.989 V | 0.35..1.25 V (project rows) |
| bitstream density error | DC -0.5, 0, +0.5 FS, 256 cycles | 0.78%, 0.78%, 0% | 0% | 0% | 2% of FS |
| DC offset at the output, from the density | DC 0 | 0.59 mV | 0.52 mV | 1.23 mV | - |
| power, supply and bias current | -3 dBFS tone | 1.309 mW | 1.133 mW | 1.487 mW | 2 mW at tt |
| OTA1 DC gain | in its integrator | 67.1 dB | 66.9 dB | 66.7 dB | 60 dB |
| OTA1 phase margin | in its integrator | 74.2 deg | 73.6 deg | 74.8 deg | 55 deg |
| OTA1 PSRR at 100 kHz | worst of 30 mismatch samples | 56.6 dB | - | - | 40 dB |
| OTA2 phase margin | in its integrator | 76.2 deg | 81.1 deg | 75.0 deg | 55 deg |
| start-up from a supply ramp | cycles | 28 | 30 | 27 | 64 |
| output common-mode error | last 64 cycles | 3.3 mV | 6.7 mV | 7.7 mV | 50 mV |
| op common-mode error | no mismatch; worst of 30 mismatch samples at ss_cold | 7.5 mV | 10.8 mV; 14.3 mV | 13.0 mV | 50 mV (project row) |
| comparator offset at X | 10 mismatch samples | -289.6 to +206.5 mV | - | - | +-1000 mV (project row) |
| charge-transfer cubic, in band | 44 points, standard error 150 to 200 | 100 ppm/V^2 | 373 ppm/V^2 | 48 ppm/V^2 | 250 ppm/V^2 (project row; open at ss_cold) |

Power at ss_cold and ff_hot is printed by the tone bench beside the row, which is judged at
tt alone. PSRR is a mismatch figure, run at tt as its row asks. The README's results table
gives each row's worst corner and range. A density error of 0.78% is two bits in the 256
cycles of the record.

Records outside CI on the same circuit:

| quantity | condition | value | netlist | run |
|---|---|---|---|---|
| comparator offset at X | 30 mismatch samples, tt / ss_cold | sigma 135 / 149 mV, worst +334.7 / +370.3 mV | schematic | MM-1 |
| comparator hysteresis at X | the same | not resolved: within the ramp's 4 mV step | schematic | MM-1 |
| OTA1 input-referred offset | 30 mismatch samples, tt | sigma 1.25 mV, -2.29 to +3.57 mV | extracted | MM-1 |
| DC error of the modulator | xin = 0, 10 mismatch samples, tt | sigma 1.33 mV, -1.05 to +3.73 mV | extracted | MD-1 |
| start-up, reference and bias 3 us after the supply | cycles from the supply's ramp, tt / ss_cold / ff_hot | 43 / 45 / 41 | extracted | SL-1 |
| SNDR and H3, -3 dBFS at 6.25 kHz, 4096 cycles | schematic, tt | 81.9 dB, -82.2 dBc (ideal loop 83.4 dB, -83.6 dBc) | schematic | LR-2 |
| SNDR and H3, the same record | extracted first integrator, tt | 86.0 dB, -87.3 dBc (ideal loop 83.4 dB, -83.8 dBc) | extracted | LR-3 |
| supply ripple, 50 mV at 8.75 kHz | the same record; the ripple's bin | -100.9 dBc, under that bin's noise without ripple | schematic | RR-1 |
| corner crossings | 1.62 V at ss and ff, low and high R and C | every block works; every row met except the charge-transfer cubic | extracted | CR-1 |

Not characterised yet: SNDR at each corner (the model that gives it is not built) and the
decimator.

![The drawn first integrator: capacitor array on top, OTA1 and its switches, the resonator, the CMFB, the DAC resistors](plots/hosta_int1_layout.png)

(layout/hosta_int1.py, as `make layout` draws it; 209 x 422 um, 93,518 um^2 in CI-3's LVS.)

![One period of the -3 dBFS tone at tt: input, bitstream after a short sinc^2 filter, and the sampled first-integrator output](plots/tone_tt.png)

(tools/plot_tone.py on the tt tone run of CI-3, extracted first integrator, as `make tone`
draws it; the filter's first and last few cycles show its own transient.)

## Blocks (BL-2, schematic; OTA1 rows SW-2, extracted first integrator)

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
| OTA1 step bench, 1.0 V step from zero | slewing; time constant; time constants in P2; residue of the step | 0 ns; 14.9 ns; 5.6; 0.38% | 0 ns; 18.0 ns; 4.6; 0.97% | 0 ns; 12.1 ns; 6.9; 0.10% |
| OTA1 noise, 78 Hz to 20 kHz | input-referred; flicker share | 4.06e-11 V^2 (6.4 uV rms); 93% | - | 4.34e-11 V^2 (6.6 uV rms); 91% |
