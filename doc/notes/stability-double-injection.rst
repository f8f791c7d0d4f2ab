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
