Filter on the extracted core
============================

With the core simulated from its extracted layout (first cut), three rows moved and one fell.

CC3's follower kept 40.8 degrees of margin at fast with q5 high, against 50.3 on the schematic.
  Cause: r3 is CC3's X node, loaded by about 70 kOhm with q5 high, and the first cut put 44 fF of
  wiring on it and 115 fF on r3m behind R3a (18 fF of it to vz). A pole at 70 kOhm and 60 fF sits
  near the follower's crossover. Adding 50 fF on r3 in the schematic cost 6 degrees.
  Fix: the q network was redrawn around r3 and r3m (9 and 49 fF), and the Miller capacitor grew from
  10.5 to 11.5 um square. The margin is 52.4 degrees at fast.

With q5 high the pole pair sat 0.6% under the notch null, and the notch was 23 dB deep at tt.
  Cause: the extracted capacitance on the Q network adds lead to the Q loop in that state, which the
  switched capacitor across R4 (sized on the schematic) no longer cancelled.
  Fix: the switched capacitor was sized again on the extracted core (21 um square). The pole pair is
  within 0.2% of the null at tt, slow and fast.

Lowpass mismatch fell to 38 of 40 at slow, with a gain of -0.56 dB in the worst sample.
  Cause: with q5 low, R3 is R3a and the q5 switch in series, and R3a is now 10 kOhm. The switch has
  197 Ohm at slow, so the lowpass gain R4/R3 was 0.15 dB low in every sample.
  Fix: R4 returns to vref through a closed copy of the switch, with the same sizes and gate drive, so
  both resistors carry the same on-resistance at every corner. The gain is -0.35 to +0.04 dB over the
  40 samples, and all of them hold.

The followers' lag grew on the extracted core (CC2's from 3.7 to 4.5 degrees at tt), because its
nodes carry more capacitance than the wire estimates gave. The lead device was sized again on the
``w0loop`` testbench (6.72 um), and its bias source became a 40/4 device, so the supply no longer
moves the lead (at 1.62 V the 10/1 source left the loop 0.35 degrees over-led at ff, 85 C).
