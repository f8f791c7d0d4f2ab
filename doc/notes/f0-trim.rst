f0 trim
=======

R1 and R2 are strings in the ``passives`` cell (``circuit/passives.sp``). Each string has a fixed part
next to X and 31 segments towards vref, with a tap after the fixed part and after every segment. Code k
closes tap k of both strings to vref, so exactly one switch on each string carries the signal current,
and its terminals sit within a few percent of the X swing of vref. R1's fixed part is two of R2's units in
series, and each R1 segment is one device where R2 has two in parallel, so R1 is twice R2 at every code.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Value at tt, R2 at the default code
   * - fixed part of R2
     - res_high_po w=1 l=10.48
     - 66% of R2
   * - segment, codes 0 to 7
     - res_high_po w=5.73 l=2.275, two in parallel on R2
     - 1.78% of R2
   * - segment, codes 8 to 30
     - res_high_po w=5.73 l=3.425, two in parallel on R2
     - 2.35% of R2
   * - tap switch
     - nfet_03v3_nvt 40/0.5 on R2, 20/0.5 on R1
     - 55 Ohm on R2

The segments are wide because a w=1 head alone is about 190 Ohm, more than a whole step. The shorter
segments of the lowest codes keep the first steps, where the string is shortest, under 3% in f0.

Tap switches
------------

The switches are native devices (nfet_03v3_nvt). Their threshold is near zero, so with the gate at vdd
and the terminals at vref a 10 um device gives 225 Ohm at tt, 211 Ohm at slow and 235 Ohm at fast, and
342 Ohm at ss, 85 C. A transmission gate of 1.8 V lvt devices gives 2.1 kOhm at slow for the same width,
because both devices are barely on at 0.9 V on a 1.62 V supply; holding it under 150 Ohm would take some
150 um and about 90 fF of junction on each tap. The native switch on R2 has about 12 fF off, so the lead
that the off switches hang on the current-carrying string (design review P2) stays under 0.3 ns at code 31.

Noise of the closed switches: the first sign-off run with the strings failed in the ``noise`` bench's
post script, which found ``-nan`` for the two closed switches in ngspice's noise parts. Cause: the kit's
nfet_03v3_nvt model (BSIM4, tnoiMod 1) gives a negative channel noise power in strong inversion, whose
root ngspice prints as nan; a lone 40/0.5 switch with its gate at 1.8 V and its terminals at 0.9 V gives
a total of nan, with 10 uV to 5 mV across it, and a 1.8 V lvt device in its place does not. In the
filter the negative power is too small to turn the total negative. Fix: the post script gives such a
device no share, names it in a note, and prints their count (``rootless_devices``) and what the total
holds beyond the other devices' shares (``rootless_power_uv2``); the other shares must still add up to
the total within 1%. In the sign-off run of 2026-12-25 (the core and the conveyor extracted, the other cells on their
schematics) the two switches hold -0.17 uV squared of the 132 uVrms (17,400 uV squared) at tt,
so the noise figure is not moved by them; their true thermal noise is that of some 230 and 115 Ohm in
series with R1 and R2, which are 11.4 and 5.7 kOhm.

Leakage of the tap drivers: the first ``pd`` runs gave 3.64 uA with en low at fast (ff, 1.98 V, 85 C).
An ngspice operating point of the ``pd`` testbench's circuit with en low at those conditions, every
cell on its schematic and every device current saved, put 3.10 uA of it in the 32
drivers that pull the switches' gates up, 2/0.15 pfets that sit off with vdd across them at every open
tap (97 nA each), and 0.45 uA in the output buffer's drive pfet, whose output is parked at vss. Fix: the
gate is static, so the pull-up became 0.42/1, and the fast corner came to 0.54 uA in the same operating
point. The same leakage had flowed with the filter running, at 31 of the 32 taps.

Q 5 against the code
--------------------

First cut: the strings and switches alone, C1 as before. ``signoff sim signoff/biquad.toml trim --corner
tt`` (schematic cells with the core and the conveyor extracted) gave a bandpass Q of 7.16 at code 0, 4.97
at code 16 and 4.47 at code 31, against 5 +-6%.

Cause: the conveyors' followers lag more into a shorter string, and f0 rises as the string shortens, so the
lag of the w0 loop grows roughly as f0 squared across the codes, while the lead on C2 grows only as f0.
The same run with ideal resistors in place of the strings (scaled by 0.7, 1 and 1.3) gave Q 7.17, 4.99 and
4.54, so the switches and the strings' capacitance are not the cause.

Second cut: a res_high_po resistor in series with C1 for each band of four codes, falling with the code,
and 300 Ohm of C2's lead moved onto C1 so that codes above 16 can lead less than the default. Q 5 at
codes 0, 16 and 31 was 5.03, 5.02 and 5.08 at tt, but 4.39, 4.78 and 5.00 at slow and 6.69, 5.51 and
5.23 at fast. Cause: C2's lead is a triode device biased from a replica, which follows the followers'
speed over the corners, and the resistor does not.

