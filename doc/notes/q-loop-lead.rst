Lead across R3a for the Q loop
==============================

With q5 low the lowpass pole pair sat 4% above the notch null at tt, so the notch read at the lowpass
f0 was only 24.5 dB deep, and at fast the allpass mode rose 1.2 dB above its passband at 5 f0. The Q
loop (CC3, the node vz, CC2's y3 input) lagged by about 4 degrees at f0 and 21 degrees at 5 f0.

A capacitor of 1.1 pF across R3a (with 19 kOhm in series, and 0.35 pF across R4 to hold the q5-high
state) put the pole pair on the null in both q5 states at tt, and was taken out again.

Cause: a capacitor that large raises G3 above f0. The direct path from vin3 through CC3 to vz gained
4 dB at 5 f0, so the highpass, notch and allpass modes failed at every corner.

Fix: most of the lead now comes from C2's lead device (notch residue note), whose lead grows with
frequency and is shared with the w0 loop. Only the difference between the two loops is trimmed across
R3a, with about 0.24 pF and 9.5 kOhm, too small to move G3 at 5 f0. With q5 high, C4 across R4,
switched in by q5, cancels the lead that the capacitance on x3 and on the off q5 switch gives the Q
loop through R3b. Its kind and size are in the q-5 pole pair note. The modes hold at every corner.
