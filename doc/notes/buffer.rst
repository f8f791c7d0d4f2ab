Buffer
======

Six faults were met while the two-stage buffer was sized against its block benches and in the filter.

Loop bench read -69 dB at low frequency.
  Cause: the broken-loop input shared the AC-driven source of the closed-loop follower.
  Fix: a separate DC-only source drives inp in the loop bench.

Output impedance stayed at 42 to 52 Ohm whatever the Miller capacitor.
  Cause: with 0.5 um mirror devices the first stage had a gain near 25, and that term set the
  impedance as much as the loop bandwidth did.
  Fix: 1 um mirror devices, for a first-stage gain near 70.

Systematic offset of 3.2 mV and low first-stage gain at fast.
  Cause: the 0.5 um output PMOS needed 150 mV less gate drive than the 1 um mirror, which left the
  second mirror device 0.28 V.
  Fix: a 100 um by 0.7 um output PMOS, whose gate drive matches the mirror's. Offset is under 0.5 mV.

Output impedance at fast still near 46 Ohm.
  Cause: the output transconductance is held near 1.1 mS by the current budget, and the 2 pF load
  limits the loop bandwidth.
  Fix: the output sink's gate is held at vbn through 400 kOhm and driven from the first stage through
  1 pF, so both output devices push above about 270 kHz. Fast reaches 37 Ohm.

Gain margin of only 4 dB at slow.
  Cause: a 4.5 kOhm nulling resistor put the zero below the second pole, and the loop gain flattened
  near 0 dB from 30 to 60 MHz.
  Fix: a 2 kOhm nulling resistor with a 1.06 pF Miller capacitor, for at least 9.3 dB.

Loop margin of the output buffer in the filter, 49.7 degrees at fast against 64.7 in its block bench.
  Cause: in the filter inp is vz, a node of about 20 kOhm. The 60/2 input devices had about 0.45 pF of
  gate capacitance each, so as inn moved, the shared source node pulled inp along through the 20 kOhm,
  with a lag near 16 MHz, under the crossover. The closed follower peaked by 1.4 dB near 10 MHz and
  lifted the filter's allpass mode past +1 dB at 5 f0 at fast.
  Fix: 30/0.5 input devices, an eighth of the gate area at the same current. The margin
  with inp fed through 20 kOhm is 68 degrees at fast, and ``buffer_loop`` keeps that case.
