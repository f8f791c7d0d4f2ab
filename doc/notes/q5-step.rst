Output step on a q5 change
==========================

C4 (then 21 um square, about 0.9 pF, now 25 um square) lies between rz and its plate c4n, and xc4sw connects c4n to vref
while q5 is high. With the inputs quiet, a q5 edge should move the output by no more than the
switches' own feedthrough. Before this change the edge to q5 high moved it by 202 mV at tt, 221 mV at
slow and 182 mV at fast, and the output needed 1.8 us (fast) to 3.4 us (slow) to come back within
1 mV. The edge to q5 low moved it by 9 to 10 mV. These figures are from the ``q5_step`` testbench on
the earlier circuit, with the core extracted from its drawing.

Cause: with q5 low, c4n had no DC path. Leakage held it at 1.50 V at tt, while vz and vref rest at
0.9 V. Closing xc4sw put C4, charged to about 0.6 V, between vz and vref. vz fell by about 0.3 V
within 10 ns, and the Q loop rang out at Q 5.

Fix: ``xc4park``, an nfet_01v8_lvt of 0.42/0.15 um with its gate on q5b, parks c4n on rz while q5 is
low. C4 then holds no charge, and closing xc4sw moves only vz - vref, a few millivolts at rest. The
device carries no DC current, so it is the smallest that the kit allows, which keeps its charge
injection and its load on c4n small. At slow its source sits at 0.9 V with 1.62 V on the gate, close
to threshold. It holds c4n on vz at rest, and takes about 5 us to remove the 0.7 mV that opening
xc4sw leaves on c4n at the edge to q5 low. That is harmless because q5 is a static setting.

Placement: while the drawing had no place of its own for ``xc4park``, the device went to the end of
the conveyor's X stage. Its q5b and c4n wires then coupled 12 to 13 fF each into CC2's mirror nodes
(mx and mz), and the edge to q5 low moved the output by 38 mV at tt (read with 10 ns steps). The
device belongs in the NMOS switch row beside ``xtgn``.

What remains on both edges is a spike of about 4 ns from the q5 gates themselves, which was also
present before this change. Its peak needs time steps of at most 0.5 ns. On one extracted core at tt
the edge to q5 high read 13.8 mV with 10 ns steps, 17.0 mV with 1 ns, 15.0 mV with 0.5 ns and 15.2 mV
with 0.25 ns.

Testbench
---------

``q5_step`` drives q5 through the harness's 1 kOhm from a PWL with 10 ns edges: low to high at 2.5 us,
back at 7.5 us, and the record ends at 12.5 us. The inputs rest at vcm through 1 kOhm. Both edges are
taken at q5's mid swing, and the post script measures each one as follows.

==============  ==================================================================================
Figure          Definition
==============  ==================================================================================
rest value      mean of vout over the 2 us that end 0.1 us before the edge
glitch          largest distance of vout from the rest value, from 0.1 us before the edge to the
                next edge (or the end of the record)
final value     mean of vout over the last 2 us before the next edge (or the end of the record)
settle          time from the edge until vout stays within 1 mV of the final value
==============  ==================================================================================

vout must stay within 1 mV of the final value for the last 2 us of each edge's window, and within
1 mV of the rest value before the first edge. Otherwise the script fails and prints no figure, as it
does for a record that starts less than 2.1 us before the first edge, a window shorter than 4 us, or
a q5 record without one rising and one falling edge. The record leaves 3 us to settle after each
edge. The circuit before this change needed 3.4 us at slow, so at that corner it took a 26.5 us
record to measure.

Runs
----

``signoff run signoff/biquad.toml`` of 2026-12-24, with the core and the conveyors extracted from their
drawings (``xc4park`` in the switch row, C4 25 um square) and the bias and buffers on their schematics:

======  ==============  ==============  ==============  ==============
Corner  glitch q5 high  settle q5 high  glitch q5 low   settle q5 low
======  ==============  ==============  ==============  ==============
tt      14.5 mV         0.038 us        10.5 mV         0.017 us
slow    16.4 mV         0.039 us        9.7 mV          0.013 us
fast    12.3 mV         0.039 us        10.7 mV         0.29 us
======  ==============  ==============  ==============  ==============

At the crossings (``make crossings`` of the same day) the largest glitch was 19.0 mV, at ff and -40 C,
under the 20 mV of the q5_glitch row. ``doc/crossings.txt`` now holds the crossings of the present
circuit, whose largest glitch is 17.8 mV (ff, high RC, 85 C).

The switch does not move the filter. With every block on its schematic, the lowpass f0 at tt is
0.94671 MHz without ``xc4park`` and 0.94673 MHz with it. Two extracted cores drawn from the same
scripts and netlists, without and with the device, differ by 0.1% in lowpass f0 and by 0.3 dB in notch depth with q5 low at
tt, and not at all in bandpass Q or in notch depth with q5 high.

C4 has since become a gate capacitor from c4n to vss, connected to rz by a transmission gate on q5
and parked on vref while q5 is low (the q-5 pole pair note), so closing the gate still moves only
vz - vref. The figures above belong to the 25 um MIM C4. The results table of the README gives
today's q5_glitch and q5_settle.
