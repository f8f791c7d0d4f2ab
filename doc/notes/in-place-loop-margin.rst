Loop margin of a follower inside the filter
===========================================

In the filter, the loop gain at a follower's sensing gate rises through 1 near 0.6 MHz, peaks around
2.5 MHz and falls through 1 at the amplifier's own crossover near 25 MHz. A margin read at the first
crossing, with the phase unwrapped from 10 kHz, came out as 430 degrees, and a check for positive
feedback at the lowest frequency rejected a working loop (phase 108 degrees at 10 kHz).

Cause: below the follower's crossover the filter's integrators and its pole pair are part of the
return path. At DC they null the X current, so T starts near 0 and its phase follows the filter.

Fix: the margin is read at the highest frequency where the magnitude of T falls through 1, from the phase wrapped to
+-180 degrees, and a loop whose phase leads at that crossover is rejected as positive feedback. The
filter's own pole pair is judged by the response benches.
