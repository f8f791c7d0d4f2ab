PMOS threshold at the slow corner
=================================

A diode-connected sky130_fd_pr__pfet_01v8 (w=20, l=1) at 10 uA needs 1.23 V of gate drive at ss,
-40 C, which leaves 0.39 V of a 1.62 V supply for the NMOS side. The input pairs' drains could not stay
in saturation with gates at 1.05 V, and no cascode fitted under it.

Cause: the plain 1.8 V PMOS has a threshold near 1.1 V in the kit's models at the cold slow corner.

Fix: every PMOS of the bias, the conveyors and the buffers is sky130_fd_pr__pfet_01v8_lvt, which needs
0.77 V at the same point (0.58 V at tt).
