Orientation of the loop gain
============================

The first loop bench took the loop gain as -v(xs)/v(x) across the series injection source between x
and the sensing gate xs, which is the inverse of the loop gain and reports a wrong margin.

Cause: the amplifier turns the gate voltage xs into x, so the signal returning to the break is v(x).

Fix: every loop break writes the returning node first, and the voltage run's ratio is Tv = -v(x)/v(xs)
(for the buffers -v(out)/v(inn)). The loop gain is then taken by double injection, from Tv and a
current run at the same break (``doc/notes/stability-double-injection.rst``).
