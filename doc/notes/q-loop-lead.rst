Lead across R3a for the Q loop
==============================

With q5 low the lowpass pole pair sits 4% above the notch null at tt, so the notch read at the
lowpass f0 is only 24.5 dB deep. The Q loop (CC3, the node vz, CC2's y3 input) lags by about 4 degrees
at f0, from the followers and about 150 fF on vz.

A capacitor across R3a (1.1 pF with 19 kOhm in series, and 0.35 pF across R4 to hold the q5-high
state) put the pole pair on the null in both q5 states at tt. It was taken out again.

Cause: the same capacitor raises G3 above f0. The direct path from vin3 through CC3 to vz gained
4 dB at 5 f0, so the highpass, notch and allpass modes failed their limits at 5 f0 at every corner.

Open: the Q-loop lag has to fall at its source (faster followers, less capacitance on vz).
