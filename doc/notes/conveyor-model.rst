Fitting the conveyor model
==========================

The Verilog-A conveyor was fitted to the DDCC's block runs and its filter compared with the transistor
filter on lowpass f0 (``model`` bench). Three faults were met on the way.

The x port loaded the pole node
-------------------------------

The pole is an internal node driven through a unit conductance scaled to 1 mS. The first model took the
x current from that node through Rx, so the node's 1 kOhm source sat in series with the load, the
follower gain fell to 0.88 into 10 kOhm, and the model's f0 lay 10% under the transistors'.

Fix: the x branch is driven from a copy of the pole voltage (``V(q) <+ V(p)``), which draws nothing from
the pole node.

The corner's supply was overridden
----------------------------------

The bench composes its own decks from the block and filter testbenches. The signoff header came first
and the testbench's ``.param vdd=1.8`` came after it, so every run of the bench was at 1.8 V. At slow the
transistor filter gave 0.770 MHz against the lp row's 0.768 MHz.

Fix: the corner's ``.param`` lines are repeated at the end of every composed deck, as signoff does with
its own decks. The transistor f0 of the model bench now equals the lp row's at tt, slow and fast.

The model's f0 lay about 1.3% high
----------------------------------

With Rx, the pole, Go and Cz the model's f0 was 1.0 to 1.6% over the transistors'. Swapping one
conveyor at a time into the transistor filter showed 0.37% from CC3 and about 0.5% from the core's
extraction, which the model's filter does not carry. CC3's z current leads its load current by
0.35 degrees at f0, and a lead in the Q loop lowers f0 by about sin(phi)/2Q. The lead comes from the
x stage also driving about 95 fF on x (the follower of the Miller capacitor, the small direct
capacitor and the wiring), whose current z copies and the load never sees.

Fix: the model carries a capacitance on x whose current z copies, fitted from the phase of iz over ix,
and an x inductance fitted from the x impedance, so the pole is fitted on the true source. The error is
0.62% at tt, 0.81% at slow and 0.35% at fast. A y input capacitance was added too and moved f0 by 0.05%.
