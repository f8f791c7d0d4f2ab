# kiebiquadfilter

A 1 MHz universal voltage-mode biquad for the anti-alias stage of a sensor readout chip, on SKY130
(sky130A, 1.62 to 1.98 V, -40 to 85 C). It has three high-impedance inputs and one output, and the
routing of the inputs chooses lowpass, bandpass, highpass, notch or allpass. The filter is the second
circuit of Horng, Hsu and Tseng ("High Input Impedance Voltage-Mode Universal Biquadratic Filters with
Three Inputs Using Three CCs and Grounding Capacitors", Radioengineering): two DVCCs and a DDCC whose X
ports drive grounded res_high_po resistors, so the X parasitic resistance becomes part of the resistor,
and whose Z outputs load two grounded cap_mim_m3_1 capacitors. Q is set by the ratio R3/R4 alone and
the pin q5 switches it between 0.707 and 5. Every "ground" of the paper is the internal reference vref,
a buffered copy of the 0.9 V common mode.

```
 vin1 ─────────────┐                  vin2 ───────┐                 vin3 ───────┐
              ┌────┴────┐               ┌─────────┴──┐               ┌──────────┴─┐
      v2 ────►│ CC1 DVCC│      v1 ─────►│  CC2 DDCC  │◄── vz   v2 ──►│  CC3 DVCC  │
              │ X     Z │               │ X        Z │               │ X        Z ├── vz ──► buffer ──► vout
              └─┬─────┬─┘               └─┬────────┬─┘               └─┬────────┬─┘
               R1     C1 (v1)            R2        C2 (v2)            R3        R4
               vref   vss                vref      vss                vref      vref
 vcm ──► buffer ──► vref        ibias ──► bias ──► vbn vbp vbpc (every block)
```

f0 = sqrt(G1 G2 / (C1 C2)) / 2 pi and Q = (R3 / R4) sqrt(C2 R2 / (C1 R1)), with C1 = C2 = 10 pF and
R1 = 2 R2, so Q = 0.7071 R3/R4.

## Results

Only `SIGNOFF PASS` from the sign-off command is signed off. The rows below that are missed stand in
`signoff/pending` with what was tried, and CI prints that list.

<!-- results: written by make readme -->
Figures from `signoff run signoff/biquad.toml` on 2026-12-24, every one on the schematic (transistors with estimated wire loads), at the worst of the corners tt, slow and fast.

| Row | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| lp_f0 | at least 0.75, at most 1.25 | 0.7643 | MHz | slow | schematic | met |
| lp_f0_15pct | at least 0.85, at most 1.15 | 0.7643 | MHz | slow | schematic | missed (stretch) |
| bp_q | at least 4.4, at most 5.6 | 4.641 |  | slow | schematic | met |
| lp_mismatch | at least 0.95 | 1 |  | slow, mean of 40 samples | schematic | met |
| thd | at most -46 | -49.59 | dBc | tt | schematic | met |
| thd_56 | at most -56 | -49.59 | dBc | tt | schematic | missed (stretch) |
| notch_depth | at least 30 | 21.98 | dB | slow | schematic | missed (pending) |
| noise | at most 150 | 180.5 | uVrms | tt | schematic | missed (pending) |
| power | at most 1.5 | 1.291 | mW | tt | schematic | met |
| modes_typical | at least 5 | 5 |  | tt | schematic | met |
| modes_corners | at least 5 | 5 |  | tt | schematic | met |
| stability | at least 45 | 47.21 | deg | fast | schematic | met |
| model_f0 | at most 3 | | % | | | not measured (pending: the Verilog-A model and its model bench are not built yet) |
<!-- end of results -->

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin1, vin2, vin3 | input | signal inputs, 0.9 V common mode, 0.3 Vpp |
| vout | output | filter output, drives 2 pF and 50 kOhm |
| vcm | input | common-mode reference, 0.9 V |
| q5 | input | low: Q 0.707, high: Q 5 |
| ibias | input | bias current, 10 uA into the pin |
| vdd, vss | supply | 1.62 to 1.98 V |

## Modes

An unused input is tied to the common mode through the same 1 kOhm source impedance as the signal.

| Mode | Signal on | Passband gain |
|---|---|---|
| Lowpass | vin1 | -R4/R3 |
| Bandpass | vin2 | -1 at f0 |
| Highpass | vin1 and vin3 | R4/R3 |
| Notch | vin3 | R4/R3 |
| Allpass | vin2 and vin3, q5 low | 1 |

## Blocks

| Cell | Contents | Supply current at tt |
|---|---|---|
| bias | NMOS and PMOS references fed from ibias, cascode gates for the blocks | 51 uA with ibias |
| ddcc | two split-tail degenerated nfet_01v8_lvt pairs, cascoded first-stage mirror, class-A X stage with boosted cascodes and an identical Z copy, Miller capacitor driven from a follower of X | 118 uA |
| core | CC2 (a ddcc) with C2, R3a, R3b, R4, the q5 transmission gate and its inverter, and the trims of the two loops | |
| buffer | two-stage Miller amplifier with a capacitor-coupled push on its output sink | 150 uA |
| biquad | the filter top, not a listed cell: CC1, CC3, R1, R2, C1, the core and two buffers | 707 uA in all |

Three elements trim the phase of the filter's loops, because the followers lag by a few nanoseconds.
Each C2 unit has 3.7 kOhm in series, a lead for both loops that pass through C2. A 115 fF capacitor
with 19 kOhm in series across R3a leads the Q loop alone, and a 0.76 pF capacitor across R4, switched
in by q5, holds the Q loop when q5 is high. R3b ends in a short segment that sets Q 5 at tt. The
reasons and the runs behind them are in `doc/notes`, and the review of the plan in
`doc/design_review.rst`.

## Building and testing

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice and the sky130A PDK under `$PDK_ROOT`. Python packages are installed into `build/venv` from
`requirements.txt`. Two commands set up and run everything:

```
make          # set up, run the sign-off of every row and print the open items
make test     # set up and run the tests of the measurement code
```

`make blocks` runs the block testbenches at every corner and records their output in `doc/blocks.txt`,
and `make crossings` runs them at the crossings of the ranges (ss at 85 C, ff at -40 C) into
`doc/crossings.txt`. `make readme` rewrites the results table above from the last sign-off run.

| Folder | Contents |
|---|---|
| circuit | one SPICE subcircuit per block: bias, ddcc, core, buffer, and the filter top biquad |
| bench | ngspice testbenches of the filter, and block testbenches in bench/blocks |
| biquad | Python measurement code run after each testbench, and the README table |
| signoff | the sign-off configuration, the specification's limits and the open items |
| doc | design review, design notes, block records |
| tests | pytest tests, hand-made inputs in tests/cases, planted faults in tests/faults |
