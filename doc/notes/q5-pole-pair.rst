Q-5 pole pair and the notch
===========================

With q5 high the notch was read about 10 dB too deep. The notch testbench took f0 from the lowpass fit
of the other testbenches (a pole pair, one real zero and one extra pole), which with q5 high left 2.4%
rms residual at tt and put the pair at 0.9324 MHz, next to the null at 0.9331 MHz. The q-5 bandpass of
the same circuit peaks at 0.9286 MHz. Read where the pair really was, the depth with q5 high was 25.8,
29.9 and 24.2 dB at tt, slow and fast (30 needed), against the 35.5, 39.5 and 34.5 dB reported.

Measurement
-----------

Cause: with q5 high the passband gain is 0.141, so the feedthrough of the conveyors, whose zeros lie
near 5 MHz in the right half plane, and their pole pair near 13 MHz shape the lowpass well inside the
fitted band. At Q 5 an offset d between the poles and the zeros leaves about 2 Q d of the input at f0,
so an error of 0.4% in the pair costs 6 dB of depth.

Fix: the notch testbench fits its lowpass with three zeros and four poles from 50 kHz to 5 MHz and
takes the complex pair of least magnitude, which left 0.09% residual with q5 high and 0.26% with q5
low at tt on the circuit before the fix. The fit must leave under 0.5%, and the pair with q5 high must
lie within 0.2% of the peak of a q-5 bandpass run in the same deck (0.9283 against 0.9286 MHz there),
or the post script fails. Its
test builds a q-5 notch with the filter's feedthrough zeros and conveyor poles and its zeros 0.5% off
the poles, which reads about 26 dB.

Circuit
-------

Cause: the Q loop led with q5 high. A lead of p in the loop of CC3 and C2 lowers the pole pair by about
p / 2Q against the null, which the w0 loop sets. A copy of the notch deck with zero-volt sources in
series with CC3's X and Z pins, run by hand at each corner, split the loop's phase at f0 (degrees at tt,
positive for a lead):

==================================================  ========  ========
Part                                                q5 low    q5 high
==================================================  ========  ========
CC3's follower, x3 against vin3 - v2                -3.64     -1.79
R3's admittance, X current against x3               +1.03     +4.53
CC3's Z copy, Z current against X current           +0.11     +2.30
R4 with C4 and vz's capacitance                     -0.58     -4.60
C2's integrator, its lead less CC2's lag            +2.81     +2.78
Sum                                                 -0.26     +3.22
==================================================  ========  ========

With q5 high R3 is 70 kOhm, so the capacitance on x3 (about 140 fF with the sense input, the wiring
and the off q5 switch behind R3b) and inside the conveyor's X node (about 100 fF, which the Z copy
carries) leads by 6.8 degrees. The MIM C4 of 1.25 pF lagged by 4 degrees, and CC3's follower, which is
faster into 70 kOhm than into 10 kOhm, lagged less. The lead is a fixed capacitance times R3 at f0, so
it grows as the MIM capacitance falls (7.4 degrees at fast against 6.4 at slow), while the lag of a MIM
C4 stays put in degrees over the passive corners. The pair sat 0.25 to 0.81% below the null over the
corners and crossings.

Attempts, at tt, slow, fast and the ten crossings of ``bench/crossings.toml``, the first two on the
extracted netlists of the notch runs above with the part changed by hand, the third drawn:

1. A native q5 switch (nfet_03v3_nvt, 40/0.5 um) in place of the transmission gate and its closed copy.
   Its smaller off capacitance cut the lead through R3b by 0.9 degrees, and the notch with q5 high read
   28.6 dB at tt. The spread over the corners stayed, and C4 still had to grow.
2. A MIM C4 of 33 um square. 35.7, 34.9 and 39.0 dB at tt, slow and fast, but the pair spread from
   -0.27% (ff, 85 C, 1.62 V) to +0.28% (ss, 85 C, 1.98 V) of the null, and 27.6 dB at the latter.
3. C4 as a gate capacitor, whose capacitance does not follow the MIM corner, so that its lag scales as
   the lead does. This is the fix below.

