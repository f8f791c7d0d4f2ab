DDCC, first cut
===============

Faults met while the conveyor was first sized against its block benches.

Low DC gain (X gain 0.93, 6.6 mV error).
  Cause: the 0.5 um mirror's output resistance of about 120 kOhm held the first stage to a gain of 5.
  Fix: a 1 um mirror, for a first-stage gain near 19.

Phase margin fell as the X load grew (43, 32 and 11 degrees at 11.85k, 20k and 141k).
  Cause: 16/2 input devices put 154 fF of gate capacitance on x, which with the drivers' gates on node
  a gave a resonance near 100 MHz.
  Fix: 8/1 input devices and a 288 fF Miller capacitor, for at least 61.7 degrees at every load.

X error at 0.75 V common mode with 0.3 V across the pair, slow (9 mV).
  Cause: with a gate at 0.6 V the source falls to 0.09 V and the vbn tail loses current below 0.14 V.
  Wider or longer input devices raised the source by only 20 to 40 mV and cost margin.
  Open: the filter's inputs stay above 0.75 V in every row, and the case stays in the block bench.

Deck faults.
  Cause: ``e`` is a constant in ngspice, so a vector of that name was silently a scalar; vectors of one
  plot are gone after the next analysis; ``meas`` does not work on noise plots.
  Fix: the vector is named ``err``; results are carried with ``set`` and ``$&``; noise points are taken
  by index from a fixed sweep.
