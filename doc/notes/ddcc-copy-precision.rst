DDCC, precision of the Z copy
=============================

Three faults of the conveyor showed in the filter's notch, Q and mismatch rows.

Miller current missing from the copy.
  Cause: a Miller capacitor from node a to x draws its current from x, and the Z copy does not carry
  it, so iz = ix + s (Cc + Cx) vx, a lead of R (Cc + Cx). With 288 fF and CC3's 141 kOhm (q5 high)
  the y-to-z phase led by 14.7 degrees at 1 MHz, and the notch was 12 dB deep.
  Fix: the capacitor hangs on an nfet_01v8_lvt source follower of x (19 uA), so no Miller current is
  drawn from x. A 10 fF capacitor from node a to x stays, to hold the margin above the follower's own
  pole. The y-to-z phase at 1 MHz is -1.5, -0.9 and +2.8 degrees with 11.85k, 20k and 141k.

Low X gain.
  Cause: the first stage had a gain near 19, for an X gain of 0.968 to 0.99 at tt and 0.935 at fast.
  The lowpass DC gain goes as CC3's X gain, and 30% of the mismatch samples at slow missed 0.5 dB.
  Fix: a wide-swing cascoded mirror on vbpc. The X gain is 0.987 at tt and slow, the offset under
  0.3 mV, and every one of the 40 samples at slow holds.

Output conductance of the X stage.
  Cause: the copy is off by gout (vx - vz). In CC3 with q5 high vz is 0.14 vx, and gout near 1.1 uS
  put the copy 13% high. Longer PMOS cascodes brought gout to 0.31 to 0.82 uS, but at slow the
  drivers had only 0.18 to 0.23 V under the shared vbpc cascodes, the Z output resistance was 1.4 MOhm
  there, and the bandpass Q spread from 4.1 (slow) to 5.2 (fast) for one setting of R3b.
  Fix: a local cascode bias inside the conveyor (a branch from vbn) gives the drivers about 0.35 V,
  and folded common-gate boosters regulate the cascodes of the X stage and the Z copy alike. The Z
  output resistance is 34 to 52 MOhm, gout 0.02 to 0.03 uS, and the bandpass Q stays within 4.7 to
  5.2. The drivers' noise now reaches Z whole, and the filter's output noise rose from 172 to
  204 uVrms.
