Notch residue with q5 high
==========================

With q5 high the notch was 12 to 19 dB deep at its own null, while with q5 low the same circuit gave
30 to 36 dB. The residue at the null was the same, about -35 dB of the input, in both states.

Cause: the null comes from the w0 loop (CC1 and CC2 around C1 and C2). A phase error p of that loop
leaves a residue of about 0.707 p at vz, whatever R3 is, while the passband gain of the notch is
R4/R3, 1 with q5 low and 0.141 with q5 high. For 30 dB at q5 high the w0 loop must be within 0.36
degrees at every corner. The followers' lag put it 1.4 degrees behind at tt.

Fix: each of the five C1 units has 2.1 kOhm in series, a lead of Rs/sqrt(R1 R2) at f0 that is the same
at every corner. The null with q5 high is 32 dB deep at tt. The followers' lag scales with f0 and the Z
output resistance moves the loss of each capacitor node, so the w0 loop is still 0.6 degrees ahead at
slow and 0.6 behind at fast, where the depth is 19 and 21 dB.
