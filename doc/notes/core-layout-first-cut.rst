Core layout, first cut
======================

Faults met while the core was first drawn by ``layout/core.py`` and checked with
``signoff extract`` and ``signoff run signoff/core.toml``.

LVS short of one pfet_01v8_lvt, with the nets a, ma and mb unmatched.
  Cause: the core and the DDCC both hold an instance named xca (the lead capacitor across R3a and the
  mirror cascode). The script kept devices by instance name, so the capacitor replaced the PMOS.
  Fix: devices inside the conveyor are kept by their path (``xcc2/xca``).

Fingers of the C2 lead device drawn on top of each other (licon, mcon and metal1 spacing, and LVS).
  Cause: Magic writes a cell whose geometry lies on the 10 nm grid without a ``magscale`` line, in
  10 nm units, and the script read every cell in 5 nm units. The 7.45 um device split into two
  3.725 um fingers was the first such cell.
  Fix: the script reads the scale of each cell, and finger widths and segment lengths are rounded to
  10 nm, which LVS takes within its 1%.

MIM capacitor spacing to unrelated metal3 (capm.11 in Magic, capm.2b_a in KLayout).
  Cause: a capacitor's top-plate strap turned from metal4 to metal3 0.55 um beyond the bottom plate,
  against 1.34 um.
  Fix: the via to metal3 stands 2.2 um beyond the plate's pin, and capacitor rows keep 3.5 um to their
  channels.

N-diffusion farther than 15 um from a P-tap (LU.2).
  Cause: 18 um tail fingers, with a channel above and below them, put the middle of a diffusion more
  than 15 um from the guard ring.
  Fix: every transistor is split into an even number of fingers of at most 10 um.

Metal3 area under 0.24 um² (m3.6).
  Cause: the riser of a port that meets a single track was 0.5 um long.
  Fix: every riser reaches 0.6 um beyond its outermost track.

Coupling between X and Z nodes in the extracted netlist (gx to gz 43 fF, mx to mz 29 fF).
  Cause: risers sorted by name put each X net beside its Z copy, and their tracks ran side by side
  from the risers to the rows.
  Fix: risers are sorted on the reversed name, which parts every X net from its copy. No X and Z pair
  couples by more than 12 fF (mx to mz), and gx to gz fell to 8 fF.

Metal4 to metal3 capacitance over the C2 units (888 fF from z to c2n, 4.4% of C2).
  Cause: Magic counts the overlap of the top-plate metal4 and the bottom plate as wiring capacitance,
  beside the MIM device itself.
  Fix: the top-plate contact covers 20% of each capacitor (``ccov 20``), which leaves 211 fF.

Wiring capacitance on the q network (r3 44 fF, r3m 118 fF, rz 64 fF, the conveyor's node a 93 fF).
  Cause: Ca, its series resistor, C4 and the q5 switch were drawn in blocks spread down the core, so
  r3m's riser ran 237 um along the left edge beside those of c2n and vbnl, and r3 and rz ran side by
  side for 120 um in the capacitor channel. Every riser had a column of its own, and any two tracks
  could be packed next to each other.
  Fix: Ca, its resistor and C4 were drawn in the row of the q array, and the two switch blocks
  follow it directly (C4 has since become a gate capacitor in the NMOS switch row). The quiet nets
  (r3m, r3, rz, x, z and a) get no neighbouring track or riser and take the columns and tracks
  nearest their pins, and risers share columns where their channels do not overlap. r3 fell to
  9 fF, r3m to 49 fF, rz to 30 fF and a to 54 fF, rz no longer couples to r3 or a, and the core is
  2% smaller.

Coupling of r3m to vref inside the q5 switch (33 fF).
  Cause: every finger of xtgn and xtgp is a unit of its own, drawn with its drain on the left, so the
  drain of each finger faced the source of the next across the unit gap.
  Fix: the switch fingers alternate their orientation, so that neighbours face drain to drain. About
  20 fF remains, which is the coupling of drain and source metal across each gate.

Coupling between X and Z (21 fF).
  Cause: x and z ran on neighbouring tracks for 140 um in the X stage's drain channel and for 73 um in
  the drivers' channel.
  Fix: both are quiet nets, so a free track lies between them, and x to z fell to 6 fF. With shared
  columns the sort on reversed names no longer parts an X-side riser from its Z copy, so a rule keeps
  every X-side net off the column and the track beside its copy.

The closed copy of the q5 switch (xtg4n, xtg4p) drawn in the X stage and mirror blocks.
  Cause: no list in the script named the two new devices, so each went to the end of a block of its
  kind, far from the switch that it must match.
  Fix: each copy is drawn beside its switch device, with the same fingers in the same orientation.
