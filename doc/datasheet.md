# kiebiquadfilter datasheet

kiebiquadfilter is a 1 MHz universal voltage-mode biquad for the anti-alias stage of a sensor readout
chip on SKY130 (sky130A). Two DVCCs and a DDCC drive grounded res_high_po resistors from their X ports
and load two grounded cap_mim_m3_1 capacitors from their Z ports. The routing of three high-impedance
inputs chooses lowpass, bandpass, highpass, notch or allpass, and the pin q5 sets Q to 0.707 or 5. The
filter needs no clock, and its bias comes from one 10 uA reference current. A 5-bit code on
trim[4:0] trims f0 in 32 steps with Q held, and en low powers the filter down.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin1, vin2, vin3 | input | signal inputs, 0.9 V common mode, each on a conveyor's y input (below), rated 0.3 Vpp in every mode but the allpass (0.18 Vpp), met at tt and not yet at slow and fast, see Input range |
| vout | output | filter output, drives 2 pF and 50 kOhm |
| vcm | input | common-mode reference, 0.9 V, buffered on chip to vref |
| q5 | input | CMOS level, low: Q 0.707, high: Q 5 |
| ibias | input | bias current, 10 uA into the pin, opened while en is low |
| trim[4:0] | input, CMOS | f0 trim code, 0 the highest f0, 10000 (16) untrimmed, see Trim |
| en | input, CMOS | high: the filter runs, low: power-down |
| vdd, vss | supply | 1.62 to 1.98 V |

Each signal input is the gate of a conveyor's input pair, so it loads the source with the capacitance
below and draws no DC current.

<!-- input capacitance: written by make datasheet -->
| Pin | Conveyor input | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| vin1 | CC1 y2 | 56.2 | 55.7 | 57.5 | fF |
| vin2 | CC2 y1 | 63.9 | 61.7 | 67.7 | fF |
| vin3 | CC3 y1, q5 low | 60.1 | 58.6 | 62.9 | fF |
| vin3 | CC3 y1, q5 high | 55.1 | 54.7 | 56.6 | fF |

Each figure is the y input capacitance that the `model` bench fits to the ddcc's extracted layout in the sign-off run of 2026-12-25 (`signoff run signoff/biquad.toml`, SIGNOFF OPEN), 54.7 to 67.7 fF in all.
<!-- end of input capacitance -->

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

`make datasheet` writes the table from the last `signoff run signoff/biquad.toml`, and the line that
heads it names the runs it was taken from, their date and their netlists. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high)
and fast (ff, 1.98 V, 85 C, res and cap low), and a row that the specification states at one corner
has its figure under that corner alone. The Source column names the netlist of each row. model_f0
compares the conveyor model's filter with the transistor filter. lp_f0 and every row but the trim
rows are taken at the untrimmed default code 16, where f0 follows the passives, so the stretch row of
+-15% is not met; trimmed_f0 gives f0 at the code that the trim search finds. Crossings of the ranges beyond these corners are
recorded in `doc/crossings.txt`.

<!-- key parameters: written by make datasheet -->
From the sign-off run of 2026-12-25 (`signoff run signoff/biquad.toml`, SIGNOFF OPEN), with core and ddcc from their extracted layout and bias, buffer and passives on their schematics.

