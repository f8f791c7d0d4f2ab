Class-AB X stage and the rated swing
====================================

Every mode other than the lowpass distorted at 0.3 Vpp at the lowpass f0, because the X stage of each
conveyor could sink no more than its class-A current (26 uA at fast, 36 uA at slow) while the X
currents of the bandpass, highpass, notch and allpass reach 25 to 28 uA. The ``swing`` testbench on the
class-A design, with every block on its schematic, gave -36.1, -34.2 and -27.5 dBc at tt, slow and
fast (highpass, highpass and allpass worst).

Fix
---

A push device beside each sink (``xpx``, ``xpz``) shares one gate (``ng``), which node a drives through
``xcp`` (about 2 pF) and ``xrp`` holds at a replica's voltage (``xpd`` fed 0.25 uA). The X stage and its
Z copy get the same push, so the copy still follows (``ddcc_beta`` gives beta within 0.0001 of 1 from
0.75 to 1.05 V at every corner, ``doc/blocks.txt``). The push devices idle at 0.25 uA and added
10 uVrms of output noise on the schematic. The
hold corner is near 110 kHz rather than under 1 kHz: a hold of hundreds of megaohms needs a MOS
pseudo-resistor, which leaves the push devices' rest current undefined for milliseconds after power-up,
and under 100 kHz the X currents fall with the capacitor currents and the class-A sink carries them.

The push alone left two limits, found by probing node voltages in the worst modes:

- At slow, node a sits 0.99 V under vdd, so the drains of the first pairs have little room above their
  sources, and the tails of CC1's and CC3's first pairs left saturation (sources down to 0.10 V) while
  v2 and the input fell together in the highpass.
- At fast, node a must rise about 0.25 V to engage the push, which reaches the saturation limit of the
  mirror's cascode (about 0.38 V under vdd).

The input pairs were made wider and run in weak inversion, which lowers their gate-source voltage, and
the drivers' degeneration was halved. The mirror's cascodes were widened to 80 um.

Attempts
--------

Each line is the ``swing`` testbench at tt, slow and fast, worst mode in dBc, run with ``signoff sim``
on 2026-12-24. The limit is -46 dBc. Lines 1 and 2 ran with every block on its schematic
(``--schematic``), line 3 with every conveyor and the core extracted (``signoff run
signoff/biquad.toml``).

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - slow
     - fast
   * - Class-A X stage (before), schematic
     - -36.1
     - -34.2
     - -27.5
   * - 1. Push devices coupled from node a, idle 0.25 uA, schematic
     - -42.1
     - -36.1
     - -40.0
   * - 2. As 1, with 48/1 input pairs and halved driver degeneration, schematic
     - -46.5
     - -44.8
     - -41.9
   * - 3. The present circuit, every conveyor extracted
     - -47.9
     - -44.3
     - -39.2

Tried and dropped, each worse at fast or over the noise budget: push idle of 0.1, 1 and 10 uA, 48 um
push devices, drivers of 24 and 36 um, tails 50% stronger, regular-vt sinks (149 uVrms of noise), and the
class-A sinks' own gates coupled from node a. With the first pairs' bodies on their sources the slow
corner gained 4 dB, which would need each pair device in its own deep n-well.

Extraction and the loops
------------------------

Attempt 2 with every conveyor extracted failed two locked rows at fast. CC3's follower with q5 high
kept 44.5 degrees of margin, because the 48/1 pairs put their gate on x. The push devices' gates, seen
from node a through ``xcp``, slowed every follower, most at fast where the drivers' gain into R2 is
lowest, so the w0 loop lagged 0.5 degrees more at fast than at tt and the notch with q5 high fell to
23 dB there. The present circuit has 32/0.7 um pairs, push devices of 8/0.25 um (a quarter of the gate
area), and a resistor in series with a smaller Miller capacitor, whose zero lifts the margin: with
5 kOhm, 51.8 degrees at fast as a series source alone read it (7 kOhm since, after double injection,
``doc/notes/stability-double-injection.rst``). C2's lead device (6.1 um) and C4 (25 um square) were sized again,
which brings the notch to 36.1, 40.5 and 33.4 dB at tt, slow and fast (``signoff run
signoff/biquad.toml`` of 2026-12-24).

What is left
------------

At fast CC2 drives R2 (5.1 kOhm there) with up to 28 uA. Its output stage has a voltage gain of about
one into R2, so the follower's loop gain is only 3.5 to 8 between 1.2 and 2.4 MHz and the push-pull
stage's nonlinearity is divided by no more than that. The notch at 2 f0 and the allpass are the worst
modes there (-39.2 and -39.7 dBc). A folded-cascode first stage, which frees node a from the pairs'
drains, or C1 = 2 C2 with R1 = R2, which cuts CC2's X current by a third, are the remedies left. The
row stays open in the pending list with its figures.
