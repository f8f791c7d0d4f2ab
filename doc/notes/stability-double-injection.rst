Phase margin of CC3's follower with q5 high
===========================================

The loops testbench took each follower's loop gain as T = -v(x)/v(xs) across a series source at the
break alone, and read 52.3 degrees at fast for CC3's follower with q5 high (``signoff run
signoff/biquad.toml`` of 2026-12-25, the run behind the results table before this change).

Cause: a series source alone gives the return ratio only while the impedance of the sensing gate is
large against the impedance looking back into the driving node. With q5 high, x3 sees R3 of about
70 kOhm, and near the follower's 28 MHz crossover the X node's own impedance and the sensing gate's are
of the same order, so the series source alone overstates the margin.

Fix: every break in the loops testbench is run twice, once with the series source and once with a
current injected into the break's node, and the post script forms Middlebrook's
T = (Tv Ti - 1)/(Tv + Ti + 2). A test runs the testbench itself on known loops whose sensing gates
load their breaks (tests/test_loops.py): the return ratio agrees with the closed form to 1e-6, while
the series source alone would read each margin more than 10 degrees high. With double injection
(``signoff sim`` of the loops testbench, every conveyor and the core extracted) CC3's follower with
q5 high keeps 57.0, 70.6 and 45.2 degrees at tt, slow and fast, and 44.8 degrees at ff, low RC,
85 C, 1.62 V, a crossing that misses the 45 of the stability row.

Cause in the circuit: with q5 high the follower's crossover rises from 15 to 28 MHz, as the X stage's
gain into x3 grows with R3, and near that crossover x3's load is capacitive. At fast the core presents
36 kOhm at -49 degrees to x3 at 28 MHz, about 117 fF across R3, most of it the off q5 switch and the
wiring on r3m behind R3a: 100 fF taken from r3m by hand gives 5.9 degrees.

Tried by hand on the extracted netlists of the loops run at fast (CC3 alone unless said):

- A Miller capacitor of 14 um square: 58.5 degrees. In the shared conveyor cell it would cut CC2's loop
  gain at 1 to 2 MHz, which sets the open swing_thd row, and lengthen every follower's lag in the w0
  loop; for CC3 alone it would need a cell apart from the ddcc that CC1 and CC3 share.
- 50 to 400 fF across R3b, shorted with q5 low: 43.6 to 41.8 degrees, since x3's load grows more
  capacitive.
- 250 kOhm to 1 MOhm from x3 to vref, alone or through 13 to 50 fF: 0.3 to 2.5 degrees more.
- Half the fingers of both q5 switch devices: 1.5 degrees more, at twice the on-resistance.
- The Miller resistor from 5 to 7 kOhm (15.4 to 22 um), in CC1 and CC3: 45.9 degrees, and 45.7
  at ff, 85 C, 1.62 V. Its zero, from about 110 to 75 MHz, leads at the crossover and leaves the
  followers' lag at f0 as it was (within 0.002 degrees, ``w0loop`` at fast).

Fix: the Miller resistor is 22 um long. Drawn first as two segments, the second joint moved the
resistor row's tracks, fb coupled 25 fF more to sb1 and 21 fF less to sb2, and the notch with q5 high
fell to 28.3 dB at fast (37.3 before); the resistor is now drawn as one segment, which makes the cell
2 um taller and leaves its tracks where they were. With it (``signoff sim`` of each testbench, every conveyor and the core
extracted), CC3's follower with q5 high keeps 57.6, 70.4 and 46.0 degrees at tt, slow and fast, and
45.7 to 63.5 degrees at the ten crossings of ``bench/crossings.toml``, the least at ff, 85 C, 1.62 V.
The notch with q5 high is 35.7, 42.5 and 37.4 dB at tt, slow and fast, swing_thd -47.9, -44.3 and
-39.1 dBc (-39.0 at fast before), and the q5 step 15.6 mV at fast (15.3 before). The margin at ff,
85 C, 1.62 V is thin.
