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
 vcm ──► buffer ──► vref        ibias ──► bias ──► vbn vbnc vbp vbpc (every block)
```

f0 = sqrt(G1 G2 / (C1 C2)) / 2 pi and Q = (R3 / R4) sqrt(C2 R2 / (C1 R1)), with C1 = C2 = 10 pF and
R1 = 2 R2, so Q = 0.7071 R3/R4.

## Results

Only `SIGNOFF PASS` from the sign-off command is signed off. The rows below that are missed stand in
`signoff/pending` with what was tried, and CI prints that list.

<!-- results: written by make readme -->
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

## Building and testing

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice and the sky130A PDK under `$PDK_ROOT`. Python packages are installed into `build/venv` from
`requirements.txt`. Two commands set up and run everything:

```
make          # set up, run the sign-off of every row and print the open items
make test     # set up and run the tests of the measurement code
```

`make blocks` runs the block testbenches at every corner and records their output in `doc/blocks.txt`.
`make readme` rewrites the results table above from the last sign-off run.

| Folder | Contents |
|---|---|
| circuit | one SPICE subcircuit per block: bias, ddcc, core, buffer, and the filter top biquad |
| bench | ngspice testbenches of the filter, and block testbenches in bench/blocks |
| biquad | Python measurement code run after each testbench, and the README table |
| signoff | the sign-off configuration, the specification's limits and the open items |
| doc | design review, design notes, block records |
| tests | pytest tests, hand-made inputs in tests/cases, planted faults in tests/faults |
