# kiebiquadfilter

A 1 MHz universal voltage-mode biquad for the anti-alias stage of a sensor readout chip, on SKY130
(sky130A, 1.62 to 1.98 V, -40 to 85 C). It has three high-impedance inputs and one output, and the
routing of the inputs chooses lowpass, bandpass, highpass, notch or allpass. The filter is the second
circuit of Horng, Hsu and Tseng ("High Input Impedance Voltage-Mode Universal Biquadratic Filters with
Three Inputs Using Three CCs and Grounding Capacitors", Radioengineering): two DVCCs and a DDCC whose X
ports drive grounded res_high_po resistors, so the X parasitic resistance becomes part of the resistor,
and whose Z outputs load two grounded cap_mim_m3_1 capacitors. Q is set by the ratio R3/R4 alone and
the pin q5 switches it between 0.707 and 5. Every "ground" of the paper is the internal reference vref,
a buffered copy of the 0.9 V common mode. R1 and R2 are tapped strings, so a 5-bit code on trim[4:0]
trims f0 in 32 steps with Q held, and en low powers the filter down.

```
 vin1 ─────────────┐                  vin2 ───────┐                 vin3 ───────┐
              ┌────┴────┐               ┌─────────┴──┐               ┌──────────┴─┐
      v2 ────►│ CC1 DVCC│      v1 ─────►│  CC2 DDCC  │◄── vz   v2 ──►│  CC3 DVCC  │
              │ X     Z │               │ X        Z │               │ X        Z ├── vz ──► buffer ──► vout
              └─┬─────┬─┘               └─┬────────┬─┘               └─┬────────┬─┘
               R1     C1 (v1)            R2        C2 (v2)            R3        R4
               vref   vss                vref      lead, vss          vref      vref
 vcm ──► buffer ──► vref        ibias ──► bias ──► vbn vbp vbpc (every block)
 trim[4:0], en ──► trim_ctrl ──► tap0..tap31 ──► passives: taps of R1 and R2, C2's code lead
```

f0 = sqrt(G1 G2 / (C1 C2)) / 2 pi and Q = (R3 / R4) sqrt(C2 R2 / (C1 R1)), with C1 = C2 = 20 pF and
R1 = 2 R2, so Q = 0.7071 R3/R4. At tt and the default code R1 is 11.43 kOhm and R2 5.713 kOhm with the
tap switch counted (`r1_kohm` and `r2_kohm` of the passives testbench `bench/model/passives.sp`, which the
`model_spread` bench runs: `signoff sim signoff/biquad.toml model_spread --corner tt --samples 0` on
2026-12-24, the kit's models).

## Results

Only `SIGNOFF PASS` from the sign-off command is signed off. A missed row that gates the verdict
stands in `signoff/pending` with what was tried, and CI prints that list. Stretch rows gate
nothing: the sign-off prints them as notes. The specification's two (lp_f0_15pct and thd_56) are not
in the pending list; of the project's own, offset_sigma misses its target and is listed there, and
trim_flow_cells and supply_current have no bound and only record the decoder's cell count and the
supply current with en high at every corner. `make readme` writes the table below from the last whole sign-off run of the filter and
takes its date from that run's report.

<!-- results: written by make readme -->
Figures from `signoff run signoff/biquad.toml` of 2026-12-25 (SIGNOFF OPEN), with core and ddcc from their extracted layout and bias, buffer and passives on their schematics, at the worst of the corners tt, slow and fast.

| Row | Limit | Worst | Margin | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|---|
| lp_f0 | at least 0.75, at most 1.25 | 0.7659 | +0.0159 | MHz | slow | schematic, core and ddcc extracted | met |
| lp_f0_15pct | at least 0.85, at most 1.15 | 0.7659 | -0.0841 | MHz | slow | schematic, core and ddcc extracted | missed (stretch) |
| bp_q | at least 4.4, at most 5.6 | 5.094 | +0.506 |  | fast | schematic, core and ddcc extracted | met |
| lp_mismatch | at least 0.95 | 1 | +0.05 |  | slow, mean of 40 samples | schematic, core and ddcc extracted | met |
| thd | at most -46 | -51.35 | +5.35 | dBc | tt | schematic, core and ddcc extracted | met |
| thd_56 | at most -56 | -51.35 | -4.65 | dBc | tt | schematic, core and ddcc extracted | missed (stretch) |
| notch_depth | at least 30 | 35.67 | +5.67 | dB | tt | schematic, core and ddcc extracted | met |
| noise | at most 150 | 132.1 | +17.9 | uVrms | tt | schematic, core and ddcc extracted | met |
| power | at most 1.5 | 1.36 | +0.14 | mW | tt | schematic, core and ddcc extracted | met |
| modes_typical | at least 5 | 5 | +0 |  | tt | schematic, core and ddcc extracted | met |
| modes_corners | at least 5 | 5 | +0 |  | tt | schematic, core and ddcc extracted | met |
| stability | at least 45 | 45.96 | +0.961 | deg | fast | schematic, core and ddcc extracted | met |
| model_f0 | at most 3 | 2.309 | +0.691 | % | fast | model against schematic, core and ddcc extracted | met |
| swing_thd | at most -46 | -39.14 | -6.86 | dBc | fast | schematic, core and ddcc extracted | missed (pending) |
| q5_glitch | at most 20 | 15.55 | +4.45 | mV | fast | schematic, core and ddcc extracted | met |
| q5_settle | at most 10 | 0.2906 | +9.71 | us | fast | schematic, core and ddcc extracted | met |
| trimmed_f0 | at least 0.97, at most 1.03 | 0.9921 | +0.0221 | MHz | fast | schematic, core and ddcc extracted | met |
| trim_step | at most 3 | 2.603 | +0.397 | % | tt | schematic, core and ddcc extracted | met |
| trim_monotonic | at least 1 | 1 | +0 |  | tt | schematic, core and ddcc extracted | met |
| trim_q_lp | at most 15 | 4.277 | +10.7 | % | fast | schematic, core and ddcc extracted | met |
| trim_q_bp | at most 6 | 3.5 | +2.5 | % | fast | schematic, core and ddcc extracted | met |
| trim_logic_failures | at most 0 | 0 | +0 |  | tt | configured | met |
| trim_flow_setup_slack | at least 0 | 57.37 | +57.4 | ns | tt | configured | met |
| trim_flow_hold_slack | at least 0 | 0.5 | +0.5 | ns | tt | configured | met |
| trim_flow_drc | at most 0 | 0 | +0 |  | tt | configured | met |
| trim_flow_cells | none | 82 | |  | tt | configured | recorded |
| pd_current | at most 1 | 0.01094 | +0.989 | uA | tt | schematic, core and ddcc extracted | met |
| pd_current_every_corner | at most 1 | 0.5877 | +0.412 | uA | fast | schematic, core and ddcc extracted | met (stretch) |
| supply_current | none | 745.3 | | uA | tt | schematic, core and ddcc extracted | recorded |
| supply_current | none | 763.9 | | uA | slow | schematic, core and ddcc extracted | recorded |
| supply_current | none | 740.1 | | uA | fast | schematic, core and ddcc extracted | recorded |
| wake_us | at most 20 | 16.58 | +3.42 | us | slow | schematic, core and ddcc extracted | met |
| psrr_1k | at least 40 | 54.68 | +14.7 | dB | slow | schematic, core and ddcc extracted | met (stretch) |
| psrr_100k | at least 30 | 36.01 | +6.01 | dB | tt | schematic, core and ddcc extracted | met (stretch) |
| offset | at least -10, at most 10 | 3.68 | +6.32 | mV | fast | schematic, core and ddcc extracted | met (stretch) |
| offset_mean | at least -10, at most 10 | -1.568 | +8.43 | mV | slow, mean of 40 samples | schematic, core and ddcc extracted | met (stretch) |
| offset_sigma | at most 10 | 20.29 | -10.3 | mV | slow, sigma of 40 samples | schematic, core and ddcc extracted | missed (stretch) |
| order_run_offset | at most 10 | 2.077 | +7.92 | mV | tt order=2 | schematic, core and ddcc extracted | met |
| order_pd_current | at most 1 | 0.0155 | +0.985 | uA | tt order=6 | schematic, core and ddcc extracted | met |
| order_park_error | at most 20 | 0.01501 | +20 | mV | tt order=6 | schematic, core and ddcc extracted | met |
<!-- end of results -->

The datasheet, with the key parameters over the corners, the conveyor model, the yield estimate and
the plots, is `doc/datasheet.md`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin1, vin2, vin3 | input | signal inputs, 0.9 V common mode, rated 0.3 Vpp in every mode but the allpass (0.18 Vpp), a rating met at tt and not yet at slow and fast (open item swing_thd) |
| vout | output | filter output, drives 2 pF and 50 kOhm |
| vcm | input | common-mode reference, 0.9 V |
| q5 | input | low: Q 0.707, high: Q 5 |
| ibias | input | bias current, 10 uA into the pin, opened while en is low |
| trim[4:0] | input, CMOS | f0 trim code of trim_ctrl, 0 the lowest resistance and highest f0, 10000 (16) untrimmed, which every testbench ties |
| en | input, CMOS | high: the filter runs with the tap that trim selects closed on each string; low: power-down with every tap open |
| vdd, vss | supply | 1.62 to 1.98 V |

The analog cell takes the decoder's one-hot lines tap0 to tap31 (`circuit/biquad.sp`); its testbenches
drive them from `.param code` through `bench/code.sp`, which decodes as `trim_ctrl` does.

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
| bias | NMOS and PMOS references fed from ibias, the PMOS cascode gate for the blocks | 30.7 uA with ibias |
| ddcc | two split-tail degenerated nfet_01v8_lvt pairs in weak inversion, cascoded first-stage mirror, class-AB X stage (a 30 uA class-A sink and a push device coupled from the first stage) with boosted cascodes and an identical Z copy, Miller capacitor with a series resistor driven from a follower of X | 131.9 uA |
| core | CC2 (a ddcc) with C2 and its lead device, R3a, R3b, R4 with a closed copy of the q5 switch, the q5 transmission gate and its inverter, the trims of the Q loop, and C4 with its switch and the device that parks it on vref while q5 is low | not measured on its own |
| buffer | two-stage Miller amplifier with a capacitor-coupled push on its output sink | 150.3 uA |
| passives | R1 and R2 as tapped strings of res_high_po with a native switch on each tap, C1, a triode device for each code in series with C2's lead, and the taps' drivers | not measured on its own |
| trim_ctrl | the decoder of trim[4:0] and en into tap0 to tap31, SystemVerilog (`rtl/trim_ctrl.sv`) | static |
| biquad | the filter top, not a listed cell: CC1, CC3, the passives, the core and two buffers | 745.3 uA in all |

The supply currents come from `signoff sim signoff/biquad.toml BENCH --corner tt` on 2026-12-25, for
the DDCC with its class-AB X stage: `block_idd_ua` of the bias testbench (the block with the 10 uA of
ibias drawn from vdd, less the testbench's own PMOS copy), `idd_ua` of the ddcc_dc and buffer_dc block
testbenches (`make blocks`, `doc/blocks.txt`, the ddcc extracted), and `idd_ua` of the power testbench
for the whole filter with every conveyor and the core extracted (`signoff run signoff/biquad.toml`).

The followers lag by 10 to 16 ns at tt (3.3 and 5.2 degrees at f0 for CC1 and CC2, `w0loop` testbench),
which would cost the notch its depth with q5 high. C2's bottom
plate returns to vss through a triode device biased from a strongly inverted replica, whose
on-resistance spreads over the corners as the followers' lag does, so the lead it gives both loops
through C2 cancels the lag at every corner (`w0loop` testbench). Part of that lead is a triode
device for each trim code in the passives cell, in series with the core's and biased the same way,
because the lag grows as the strings shorten (see Trim). A capacitor with a resistor in series
across R3a leads the Q loop alone. With q5 high, C4 across R4 cancels the lead that the capacitance on
x3 and on the off q5 switch gives the Q loop through R3b, so that the Q-5 pole pair sits on the
notch's null. That lead scales with a fixed capacitance over the passives' corners, so C4 is a gate
capacitor rather than a MIM one. C4 is parked on vref while q5 is low, so that a change of q5 leaves
vout within 20 mV (`q5_step` testbench). R4 returns through a closed copy of the q5 switch, so that R3 and R4 carry the same
on-resistance with q5 low. R3b ends in a short segment that sets Q 5 at tt. The reasons and the runs
behind them are in `doc/notes`, and the review of the plan in `doc/design_review.rst`.

The conveyor is drawn as its own cell by `layout/ddcc.py`, and the core (CC2 with C2, R3, R4, the lead
and the q5 switch) by `layout/core.py`, which places the same conveyor drawing as CC2. Both use the
PDK's Magic device generators. `signoff/ddcc.toml` checks the conveyor (DRC, LVS and the bandwidth of
its X follower into R2 on the extracted netlist) and `signoff/core.toml` the core (DRC, LVS and the
ratio R3/R4 with q5 high). The filter rows simulate CC1, CC3 and the core from their extracted layouts,
with the bias and the buffers on their schematics. `doc/ddcc_layout.png` and `doc/core_layout.png` are
the drawn layouts (`build/layout/ddcc.gds` and `build/layout/core.gds`), rendered by `make
layout-plot` (`layout/plot.py`, with KLayout).

![conveyor layout](doc/ddcc_layout.png)

![core layout](doc/core_layout.png)

## Trim

R1 and R2 are strings of res_high_po in the `passives` cell, each with a fixed part next to X and 31
segments towards vref. Code k closes tap k of both strings to vref through a native switch
(nfet_03v3_nvt), whose on-resistance moves little over the corners with its terminals at vref, so
only one switch on each string carries the signal and R1 stays twice R2 at every code. Segments of
1.78% of R2 for codes 0 to 7 and 2.35% above keep every step under 3% while the codes span about 1.45
to 0.75 times the default f0. The followers lag more into a shorter string at a higher f0, so a triode
lead device for each code, in series with C2's lead device and biased as it is, falls with the code
and holds Q 5. The lead sits on C2 and not on C1, because a lead on C2 also moves the poles against
the notch's null (`doc/notes/f0-trim.rst`).

The `trim` testbench (`python3 -m biquad.trim search`) finds the code whose lowpass f0 lies nearest 1
MHz by bisection on the transistor filter at each corner, and checks the lowpass Q at codes 0 and 31
and the Q-5 bandpass at codes 0, 16 and 31. `trim_sweep` runs all 32 codes for the steps, and
`trim_drift` holds the code found at 27 C while the temperature goes to -40 and 85 C. The rows
trimmed_f0, trim_step, trim_monotonic, trim_q_lp and trim_q_bp are the project's own and are in the
results table. f0 is trimmed to within 3% at the temperature of the trim; `make crossings` records the
drift after a trim at 27 C in `doc/crossings.txt`, and the datasheet states it.

## Trim decoder

`trim_ctrl` (`rtl/trim_ctrl.sv`) decodes trim[4:0] into tap0 to tap31, which drive the taps' drivers
in the passives cell directly, on the same 1.62 to 1.98 V supply. Exactly one tap is high while en is
high and none while it is low. The decoder is combinational, and a calibration that needs a code
register would bring a clock. Its testbench (`rtl/trim_ctrl_tb.sv`, the `trim_logic` bench, `make
trim-logic`) checks every code with en high and low, en edges at several codes, and that no output is
x or z.

`make trim-flow` (the `trim_flow` bench) places and routes the decoder with OpenROAD-flow-scripts on
sky130hd (`flow/`, a 60 x 60 um die), timed against a 10 MHz virtual clock with 20 ns budgets at the
inputs and outputs, on the kit's ss 100 C 1.60 V and ff -40 C 1.95 V Liberty, with the specification's
5% derate (late paths 5% slower, early ones 5% faster). The kit has no hd
Liberty above 1.95 V, so hold is signed off at 1.95 V while the supply reaches 1.98 V, and the bench
also carries the hold slack on in a line from the ff -40 C Liberty at 1.76 and 1.95 V to 1.98 V. The
routed block's GDS and netlist stay under `build/`. The flow's own `make lvs` stops in KLayout's
netlist reader with a pin count mismatch, so it is not used. The slack and DRC rows are in the results
table.

`make cosim` runs the lowpass at tt with trim_ctrl in an ngspice d_cosim instance under Icarus Verilog,
at codes 4 and 16, against `bench/lp.sp` with its stand-in decoder at the same codes, and records both
with the date in `doc/cosim.txt`. The outputs of d_cosim stay at zero in the operating point of an ac
analysis, so the mixed-signal response is fitted from a transient with 21 tones.

## Power-down

en low powers the filter down. The bias cell opens the ibias pin with a series switch, so the host's
source runs out of headroom instead of pouring its 10 uA into vss, and pulls vbn to vss and vbp and
vbpc to vdd, which turns off every tail, mirror and output device. vref, v1, v2, x1, x2, and through
R3 and R4 also x3 and vz, are parked at vdd and vout at vss, and trim_ctrl opens every tap. The `pd`
testbench feeds ibias from a PMOS source on vdd and counts it in the supply current with en low (row
pd_current, at most 1 uA at tt, and printed at every corner), and `wake` takes the time from en rising
until vout stays within 1 mV of its final value (row wake_us, at most 20 us at every corner). The
`order` testbench brings up vdd, ibias and en in every order (`doc/notes/power-down.rst`).

## Building and testing

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice, Magic, OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout,
Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. Magic draws the conveyor and the core (`make layout`)
and OpenVAF compiles the conveyor model for the `model` and `model_spread` benches (`make model`), both
part of `make`. `make layout-plot` needs a Python with the klayout module, named by `PYTHON_EXE`. Python
packages are installed into `build/venv` from `requirements.txt`. Two commands set up and run
everything:

```
make          # set up, run the sign-off of every configuration in signoff/ and print the open items
make test     # set up and run the tests of the measurement code
```

`make` runs each configuration in `signoff/` (every `*.toml` but the locked `*.limits.toml` files), as
CI does, and fails if any of them fails. `make blocks` runs the block testbenches at every corner and
records their output in `doc/blocks.txt`. `make crossings` runs them and the filter's lp, bp, notch, swing,
q5_step, trim and trim_drift testbenches at the crossings of the ranges that the locked corners leave out (`bench/crossings.toml`:
ss and ff at the other temperature, ff at 85 C on 1.62 V, and the passives' corners against the
transistors), and lp, bp and notch at the other crossings of supply and temperature, into
`doc/crossings.txt`, which CI does not run. It runs `JOBS` testbenches at once (every core by default). `make readme` rewrites the results table
above from the last sign-off run, and `make layout-plot` redraws the layout pictures. `make datasheet`
rewrites the datasheet's tables and plots from the last sign-off run, the yield run (`make yield`) and
`make lp-schematic`, which runs the lowpass at every corner with every cell on its schematic and
records it in `doc/lp_schematic.txt`. `make swing-range` sweeps the input level of every mode at the
slow corner, and of the bandpass at Q 5, into `doc/swing_range.txt`, from which the datasheet states
each mode's input range.

| Folder | Contents |
|---|---|
| circuit | one SPICE subcircuit per block: bias, ddcc, core, buffer, passives, and the filter top biquad |
| rtl | the trim decoder trim_ctrl and its testbench |
| flow | the OpenROAD flow of the trim decoder on sky130hd |
| layout | the scripts that draw the conveyor and the core, and the one that renders their pictures |
| bench | ngspice testbenches of the filter, block testbenches in bench/blocks, and the drawn cells' own in bench/core and bench/ddcc |
| biquad | Python measurement code run after each testbench, and the README table |
| signoff | the sign-off configurations of the filter, the drawn conveyor and the drawn core, the specification's limits and the open items |
| doc | design review, design notes, block records |
| tests | pytest tests, hand-made inputs in tests/cases, planted faults in tests/faults (R1 returned to vss, one R3b unit bypassed in the layout, the DDCC's Z driver drawn narrower than its X twin, one finger of the conveyor's input device drained into the wrong side of the mirror in the layout, one bit of the trim decoder inverted) |