| Row | Parameter | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| lp_f0 | Lowpass f0 at Q 0.707, untrimmed, DDCC core extracted once drawn | 0.938 | 0.7659 | 1.186 | MHz | schematic, core and ddcc extracted |
| lp_f0_15pct | Lowpass f0 within 1 MHz +-15%, untrimmed (stretch) | 0.938 | 0.7659 | 1.186 | MHz | schematic, core and ddcc extracted |
| bp_q | Bandpass Q set to 5, untrimmed, DDCC core extracted once drawn | 4.971 | 5 | 5.094 |  | schematic, core and ddcc extracted |
| lp_mismatch | Share of 40 mismatch samples at slow, 1.62 V, whose lowpass DC gain is within 0 dB +-0.5 dB and Q within 0.7071 +-15% |  | 1 (mean of 40 samples) |  |  | schematic, core and ddcc extracted |
| thd | THD, 0.3 Vpp around 0.9 V at 100 kHz, lowpass mode | -51.35 | -53.21 | -51.99 | dBc | schematic, core and ddcc extracted |
| thd_56 | THD, 0.3 Vpp at 100 kHz, lowpass mode (stretch) | -51.35 | -53.21 | -51.99 | dBc | schematic, core and ddcc extracted |
| notch_depth | Notch depth at the lowpass f0 of the same run, DDCC core extracted once drawn | 35.67 | 42.52 | 37.36 | dB | schematic, core and ddcc extracted |
| noise | Output noise 1 kHz to 1 MHz, lowpass mode at Q 0.707, estimated from .noise | 132.1 |  |  | uVrms | schematic, core and ddcc extracted |
| power | Power from the supply and the reference current, at rest after a supply ramp | 1.36 |  |  | mW | schematic, core and ddcc extracted |
| modes_typical | Whole filter on transistors: modes of five (lowpass, bandpass, highpass, notch, allpass) whose response has its shape, typical | 5 |  |  |  | schematic, core and ddcc extracted |
| modes_corners | Whole filter on transistors: modes of five whose response has its shape, every corner | 5 | 5 | 5 |  | schematic, core and ddcc extracted |
| stability | Least phase margin over the feedback amplifiers (three conveyor followers, two buffers) in their places | 57.61 | 70.37 | 45.96 | deg | schematic, core and ddcc extracted |
| model_f0 | Verilog-A model against the transistors on lowpass f0, parameters from block runs at the same corner | 2.031 | 1.715 | 2.309 | % | model against schematic, core and ddcc extracted |
| swing_thd | Worst THD of the five modes, each at its rated level (0.3 Vpp, the allpass 0.18 Vpp) at the lowpass f0 of the corner (the notch at 2 f0), q5 low | -47.87 | -44.3 | -39.14 | dBc | schematic, core and ddcc extracted |
| q5_glitch | Largest output excursion after a q5 edge, inputs quiet, worse of the two edges | 13.07 | 9.149 | 15.55 | mV | schematic, core and ddcc extracted |
| q5_settle | Time from a q5 edge until the output stays within 1 mV of its final value, inputs quiet, worse of the two edges | 0.03072 | 0.0474 | 0.2906 | us | schematic, core and ddcc extracted |
| trimmed_f0 | Lowpass f0 at the code that the trim search finds at the corner's own conditions | 1.005 | 0.9924 | 0.9921 | MHz | schematic, core and ddcc extracted |
| trim_step | Largest lowpass f0 step between neighbouring codes, over all 32 codes | 2.603 |  |  | % | schematic, core and ddcc extracted |
| trim_monotonic | Every lowpass f0 step between neighbouring codes in one direction (1: f0 falls at every code) | 1 |  |  |  | schematic, core and ddcc extracted |
| trim_q_lp | Largest deviation of the lowpass Q from 0.7071 at codes 0 and 31 | 3.766 | 4.13 | 4.277 | % | schematic, core and ddcc extracted |
| trim_q_bp | Largest deviation of the Q-5 bandpass Q from 5 at codes 0, 16 and 31 | 2.957 | 1.791 | 3.5 | % | schematic, core and ddcc extracted |
| trim_logic_failures | Failed checks of the trim decoder's testbench: every code with en high and low, en edges at several codes, no x or z, exactly one tap closed while en is high and none while it is low | 0 |  |  |  | configured |
| trim_flow_setup_slack | Worst setup slack of the routed trim decoder, 10 MHz virtual clock, slow and fast Liberty, 5% derate | 57.37 |  |  | ns | configured |
| trim_flow_hold_slack | Worst hold slack of the routed trim decoder, slow and fast Liberty (the fast one at 1.95 V, below the supply's 1.98 V), 5% derate | 0.5 |  |  | ns | configured |
| trim_flow_drc | KLayout DRC violations in the trim decoder's GDS (the flow's sky130hd deck) | 0 |  |  |  | configured |
| trim_flow_cells | Standard cells of the routed trim decoder, fill and tap cells aside, recorded with the flow's rows | 82 |  |  |  | configured |
| pd_current | Supply current with en low, the host's reference source on vdd counted, mean of the last 20 us of 180 us | 0.01094 |  |  | uA | schematic, core and ddcc extracted |
| pd_current_every_corner | Supply current with en low at every corner, against the typical corner's 1 uA | 0.01094 | 0.004088 | 0.5877 | uA | schematic, core and ddcc extracted |
| supply_current | Supply current with en high at rest after a supply ramp, ibias from an ideal source and not counted, at every corner; no bound, as the power row bounds it at tt | 745.3 | 763.9 | 740.1 | uA | schematic, core and ddcc extracted |
| wake_us | Time from en rising until vout stays within 1 mV of its final value, lowpass, q5 low, inputs at vcm | 11.71 | 16.58 | 7.52 | us | schematic, core and ddcc extracted |
| psrr_1k | Rejection from vdd to vout at 1 kHz, lowpass, inputs at vcm | 64.82 | 54.68 | 63.33 | dB | schematic, core and ddcc extracted |
| psrr_100k | Rejection from vdd to vout at 100 kHz, lowpass, inputs at vcm | 36.01 | 36.26 | 37.6 | dB | schematic, core and ddcc extracted |
| offset | vout less vcm, lowpass, inputs at vcm, nominal devices | 2.077 | -0.4919 | 3.68 | mV | schematic, core and ddcc extracted |
| offset_mean | Mean of vout less vcm over 40 mismatch samples, lowpass, inputs at vcm |  | -1.568 (mean of 40 samples) |  | mV | schematic, core and ddcc extracted |
| offset_sigma | Standard deviation of vout less vcm over 40 mismatch samples, lowpass, inputs at vcm |  | 20.29 (sigma of 40 samples) |  | mV | schematic, core and ddcc extracted |
| order_run_offset | vout less vcm while running, after vdd, ibias and en arrive in each of the six orders | 2.077 (worst of 6, at order=2) |  |  | mV | schematic, core and ddcc extracted |
| order_pd_current | Supply current with en low, the host's current into the pin counted, after each of the six orders | 0.0155 (worst of 6, at order=6) |  |  | uA | schematic, core and ddcc extracted |
| order_park_error | Largest distance of a parked node from its rail with en low, after each of the six orders | 0.01501 (worst of 6, at order=6) |  |  | mV | schematic, core and ddcc extracted |
<!-- end of key parameters -->