Third cut: C1's lead is a triode nfet_01v8_lvt for each code, with its gate switched to a copy of the core's
lead replica while its tap is closed and to vss otherwise, so it follows the corners as C2's lead does.
The widths fall in eight bands of four codes, from 740 Ohm at codes 0 to 3 to 112 Ohm at codes 28 to 31
(tt), and C2's lead device went from 6.1 to 8.4 um (about 1.1 to 0.8 kOhm). Each tap's driver switches
its own lead device, so the one-hot lines of ``trim_ctrl`` serve both.

Moving lead from C2 to C1 raised f0 by 2.8% at every corner, and the strings' fixed part was
lengthened by 1.3% to bring the default code back. That cut failed the notch: ``signoff sim
signoff/biquad.toml notch`` gave 25.9, 27.9 and 22.3 dB at tt, slow and fast (30 needed), with the null
at 0.917 MHz and the lowpass f0 at 0.948 MHz at tt. Cause: in the loop equations the null sits where
R1 R2 C1 C2 puts it, but the poles carry a further term of k R1 C1 tau2, where k is the Q loop's gain
(R4/R3) and tau2 the lead on C2, so a lead on C2 lowers the poles against the null, and one on C1 does
not. Moving 300 Ohm off C2 raised the poles 3.4% above the null with q5 low, and the notch is read at
the lowpass f0.

Fix: the code's lead devices moved from C1 to C2. The core brings out the source of its lead device as
the pin c2s, and the code's device in the passives cell returns c2s to vss, in series with the core's
8.4 um device. At the default code the sum is 1.107 kOhm at tt (``lead_ohm`` of ``model_spread``),
as the core's 1.1 kOhm before the trim, so the notch is as it was (35.5, 39.5 and 34.5 dB). C1 returns straight to vss.

The lead on C2 now lowers f0 more at the low codes, where it is largest, which narrowed the range to
1.372 times the default f0 at code 0 (1.42 needed). The fixed parts were shortened to 67% of R at the
default code, the segments lengthened to 1.78% of R2 for codes 0 to 7 and 2.35% above, and the lead
devices given a width of their own for each code, interpolated against the string's resistance from
the eight bands of the previous cut, with 830 Ohm at code 0 and 66 Ohm at code 31. A first
interpolation gave 899 Ohm at code 0 and Q 5 of 4.61 there at tt, so the lowest codes lead less.

Figures of ``signoff sim signoff/biquad.toml trim``, ``trim_sweep`` and ``notch`` on 2026-12-24, with
the core and the conveyor extracted and the other cells on their schematics (the sign-off run gives
the figures of record):

.. list-table::
   :header-rows: 1

   * - Corner
     - Default f0
     - Code found
     - Trimmed f0
     - Q 5 at codes 0, 16, 31
     - Lowpass Q at 0, 31
     - Notch depth
   * - tt
     - 0.939 MHz
     - 13
     - 1.006 MHz
     - 4.85, 4.98, 4.95
     - 0.732, 0.721
     - 35.5 dB
   * - slow
     - 0.766 MHz
     - 5
     - 0.993 MHz
     - 5.00, 5.01, 4.92
     - 0.735, 0.720
     - 39.5 dB
   * - fast
     - 1.187 MHz
     - 25
     - 0.993 MHz
     - 5.16, 5.09, 5.04
     - 0.736, 0.725
     - 34.5 dB

At tt the largest step between neighbouring codes was 2.61% (codes 8 to 9), every step fell, and f0
spanned 1.446 to 0.750 times the default code's. The notch depths above were read at the f0 of the
other testbenches' lowpass fit, which with q5 high lies next to the null; read at the q-5 pole pair,
the same circuit gave 25.8, 29.9 and 24.2 dB at tt, slow and fast (the q-5 pole pair note).

Derate of the decoder's timing
------------------------------

The first flow of ``trim_ctrl`` was timed without the 5% derate that the specification asks of logic
at its slow and fast corners. Cause: the SDC set the clock, the port budgets, the driver and the load,
and no derate. Fix: ``flow/trim_ctrl.sdc`` sets ``set_timing_derate -late 1.05`` and ``-early 0.95``.
``signoff sim signoff/biquad.toml trim_flow --corner tt`` on 2026-12-25 then gave a setup slack of
57.37 ns (57.49 before), a hold slack of 0.50 ns (0.53) and 0.486 ns carried on to 1.98 V, with no DRC
violation and the same 82 cells.

Run time of the input-range sweep
---------------------------------

``make swing-range`` runs 55 transients of the whole filter in one deck. With the passives cell's
32 taps in the filter it stopped at signoff's default time-out of 30 minutes with 47 of them done on
a loaded machine, and at 20 minutes with 35 done on a quiet one. Its bench now allows 60 minutes
(``minutes = 60`` in ``signoff/biquad.toml``), and the run of 2026-12-25 finished after about 34 minutes of processor time.
