# kiebiquadfilter datasheet

kiebiquadfilter is a 1 MHz universal voltage-mode biquad for the anti-alias stage of a sensor readout
chip on SKY130 (sky130A). Two DVCCs and a DDCC drive grounded res_high_po resistors from their X ports
and load two grounded cap_mim_m3_1 capacitors from their Z ports. The routing of three high-impedance
inputs chooses lowpass, bandpass, highpass, notch or allpass, and the pin q5 sets Q to 0.707 or 5. The
filter needs no clock and no trim, and its bias comes from one 10 uA reference current.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin1, vin2, vin3 | input | signal inputs, 0.9 V common mode, gate loads of about 17 fF each |
| vout | output | filter output, drives 2 pF and 50 kOhm |
| vcm | input | common-mode reference, 0.9 V, buffered on chip to vref |
| q5 | input | CMOS level, low: Q 0.707, high: Q 5 |
| ibias | input | bias current, 10 uA into the pin |
| vdd, vss | supply | 1.62 to 1.98 V |

## Modes

An unused input must be tied to vcm through the same source impedance as the signal (1 kOhm in every
testbench), so that all three inputs see the same offset and noise.

| Mode | Signal on | Passband gain | q5 |
|---|---|---|---|
| Lowpass | vin1 | -R4/R3 (-1 with q5 low) | low or high |
| Bandpass | vin2 | -1 at f0 | low or high |
| Highpass | vin1 and vin3 | R4/R3 | low or high |
| Notch | vin3 | R4/R3 | low or high |
| Allpass | vin2 and vin3 | 1 | low |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Input common mode (vcm) | | 0.9 | | V |
| Bias current into ibias | | 10 | | uA |
| Load on vout | | 2 pF parallel 50 kOhm | | |
| Source impedance of each input | | 1 | | kOhm |

## Key parameters

The table is written by `make datasheet` from the last `signoff run signoff/biquad.toml`. The corners
are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 85 C, res and cap
low). Every row but model_f0 comes from the filter with the bias, CC1, CC3 and both buffers on their
schematics and the core from its extracted layout. model_f0 compares the conveyor model's filter with
that transistor filter. f0 is untrimmed and follows the passives, so the stretch row of +-15% is not
met. Crossings of the ranges beyond these corners are recorded in `doc/crossings.txt`.

<!-- key parameters: written by make datasheet -->
| Row | Parameter | Min | Typ | Max | Unit | Corners | Source |
|---|---|---|---|---|---|---|---|
| lp_f0 | Lowpass f0 at Q 0.707, untrimmed, DDCC core extracted once drawn | 0.7679 | 0.9398 | 1.183 | MHz | tt, slow, fast | schematic, core extracted |
| lp_f0_15pct | Lowpass f0 within 1 MHz +-15%, untrimmed (stretch) | 0.7679 | 0.9398 | 1.183 | MHz | tt, slow, fast | schematic, core extracted |
| bp_q | Bandpass Q set to 5, untrimmed, DDCC core extracted once drawn | 4.977 | 4.977 | 5.043 |  | tt, slow, fast | schematic, core extracted |
| lp_mismatch | Share of 40 mismatch samples at slow, 1.62 V, whose lowpass DC gain is within 0 dB +-0.5 dB and Q within 0.7071 +-15% |  | 1 |  |  | slow, mean of 40 samples | schematic, core extracted |
| thd | THD, 0.3 Vpp around 0.9 V at 100 kHz, lowpass mode | -55.55 | -51.28 | -48.89 | dBc | tt, slow, fast | schematic, core extracted |
| thd_56 | THD, 0.3 Vpp at 100 kHz, lowpass mode (stretch) | -55.55 | -51.28 | -48.89 | dBc | tt, slow, fast | schematic, core extracted |
| notch_depth | Notch depth at the lowpass f0 of the same run, DDCC core extracted once drawn | 35.54 | 35.54 | 38.9 | dB | tt, slow, fast | schematic, core extracted |
| noise | Output noise 1 kHz to 1 MHz, lowpass mode at Q 0.707, estimated from .noise |  | 131.5 |  | uVrms | tt | schematic, core extracted |
| power | Power from the supply and the reference current, at rest after a supply ramp |  | 1.342 |  | mW | tt | schematic, core extracted |
| modes_typical | Whole filter on transistors: modes of five (lowpass, bandpass, highpass, notch, allpass) whose response has its shape, typical |  | 5 |  |  | tt | schematic, core extracted |
| modes_corners | Whole filter on transistors: modes of five whose response has its shape, every corner | 5 | 5 | 5 |  | tt, slow, fast | schematic, core extracted |
| stability | Least phase margin over the feedback amplifiers (three conveyor followers, two buffers) in their places | 52.42 | 60.37 | 69.44 | deg | tt, slow, fast | schematic, core extracted |
| model_f0 | Verilog-A model against the transistors on lowpass f0, parameters from block runs at the same corner | 0.3546 | 0.6236 | 0.811 | % | tt, slow, fast | model against schematic, core extracted |
<!-- end of key parameters -->

