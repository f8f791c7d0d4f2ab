Bandpass input range at Q 5
===========================

On the class-A design, with q5 high, the bandpass was driven at its centre frequency at the slow
corner with the core extracted (``make bp-range``, since replaced by ``make swing-range``). THD at
vout was -51.3 dBc at 20 mVpp, -43.5 dBc at 40 mVpp and -33.9 dBc at 70 mVpp, so the range for -46 dBc
was 20 mVpp, against the 70 mVpp that the plan expected.

Cause: at f0 with Q 5 the node v2 swings 7.07 times the input, and the degenerated pairs of CC1 and CC3,
which see v2, leave their linear range well before the 0.3 V that they hold in the lowpass. The second
harmonic dominates.

Fix: the class-AB X stage and the wider, weak-inversion input pairs (``class-ab-x-stage.rst``) raise
the range. ``make swing-range``, which replaced the bandpass sweep, gives -47.4 dBc at 50 mVpp and
-40.9 dBc at 70 mVpp at the slow corner with every conveyor extracted (``doc/swing_range.txt``, with
C4 as a gate capacitor), so the range is 50 mVpp. The 70 mVpp stays out of reach and stands in the list of open items. A larger range
at Q 5 needs a lower gain to v2 in that state or pairs with a wider linear range at the slow corner,
which costs noise or current.
