Notch residue with q5 high
==========================

With q5 high the notch was 12 to 19 dB deep at its own null, while with q5 low the same circuit gave
30 to 36 dB. The residue at the null was the same, about -35 dB of the input, in both states.

Cause: the null comes from the w0 loop (CC1 and CC2 around C1 and C2). A phase error p of that loop
leaves a residue of about 0.707 p at vz, whatever R3 is, while the passband gain of the notch is
R4/R3, 1 with q5 low and 0.141 with q5 high. For 30 dB at q5 high the w0 loop must be within 0.36
degrees at every corner. The followers' lag put it 1.4 degrees behind at tt.

Fix: each C2 unit has 3.7 kOhm in series. The lead of that resistor grows with frequency, as the
followers' lag does, and it serves both loops that pass through C2 (the w0 loop and the Q loop). A
lead that is the same at every frequency (resistors in series with C1) or one that loads CC1's X node
(a capacitor across R1) left more of the lag at 5 f0. With q5 high the notch is 31.1 dB deep at tt,
22.0 at slow and 26.3 at fast. The resistor's lead follows R C2 over the corners, while the
followers' lag is fixed in time, so the slow corner is over-led and the fast one under-led.