## Bandpass input range

With q5 high the node v2 swings 7.07 times the input at f0, and the pairs of CC1 and CC3 see about 8
times it. `make bp-range` drives the bandpass at its own centre frequency at the slow corner with the
core extracted, and records THD at vout against the level at the source (`doc/bp_range.txt`, run on
2026-12-24).

| Input level | 20 | 40 | 70 | 100 | mVpp |
|---|---|---|---|---|---|
| THD | -51.3 | -43.5 | -33.9 | -29.8 | dBc |

The input range at Q 5 with THD at most -46 dBc is 20 mVpp, at a centre frequency of 0.763 MHz. The
second harmonic dominates. Signals that need a larger range must use q5 low.

## Conveyor model

`model/cc.va` is a Verilog-A model of one conveyor for OpenVAF. It carries the voltage tracking gain
of each Y input, the current gain from X to Z, the X resistance and inductance, a capacitance on X
whose current Z copies, the Z output conductance and capacitance, the Y input capacitances and the
follower's dominant pole, and each instance carries its own parameters. The bias block and both
buffers stay transistors in the model's filter. The `model` bench fits the parameters of CC1, CC2 and
CC3 from block runs at the corner in question, each conveyor with its own X load, and compares the
lowpass f0 of the filter built from them with that of the transistor filter.

| Corner | Transistor f0 | Model f0 | Error | Model bandpass Q |
|---|---|---|---|---|
| tt | 0.9398 MHz | 0.9456 MHz | 0.62% | 4.87 |
| slow | 0.7679 MHz | 0.7741 MHz | 0.81% | 5.02 |
| fast | 1.1828 MHz | 1.1870 MHz | 0.35% | 4.75 |

These figures are from `signoff sim signoff/biquad.toml model` at each corner on 2026-12-24. About
0.5% of each error is the core's extraction, since the model's filter carries the core's schematic.

## Yield

`make yield` draws the model's parameters and the passives from spreads measured in 200 seeded
mismatch runs at the slow corner and solves 10,000 samples of the lowpass and of the Q 5 bandpass
(`doc/yield.md`, seed 7, run on 2026-12-24). Every sample holds the lp_mismatch and bp_q criteria.
The nearest limit lies 4.1 sigma from the mean lowpass gain and 6.9 sigma from the mean bandpass Q.
The 40 transistor samples of the sign-off agree with the model's spread of gain and Q within 7%.

## Plots

Each plot is made by `make datasheet` from the runs' own output, with the core extracted.

![five modes](modes.png)

![bandpass at Q 5](bp.png)

![output noise density](noise.png)

![THD spectrum](thd.png)

![yield](yield.png)

![core layout](core_layout.png)
