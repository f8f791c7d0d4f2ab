Conveyor drawn as its own cell
==============================

Faults met while the conveyor was moved out of the core into ``layout/ddcc.py`` and placed by the
core as the subcell ``ddcc``, checked with ``signoff extract`` and ``signoff run`` on
``signoff/ddcc.toml`` and ``signoff/core.toml``. The conveyor's netlist changed while it was drawn
(the class-AB push devices came in, then wider pairs and cascodes), so each figure below compares two
layouts of one netlist. Capacitances are Magic's wiring capacitance in the extracted netlist.

One riser for each joint of an unlisted resistor (99 for ``xrp``).
  Cause: a device that no list named was appended to its block unit by unit, so the segments of
  ``xrp`` (2000 um, 100 segments) kept one orientation and every joint met two channels. The core
  script's old rule had the same fault. The conveyor grew to 413 x 329 um.
  Fix: an unlisted device is placed whole, and its resistor segments alternate as in a listed group.
  The conveyor was 294 x 212 um.

Booster node mx beside gz (17.7 fF).
  Cause: once the port risers ran down to the foot of the cell, the riser columns were packed in
  another order, and the rule that parts X-side from Z-side nets only kept each net off its own copy
  (mx off mz, gx off gz).
  Fix: an X-side net keeps off the column and the track beside every Z-side net. mx to gz fell to
  5 fF.

Coupling between the inputs in the core (y1 to y2 8.0 fF, y2 to y3 7.9 fF).
  Cause: every port of CC2 had a track in the channel under the conveyor and a riser in the core,
  side by side for about 40 um.
  Fix: a core port that only the conveyor uses (y1, y2, y3, x, xs, vbn, vbpc) is labelled in the
  core's top cell on the conveyor's own pin, with no track or riser. y1 to y2 fell to 3.2 fF.

Capacitance on X and the inputs from the port risers (x with xs 82.5 fF, y3 15.3 fF).
  Cause: the port risers run down to the foot of the cell, and the blocks of the flat core were kept
  in their order, with the tails under the pairs and the X stage two blocks above the foot. In the
  filter xs is tied to x, and y3 of CC1 and CC3 is on vref, so y3 to xs loads their X nodes as well.
  Fix: the X stage and the pairs are the last two blocks, and the tails and capacitors move up under
  the mirror. x with xs fell to 74.1 fF and y3 to 12.3 fF, at 7 fF more on the mirror node b.

Long tracks on x, z and fb (x with xs 74.1 fF, z 33.2 fF, fb 100.6 fF, x to mz 11 fF).
  Cause: the follower and the X and Z cascodes were the last groups of the X stage's row, and the
  cascode PMOS the second group of the drivers' row, so the tracks of x, z and fb ran the length of
  both rows beside and under the booster straps.
  Fix: the groups on x, z, a and fb come first in their rows, nearest the risers. x with xs fell to
  43.6 fF, z to 24.4 fF, fb to 72.3 fF and x to mz to 2.4 fF. On a copy of the filter's
  configuration with every conveyor extracted (``signoff sim`` of the loops testbench at fast), CC3's
  least margin with q5 high rose from 43.8 to 46.2 degrees.

Push gate resistor at the far end of the resistor row (ng 155 fF, vhp 116 fF).
  Cause: ``xrp`` had no place of its own, so it was drawn after the other resistors, about 250 um
  from the risers, and ng and vhp ran back along the whole row side by side.
  Fix: ``xrp`` has a block of its own at the top of the cell, cut into 40 segments. ng fell to
  117 fF and vhp to 94 fF, and the cell is 210 x 277 um instead of 296 x 216 um.

rz rose from 21 to 33 fF when the C4 parking switch (``xc4park``) was added.
  Cause: the new device ties rz to the switch_n block, so rz's riser runs past the q array's block
  to the NMOS switch block.
  Fix: switch_n is drawn directly under the q array, above the PMOS switch block. rz is 30 fF.
