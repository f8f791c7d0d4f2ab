Notch residue with q5 high
==========================

With q5 high the notch was 12 to 19 dB deep at its own null, while with q5 low the same circuit gave
30 to 36 dB. The residue at the null was the same, about -35 dB of the input, in both states.

Cause: the null comes from the w0 loop (CC1 and CC2 around C1 and C2). A phase error p of that loop
leaves a residue of about 0.707 p at vz, whatever R3 is, while the passband gain of the notch is
R4/R3, 1 with q5 low and 0.141 with q5 high. For 30 dB at q5 high the w0 loop must be within 0.36
degrees at every corner. The followers' lag put it 1.4 degrees behind at tt.

First fix: each C2 unit had 3.7 kOhm in series. The lead of that resistor grows with frequency, as
the followers' lag does, and it serves both loops that pass through C2 (the w0 loop and the Q loop). A
lead that is the same at every frequency (resistors in series with C1) or one that loads CC1's X node
(a capacitor across R1) left more of the lag at 5 f0. With q5 high the notch was 31.1 dB deep at tt,
22.0 at slow and 26.3 at fast.

Second cause: the resistor's lead follows R C2 over the corners, while the followers' lag is fixed in
time. The ``w0loop`` testbench splits the loop's phase error at its unity gain into the followers' lag,
the Z copies' phase, the Z output conductance and the lead. The followers lag 14 to 15 ns at every
corner, so their lag in degrees moves with f0 (0.76 to 1.18 MHz), and a lead fixed in degrees leaves
the slow corner 1 degree away from the fast one.

Fix: C2's bottom plate returns to vss through a triode nfet_01v8_lvt (``xlead``), whose gate comes from
a diode-connected replica at 4.8 uA. The device carries no DC current, so its vds stays near zero and
the signal does not move its gate drive. Its on-resistance follows the replica's overdrive, which rises
with temperature and falls at the slow process as the followers' lag does. A strongly inverted replica
(0.5/4) tracks best; one in weak inversion tracked less well than a fixed resistor. With the
present circuit the w0 loop is within 0.19 degrees at tt, slow and fast in both q5 states, and the
notch is 37.6 to 45.3 dB deep.