## Input range

Each mode is rated at 0.3 Vpp at the source but the allpass, which is rated at 0.18 Vpp, because it
doubles v1, v2 and the X nodes of CC1 and CC2. The `swing` row asks each mode at its rated level, at
the lowpass f0 of the corner (the notch at 2 f0), for THD of at most -46 dBc at every corner. The
sign-off run of 2026-12-25 meets it at tt (-47.9 dBc) and misses it at slow (-44.3 dBc, the highpass)
and at fast (-39.1 dBc, the notch; the allpass -39.5 and the highpass -42.3), so as the runs stand
the ratings hold at tt alone; the row is an open item. `make
swing-range` drives each mode at the slow corner with rising levels, and the bandpass at Q 5 at its own
centre frequency, and records THD at vout against the level at the source. The range of a mode ends
below the first level that misses -46 dBc.

<!-- input range: written by make datasheet -->
| Mode | Frequency | Largest input for -46 dBc | THD at that level | THD at 0.3 Vpp |
|---|---|---|---|---|
| Lowpass | 0.764 MHz | 500 mVpp | -49.6 dBc | -57.7 dBc |
| Bandpass | 0.764 MHz | 400 mVpp | -47.8 dBc | -49.7 dBc |
| Highpass | 0.764 MHz | 250 mVpp | -47.7 dBc | -44.3 dBc |
| Notch | 1.528 MHz | 300 mVpp | -47.5 dBc | -47.5 dBc |
| Allpass | 0.764 MHz | 150 mVpp | -48.1 dBc | -32.3 dBc |
| Bandpass, q5 high | 0.761 MHz | 50 mVpp | -47.5 dBc | beyond the sweep |

From `make swing-range` of 2026-12-25 (`doc/swing_range.txt`), slow corner, every conveyor and the core extracted, q5 low but in the last row, levels at the source.
<!-- end of input range -->

## Supply rejection

The supply rejection is taken from vdd to vout in the lowpass mode at Q 0.707, with every input at vcm
through its 1 kOhm. The `psrr` testbench adds an AC source of unit size to vdd and reads vout at 1 kHz
and 100 kHz, so a positive figure in dB is rejection. The specification sets no limit on it, and the
project's rows give targets that gate nothing.

