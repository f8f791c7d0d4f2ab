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
conveyor at a time into the transistor filter showed 0.37% from CC3. CC3's z current leads its load
current by 0.35 degrees at f0, and a lead in the Q loop lowers f0 by about sin(phi)/2Q. The lead comes
from the x stage also driving about 95 fF on x (the follower of the Miller capacitor, the small direct
capacitor and the wiring), whose current z copies and the load never sees.

Fix: the model carries a capacitance on x whose current z copies, fitted from the phase of iz over ix,
and an x inductance fitted from the x impedance, so the pole is fitted on the true source. A y input
capacitance was added too and moved f0 by 0.05%.

The rest of the error is the core's extraction
----------------------------------------------

The model's filter carries the core's schematic, while the transistor filter of the ``model_f0`` row
carries the extracted core. The ``model`` bench at tt, slow and fast on 2026-12-24 gave a model f0
0.62%, 0.81% and 0.35% over the extracted filter (0.93979, 0.76790 and 1.18281 MHz). ``make
lp-schematic`` on the same day ran the lowpass with every cell on its schematic and gave 0.94671,
0.77479 and 1.1889 MHz, so the extraction lowers f0 by 0.73%, 0.89% and 0.52%. Against that schematic
filter the model lies 0.11%, 0.09% and 0.16% low. The extraction thus accounts for all of each
``model_f0`` error, and the model itself sits 0.09 to 0.16% under the filter it was fitted for.

No fix is made: the model stays fitted on the conveyors, and the datasheet states both comparisons.
These figures belong to the class-A conveyor with only the core extracted.

With the class-AB conveyor
--------------------------

With the class-AB X stage, and the conveyors fitted from their extracted layout, the ``model`` bench of
``signoff run signoff/biquad.toml`` on 2026-12-24 gives a model f0 2.13%, 1.81% and 2.46% over the
filter with every conveyor and the core extracted (0.93512, 0.76503 and 1.18098 MHz), and ``make
lp-schematic`` gives 0.93187, 0.7666 and 1.1668 MHz with every cell on its schematic. The model now
sits 1.6 to 3.7% over the schematic filter, so it no longer carries the followers' lag as well as it
did: its single pole does not hold the push path and the zero of the Miller resistor. The row still
holds under 3%, with 0.54% to spare at fast. Fitting the follower with a second pole is the next
remedy; it is not made here.
