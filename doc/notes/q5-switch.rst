On-resistance of the q5 switch
==============================

The transmission gate across R3b, with a 40 um nfet_01v8_lvt and an 80 um pfet_01v8_lvt, had 282 Ohm of
on-resistance at the slow corner (``core_switch`` block bench), against a budget of 200 Ohm.

Cause: at vref (0.9 V) on a 1.62 V supply both devices are barely on, and the NMOS gives 3.8 kOhm
alone, so the PMOS carries the gate.

Fix: the PMOS was widened to 120 um, for 194 Ohm at slow, 54 Ohm at tt and 33 Ohm at fast.
