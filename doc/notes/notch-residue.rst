Notch residue with q5 high
==========================

With q5 high the notch was 12 to 19 dB deep at its own null, while with q5 low the same circuit gave
30 to 36 dB. The residue at the null was the same, about -35 dB of the input, in both states.

Cause: the null comes from the w0 loop (CC1 and CC2 around C1 and C2). A phase error p of that loop
leaves a residue of about 0.707 p at vz, whatever R3 is, while the passband gain of the notch is
R4/R3, 1 with q5 low and 0.141 with q5 high. For 30 dB at q5 high the w0 loop must be within 0.36
degrees at every corner. The followers' lag put it 1.4 degrees behind at tt.

Fix: a capacitor across R1 (0.24 pF, with 19 kOhm in series so that CC1's load stays resistive at
its crossover) leads the w0 loop by about the followers' lag at tt. A series resistor with each C1
unit did the same, but its lead is Rs/sqrt(R1 R2) at every corner while the followers' lag grows with
f0; the capacitor's lead grows with f0 too and left the better worst corner. The null with q5 high is
32 dB deep at tt and 23 to 27 dB at slow and fast, where the spread of the remaining lags is not
cancelled.