<!-- supply rejection: written by make datasheet -->
| Frequency | tt | slow | fast | Limit | Unit |
|---|---|---|---|---|---|
| 1 kHz | 64.8 | 54.7 | 63.3 | at least 40 (target) | dB |
| 100 kHz | 36 | 36.3 | 37.6 | at least 30 (target) | dB |

From the sign-off run of 2026-12-25 (`signoff run signoff/biquad.toml`, SIGNOFF OPEN), with core and ddcc from their extracted layout and bias, buffer and passives on their schematics.
<!-- end of supply rejection -->

## Output offset

The output offset is vout less vcm in the lowpass mode at Q 0.707, with every input at vcm through its
1 kOhm, taken from the DC operating point of the `offset` testbench. The operating conditions give vcm
at 0.9 V alone, so the offset is stated there. The sign-off run takes the nominal devices at every
corner and 40 seeded mismatch samples at slow.

<!-- output offset: written by make datasheet -->
| Output offset | tt | slow | fast | Unit |
|---|---|---|---|---|
| Nominal devices | 2.08 | -0.492 | 3.68 | mV |
| Mean of 40 mismatch samples |  | -1.57 |  | mV |
| Standard deviation of 40 mismatch samples |  | 20.3 |  | mV |

From the sign-off run of 2026-12-25 (`signoff run signoff/biquad.toml`, SIGNOFF OPEN), with core and ddcc from their extracted layout and bias, buffer and passives on their schematics. The mean and standard deviation of the 40 samples at slow place the offset between -62.4 and 59.3 mV at 3 sigma.
<!-- end of output offset -->

## Supply current and power-down

The filter runs while en is high and is powered down while en is low. The running current is that of
the `power` testbench at rest after a supply ramp, where ibias is fed from an ideal source and is not
part of the supply current. The current with en low is that of the `pd` testbench, which feeds ibias
from a PMOS source on vdd, so that the reference current is counted in the supply current. The
wake-up time runs from en rising until vout stays within 1 mV of its final value, in the lowpass mode
with q5 low and every input at vcm (`wake` testbench).

<!-- supply current: written by make datasheet -->
| Parameter | tt | slow | fast | Unit |
|---|---|---|---|---|
| Supply current, en high, at rest | 745.3 | 763.9 | 740.1 | uA |
| Supply current, en low | 0.01094 | 0.004088 | 0.5877 | uA |
| Wake-up time, en rising to vout within 1 mV | 11.71 | 16.58 | 7.52 | us |

From the sign-off run of 2026-12-25 (`signoff run signoff/biquad.toml`, SIGNOFF OPEN), with core and ddcc from their extracted layout and bias, buffer and passives on their schematics.
<!-- end of supply current -->

## Trim

The lowpass f0 is trimmed by the 5-bit code on trim[4:0], which closes one of 32 taps on each of the R1
and R2 strings. Code 16 is the untrimmed default that every other testbench ties, and f0 rises as the
code falls. The `trim_sweep` testbench runs the lowpass at each of the 32 codes at tt. The `trim`
testbench searches, at the conditions of each corner, for the code whose lowpass f0 lies nearest
1 MHz, and it runs the lowpass and the Q-5 bandpass at the ends of the code range.

<!-- trim: written by make datasheet -->
| Code | Lowpass f0 at tt | Against code 16 | Lowpass Q |
|---|---|---|---|
| 0 | 1.355 MHz | +44.5% | 0.734 |
| 16 | 0.938 MHz | default | 0.726 |
| 31 | 0.7038 MHz | -25.0% | 0.721 |

From code 0 to code 31, f0 falls at every step, and the largest step between neighbouring codes is 2.60%.

| Corner | f0 at code 16 | Code found | Trimmed f0 | Against 1 MHz | Lowpass Q at codes 0 and 31 | Bandpass Q at codes 0, 16 and 31 |
|---|---|---|---|---|---|---|
| tt | 0.938 MHz | 13 | 1.005 MHz | +0.46% | 0.734, 0.721 | 4.85, 4.97, 4.95 |
| slow | 0.7659 MHz | 5 | 0.9924 MHz | -0.76% | 0.736, 0.721 | 4.99, 5, 4.91 |
| fast | 1.186 MHz | 25 | 0.9921 MHz | -0.79% | 0.737, 0.725 | 5.17, 5.09, 5.03 |

