DDCC, output noise
==================

The first cut gave 458 uVrms at the filter's output (1 kHz to 1 MHz, tt) against 150 uVrms, 411 of it
flicker noise.

Cause: each Z node collects the noise of the X-stage sink, the Z-copy sink and the two drivers, since
the X loop cancels the X-side noise at X by moving the drivers and the Z copy follows them. The 34 uA
sinks were 36/1 devices with little gate area, and the split tails (10/1) put their noise into the
pair's differential current.

Fix: the class-A current fell to 24 uA in long nfet_01v8_lvt sinks (29/8), whose low gm/I on the
regular-vt vbn lowers their thermal noise too, and the tails became 36/8. The output noise fell to
181 uVrms. Lower class-A currents broke the fast-corner margin of the Miller loop (its right-half-plane
zero), and a larger Miller capacitor slowed the followers to 5 to 10 MHz and broke the filter's modes.

Hazard met on the way: the current per square of an lvt device on vbn rises with its length (the
threshold falls from 0.587 V at l=1 to 0.535 V at l=4), so long sinks were sized from currents measured
at each corner.
