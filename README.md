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

f0 = sqrt(G1 G2 / (C1 C2)) / 2 pi and Q = (R3 / R4) sqrt(C2 R2 / (C1 R1)), with C1 = C2 = 20 pF and
R1 = 2 R2 (11.8 and 5.9 kOhm at tt), so Q = 0.7071 R3/R4.

## Results

Only `SIGNOFF PASS` from the sign-off command is signed off. The rows below that are missed stand in
`signoff/pending` with what was tried, and CI prints that list.

<!-- results: written by make readme -->
Figures from `signoff run signoff/biquad.toml` on 2026-12-24, with the bias, CC1, CC3 and the buffers on their schematics (transistors with estimated wire loads) and the core from its extracted layout, at the worst of the corners tt, slow and fast.

| Row | Limit | Worst | Margin | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|---|
| lp_f0 | at least 0.75, at most 1.25 | 0.7679 | +0.0179 | MHz | slow | schematic, core extracted | met |
| lp_f0_15pct | at least 0.85, at most 1.15 | 0.7679 | -0.0821 | MHz | slow | schematic, core extracted | missed (stretch) |
| bp_q | at least 4.4, at most 5.6 | 5.043 | +0.557 |  | slow | schematic, core extracted | met |
| lp_mismatch | at least 0.95 | 1 | +0.05 |  | slow, mean of 40 samples | schematic, core extracted | met |
| thd | at most -46 | -48.89 | +2.89 | dBc | fast | schematic, core extracted | met |
| thd_56 | at most -56 | -48.89 | -7.11 | dBc | fast | schematic, core extracted | missed (stretch) |
| notch_depth | at least 30 | 35.54 | +5.54 | dB | tt | schematic, core extracted | met |
| noise | at most 150 | 131.5 | +18.5 | uVrms | tt | schematic, core extracted | met |
| power | at most 1.5 | 1.342 | +0.158 | mW | tt | schematic, core extracted | met |
| modes_typical | at least 5 | 5 | +0 |  | tt | schematic, core extracted | met |
| modes_corners | at least 5 | 5 | +0 |  | tt | schematic, core extracted | met |
| stability | at least 45 | 52.42 | +7.42 | deg | fast | schematic, core extracted | met |
| model_f0 | at most 3 | 0.811 | +2.19 | % | slow | model against schematic, core extracted | met |
<!-- end of results -->

The datasheet, with the key parameters over the corners, the conveyor model, the yield estimate and
the plots, is `doc/datasheet.md`.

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
| bias | NMOS and PMOS references fed from ibias, the PMOS cascode gate for the blocks | 40 uA with ibias |
| ddcc | two split-tail degenerated nfet_01v8_lvt pairs, cascoded first-stage mirror, class-A X stage (30 uA) with boosted cascodes and an identical Z copy, Miller capacitor driven from a follower of X | 130 uA |
| core | CC2 (a ddcc) with C2 and its lead device, R3a, R3b, R4 with a closed copy of the q5 switch, the q5 transmission gate and its inverter, and the trims of the Q loop | about 135 uA |
| buffer | two-stage Miller amplifier with a capacitor-coupled push on its output sink | 150 uA |
| biquad | the filter top, not a listed cell: CC1, CC3, R1, R2, C1, the core and two buffers | 736 uA in all |

The followers lag by about 15 ns, which would cost the notch its depth with q5 high. C2's bottom
plate returns to vss through a triode device biased from a strongly inverted replica, whose
on-resistance spreads over the corners as the followers' lag does, so the lead it gives both loops
through C2 cancels the lag at every corner (`w0loop` testbench). A capacitor with a resistor in series
across R3a leads the Q loop alone, and a capacitor across R4, switched in by q5, holds the Q loop when
q5 is high. R4 returns through a closed copy of the q5 switch, so that R3 and R4 carry the same
on-resistance with q5 low. R3b ends in a short segment that sets Q 5 at tt. The reasons and the runs
behind them are in `doc/notes`, and the review of the plan in `doc/design_review.rst`.

The core (CC2 with C2, R3, R4, the lead and the q5 switch) is drawn by `layout/core.py` with the
PDK's Magic device generators and checked by `signoff/core.toml` (DRC, LVS and the ratio R3/R4 with q5
high on the extracted netlist). The filter rows simulate that extracted core with the other blocks on
their schematics. `doc/core_layout.png` shows the layout.

![core layout](doc/core_layout.png)

## Building and testing

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice and the sky130A PDK under `$PDK_ROOT`. Python packages are installed into `build/venv` from
`requirements.txt`. Two commands set up and run everything:

```
make          # set up, run the sign-off of every row and print the open items
make test     # set up and run the tests of the measurement code
```

The sign-off needs Magic, which draws the core (`make layout`, part of `make`). `make blocks` runs the
block testbenches at every corner and records their output in `doc/blocks.txt`. `make crossings` runs
them and the filter's lp, bp and notch testbenches at the crossings of the ranges that the locked
corners leave out (`bench/crossings.toml`: ss and ff at the other temperature, ff at 85 C on 1.62 V, and
the passives' corners against the transistors') into `doc/crossings.txt`, which CI does not run.
`make readme` rewrites the results table above from the last sign-off run, and `make layout-plot`
redraws the layout picture.

| Folder | Contents |
|---|---|
| circuit | one SPICE subcircuit per block: bias, ddcc, core, buffer, and the filter top biquad |
| layout | the script that draws the core, and the one that renders its picture |
| bench | ngspice testbenches of the filter, and block testbenches in bench/blocks |
| biquad | Python measurement code run after each testbench, and the README table |
| signoff | the sign-off configurations of the filter and of the drawn core, the specification's limits and the open items |
| doc | design review, design notes, block records |
| tests | pytest tests, hand-made inputs in tests/cases, planted faults in tests/faults (R1 returned to vss, one R3b unit bypassed in the layout) |