Fix: C4 is an nfet_01v8_lvt of 32/8.25 um (about 2.3 pF in inversion) from c4n to vss. Its gate, c4n,
is connected to rz by a transmission gate on q5 (16/0.15 and 32/0.35 um) and parked on vref while q5 is
low, so that closing the gate moves only vz - vref. It is wide rather than long, so that its channel
resistance stays out of the lag. The gate's on-resistance in series with C4 adds a conductance across
R4 that grows as f0 squared and raises Q 5. With a gate of 4/0.15 and 8/0.35 um, Q 5 at code 0 (f0
1.87 MHz) at ss, low RC and -40 C rose from 5.27 to 5.36, over the trim_q_bp limit of 5.30; the wider
gate gives 5.28. The bandpass Q moves by under 0.3% at tt, slow and fast and the trim's Q 5 at codes
0, 16 and 31 by under 0.5%. The q5 step is 12.7, 8.6 and 15.3 mV at tt, slow and fast (14.8, 17.2 and
11.1 mV before, 20 allowed).

With q5 high the notch is 35.7, 42.5 and 37.3 dB deep at tt, slow and fast (49.0, 52.4 and 54.7 with
q5 low), with the pair within 0.05% of the null. At the crossings the pair lies within -0.10% and
+0.15% of the null, and the depth with q5 high runs from 21.2 to 45.2 dB:

===================================  ===========  ==========  ==============  ================
Crossing                             q5 high      q5 low      Pair to null    w0 loop, q5 high
===================================  ===========  ==========  ==============  ================
ss, high RC, 85 C, 1.62 V            35.4 dB      46.9 dB     +0.08%          -0.20 deg
ss, high RC, 85 C, 1.98 V            28.8 dB      42.1 dB     +0.15%          -0.39 deg
ss, low RC, -40 C, 1.62 V            37.1 dB      39.7 dB     +0.01%          -0.12 deg
tt, -40 C, 1.62 V                    27.1 dB      40.9 dB     -0.02%          +0.52 deg
tt, -40 C, 1.98 V                    30.4 dB      44.8 dB     +0.03%          +0.33 deg
tt, 85 C, 1.62 V                     45.2 dB      58.4 dB     +0.08%          +0.05 deg
ff, low RC, -40 C, 1.62 V            21.2 dB      34.2 dB     -0.06%          +1.08 deg
ff, low RC, -40 C, 1.98 V            22.9 dB      35.9 dB     +0.02%          +0.87 deg
ff, low RC, 85 C, 1.62 V             42.4 dB      55.6 dB     -0.10%          +0.08 deg
ff, high RC, 85 C, 1.98 V            28.7 dB      38.6 dB     +0.03%          +0.42 deg
===================================  ===========  ==========  ==============  ================

Null at the cold and high-supply crossings
------------------------------------------

With the pair on the null, the depth with q5 high is that of the null, which the w0 loop's phase error
p sets to about 0.2 / p. The lead device on C2 tracks the followers' lag over process and the passive
corners, but not over temperature and supply: it over-leads at -40 C (1.08 degrees at ff and 1.62 V,
0.52 at tt and 1.62 V) and under-leads at ss, 85 C and 1.98 V (0.39 degrees), which leaves 21 to 29 dB
at five crossings (the open items). Scaled from the w0loop runs, the lead resistance that each corner
calls for is about 850 Ohm at -40 C at every process, and 1270 to 1350 Ohm at 85 C, nearly
proportional to absolute temperature. The replica-biased triode device varies as the inverse root of
its mobility, so it falls less towards -40 C, and it moves by 2 to 3% between the ends of the supply
with vbp's current. Two bias schemes were run on a deck of the bias cell with the lead devices alone
at the same corners and compared with that resistance: the replica's source cascoded on vbpc changed
nothing, because the supply dependence is in vbp itself; a servo that holds a triode device at
n UT ln 4 over a weak-inversion pair's current left 0.72 degrees at ff, -40 C and 1.62 V against 0.91
with the replica. Neither went into the filter.

Runs
----

Figures of the fault are from ``signoff sim signoff/biquad.toml notch`` and ``signoff sim
bench/crossings.toml notch`` on 2026-12-25 with the circuit before the fix, every conveyor and the core
extracted from their drawings and the other cells on their schematics. Figures of the fix are from the
sign-off run and ``make crossings`` of the same day, and the w0 loop at the crossings of supply and
temperature from ``signoff sim bench/crossings.toml w0loop`` at each of them. They belong to the
circuit with the 5 kOhm Miller resistor; ``doc/crossings.txt`` now holds the runs with 7 kOhm
(``doc/notes/stability-double-injection.rst``), where the depths with q5 high move by under 0.15 dB.
