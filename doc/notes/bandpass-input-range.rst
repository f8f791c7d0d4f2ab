Bandpass input range at Q 5
===========================

With q5 high the bandpass was driven at its centre frequency at the slow corner with the core
extracted (``make bp-range``). THD at vout was -51.3 dBc at 20 mVpp, -43.5 dBc at 40 mVpp and
-33.9 dBc at 70 mVpp, so the range for -46 dBc is 20 mVpp, against the 70 mVpp that the plan expected.

Cause: at f0 with Q 5 the node v2 swings 7.07 times the input, and the degenerated pairs of CC1 and CC3,
which see v2, leave their linear range well before the 0.3 V that they hold in the lowpass. The second
harmonic dominates.

Fix: none yet. The datasheet states the measured range, and the open item stands in the list of open
items. A larger range at Q 5 needs either a lower gain to v2 in that state or pairs with a wider linear
range at the slow corner, which costs noise or current.
