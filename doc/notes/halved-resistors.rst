Halved resistors and doubled capacitors
=======================================

The output noise was 180 uVrms at tt against 150. Most of it was the current noise of the Z nodes
(sinks 91, drivers 71 and boosters 68 uVrms by device class), which meets R1 to R4 on its way to the
output. C1 and C2 went from 10 to 20 pF and R1 to R4 were halved, so f0 and Q keep their values and
the Z current noise meets half the resistance. The noise fell to 133 uVrms.

Failures met on the way, each with its fix:

- THD at fast fell to -39 dBc. CC3 drives R3 and R4 of 10 kOhm with the full 0.3 Vpp, so its X and Z
  stages carry about +-17 uA at the low-resistance corner, against 21 uA of class-A current there. The
  sinks were widened from 29/8 to 36/8 (30 uA at tt), which gives -48.9 dBc at fast and costs about
  3 uVrms of noise.
- With q5 high Q rose to 6.0 and the notch fell to 14 dB at tt. The Q loop's lead and lag had been
  sized for the old resistors. The capacitor across R3a was doubled and its resistor halved, and the
  switched capacitor across R4 was sized again on the notch bench (16 um square).
- A single tail at the middle of each degeneration resistor makes the tail noise common mode, and the
  noise fell to 117 uVrms. The tail then carries both halves' current through 10 kOhm, 94 mV more
  than with split tails, and at slow with the gates at 0.75 V the tails left saturation: THD was
  -34 dBc at slow and -41 at tt. The split tails stay, and the tails (70 uVrms) remain the largest
  class.
- Mirror loads 2 um long (from 1 um) lowered their noise from 61 to 47 uVrms, but their gates moved the
  mirror pole down, and CC3's follower with q5 high kept only 40 degrees at fast. The Miller capacitor
  grew from 9 to 10.5 um square, for 50.3 degrees at fast.

The output noise is 130.6 uVrms at tt. By device class: tails 70, sinks 51, mirrors 47, degeneration
resistors 45, boosters 40, pairs 39, drivers 37, buffers 21, filter passives and switch 19 uVrms.