From the sign-off run of 2026-12-25 (`signoff run signoff/biquad.toml`, SIGNOFF OPEN), with core and ddcc from their extracted layout and bias, buffer and passives on their schematics.

![lowpass f0 against the trim code](trim_f0.png)
<!-- end of trim -->

`make crossings` runs the same search at the crossings of the ranges that the locked corners leave
out. It also runs the drift testbench, which finds the code at 27 C and holds it at -40 and 85 C.

<!-- trim at the crossings: written by make datasheet -->
| Crossing | f0 at code 16 | Code found | Trimmed f0 | Against 1 MHz |
|---|---|---|---|---|
| ss_hot | 0.723 MHz | 2 | 0.9986 MHz | -0.14% |
| ff_cold | 1.254 MHz | 28 | 0.9917 MHz | -0.83% |
| ff_hot_low_supply | 1.179 MHz | 24 | 1.006 MHz | +0.55% |
| ss_low_rc | 1.278 MHz | 28 | 1.006 MHz | +0.61% |
| ff_high_rc | 0.7091 MHz | 1 | 0.9976 MHz | -0.24% |

| Corner | Code found at 27 C | f0 at 27 C | f0 at -40 C | f0 at 85 C |
|---|---|---|---|---|
| ss_hot | 3 | 1.006 MHz | 1.037 MHz (+3.71%) | 0.9757 MHz (-2.43%) |
| ff_cold | 26 | 1.003 MHz | 1.028 MHz (+2.79%) | 0.9741 MHz (-2.59%) |
| ff_hot_low_supply | 26 | 0.9977 MHz | 1.022 MHz (+2.24%) | 0.9692 MHz (-3.08%) |
| ss_low_rc | 27 | 0.9999 MHz | 1.024 MHz (+2.45%) | 0.9736 MHz (-2.64%) |
| ff_high_rc | 2 | 1.007 MHz | 1.037 MHz (+3.70%) | 0.9742 MHz (-2.58%) |
| tt | 13 | 1.005 MHz | 1.032 MHz (+3.25%) | 0.9753 MHz (-2.47%) |
| slow | 3 | 1.006 MHz | 1.037 MHz (+3.71%) | 0.9757 MHz (-2.43%) |
| fast | 26 | 1.003 MHz | 1.028 MHz (+2.79%) | 0.9741 MHz (-2.59%) |

From `make crossings` (`doc/crossings.txt`), with core and ddcc from their extracted layout and bias, buffer and passives on their schematics, no mismatch samples.
<!-- end of trim at the crossings -->

The trim is stated at the temperature at which it is made. A code found at 27 C and held over -40 to
85 C moves f0 from its trimmed value by +2.5 to +3.1% at -40 C and by -2.6 to -3.3% at 85 C in the
runs of the table above, most of it the temperature coefficient of res_high_po (design review P3), so
a trim at 27 C holds f0 within +3.7% and -3.1% of 1 MHz over the temperature range with the supply
held at that of the trim, as the table's percentages give. A calibration that runs while the filter
runs is the remedy, and is later work.

### Trim decoder

trim_ctrl (`rtl/trim_ctrl.sv`) decodes trim[4:0] into the 32 tap lines, with exactly one line high
while en is high and none while it is low. It is combinational and runs from the filter's own
1.62 to 1.98 V supply. Its testbench checks every code with en high and low and en edges at several
codes (row trim_logic_failures). Its place and route with OpenROAD-flow-scripts on sky130hd is timed
on the kit's ss 100 C 1.60 V and ff -40 C 1.95 V Liberty with a 5% derate (rows trim_flow_setup_slack,
trim_flow_hold_slack and trim_flow_drc in the key parameters). The kit has no sky130hd Liberty above
1.95 V, so hold is signed off at 1.95 V while the supply reaches 1.98 V.

`make cosim` runs the lowpass at tt with trim_ctrl in an ngspice d_cosim instance and records it with
its date in `doc/cosim.txt`. On 2026-12-25, with every cell on its schematic, code 4 gave 1.2235 MHz
through the decoder against 1.2222 MHz with the testbenches' stand-in decoder (+0.11%), and code 16
gave 0.9341 against 0.9336 MHz (+0.05%); the mixed-signal figures are fitted to 21 tones of a
transient and the stand-in's to an ac analysis.

## Conveyor model

`model/cc.va` is a Verilog-A model of one conveyor for OpenVAF. It carries the voltage tracking gain
of each Y input, the current gain from X to Z, the X resistance and inductance, a capacitance on X
whose current Z copies, the Z output conductance and capacitance, the Y input capacitances and the
follower's dominant pole, and each instance carries its own parameters. The bias block and both
buffers stay transistors in the model's filter. The `model` bench fits the parameters of CC1, CC2 and
CC3 from block runs at the corner in question, each conveyor with its own X load, and compares the
lowpass f0 of the filter built from them with that of the transistor filter.

The table below is written by `make datasheet` from the `model` bench of the last sign-off run and
from `make lp-schematic`. It sets the model's lowpass f0 against the transistor filter that the
model_f0 row uses, whose drawn cells are extracted, and against the same filter with every cell on its
schematic.

<!-- conveyor model: written by make datasheet -->
| Corner | Filter, core and ddcc extracted | Filter, schematics | Model's filter | Model against core and ddcc extracted | Model against schematics | Model bandpass Q |
|---|---|---|---|---|---|---|
| tt | 0.93804 MHz | 0.93362 MHz | 0.9571 MHz | +2.03% | +2.51% | 4.98 |
| slow | 0.76592 MHz | 0.76669 MHz | 0.77906 MHz | +1.72% | +1.61% | 5.04 |
| fast | 1.1857 MHz | 1.1698 MHz | 1.2131 MHz | +2.31% | +3.70% | 5.11 |

The extracted and model columns are the lp_f0 row and the `model` bench of the sign-off run of 2026-12-25 (`signoff run signoff/biquad.toml`, SIGNOFF OPEN). The schematic column is `make lp-schematic` of 2026-12-25 (`doc/lp_schematic.txt`), the lowpass with every cell on its schematic. The extraction of core and ddcc moves f0 by -0.10 to +1.36% against the schematic filter. The model's filter carries the core's schematic, and it lies +1.61 to +3.70% from the schematic filter, against +1.72 to +2.31% from the filter that the model_f0 row compares it with.
<!-- end of conveyor model -->

## Yield

`make yield` draws the model's parameters and the passives from spreads measured in 200 seeded
mismatch runs at the slow corner and solves 10,000 samples of the lowpass and of the Q 5 bandpass
(`doc/yield.md`, seed 7, run on 2026-12-25, the conveyors and the core extracted and the bias, the
buffers and the passives on their schematics). 9,994 samples hold the lp_mismatch criteria and every
one holds the bp_q criterion. The nearest limit lies 3.4 sigma from the mean lowpass gain and 5.7
sigma from the mean bandpass Q. The model's sigma of the lowpass gain is 1.10 times that of the 40
transistor samples of the lp_mismatch row, and its sigma of the lowpass Q is 0.81 times theirs, 1.6
standard errors of a 40-sample sigma apart, so the model tends to understate the spread of Q. In the
run of the yield-draws note the closed form on the 200 measured parameter sets gave the same Q spread
as the draws, so the gap lies in what the model leaves out, such as the bias and buffers' mismatch
(`doc/notes/yield-draws.rst`).

## Plots

`make datasheet` draws the plots of modes, bandpass, noise and THD from the runs that head the key
parameters, and the title of each names its netlist. The yield plot is drawn from the samples of
`make yield`, which solves the conveyor model, whose filter carries the core's schematic, under the
mismatch spreads of the `model_spread` bench.

![five modes](modes.png)

![bandpass at Q 5](bp.png)

![output noise density](noise.png)

![THD spectrum](thd.png)

![yield](yield.png)

The last pictures are the drawn layouts of the core (`build/layout/core.gds`) and of the conveyor
(`build/layout/ddcc.gds`), rendered by `make layout-plot` (`layout/plot.py`, with KLayout).

![core layout](core_layout.png)

![conveyor layout](ddcc_layout.png)
