Power-down
==========

en low powers the filter down. The bias cell opens the ibias pin with a series switch (``xseries``,
nfet 4/0.5) between the pin and the reference diode, pulls vbn to vss and vbp and vbpc to vdd, and
inverts en into enb for the parking devices of the top. With vbn at vss and vbp at vdd every tail,
mirror, class-A sink and class-AB push device of the conveyors and buffers is off, and each buffer's
Miller node n2 is pulled to vdd, which holds its output drive off. trim_ctrl opens every tap while en
is low, so the strings carry no current through a switch.

With the pin open, the host's source runs out of headroom and its current stops. Pulling the
reference diode's gate to vss instead would leave the host's 10 uA flowing into vss, ten times the
1 uA limit (design review P4).

Levels with en low
------------------

.. list-table::
   :header-rows: 1

   * - Nodes
     - Level
     - Held by
   * - vbn
     - vss
     - ``xparkn`` in the bias cell
   * - vbp, vbpc
     - vdd
     - ``xparkp``, ``xparkpc`` in the bias cell
   * - vref, v1, v2, x1, x2
     - vdd
     - small pfets in the top
   * - x3, vz
     - vdd
     - vref through R3 and R4
   * - vout
     - vss
     - a small nfet in the top

vref, v1, v2, x1 and x2 are parked at vdd because the idle conveyors' leakage takes them there anyway.
Parked at vss, they would draw about 1 uA at tt through the conveyors' off drivers. vout is parked at
vss, where its load returns. Every parking device is small and long, since it only has to hold leakage.

Runs
----

Every figure below is from the sign-off run ``signoff run signoff/biquad.toml`` of 2026-12-25 (SIGNOFF
OPEN, with swing_thd open), with the conveyors and the core from their extracted layouts and the bias,
the buffers and the passives on their schematics.

The ``pd`` testbench feeds ibias from a PMOS mirror whose output device runs from vdd, so the reference
current is part of the supply current, runs the filter for 20 us and takes the supply current over the
last 20 us of 180 us with en low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pin current, running
     - Supply current, en low
     - Pin current, en low
   * - tt
     - 9.996 uA
     - 0.0109 uA
     - 2.2 pA
   * - slow
     - 9.970 uA
     - 0.0041 uA
     - 1.6 pA
   * - fast
     - 10.014 uA
     - 0.588 uA
     - 18 pA

The row pd_current holds the supply current with en low to 1 uA at tt, and a stretch row
(pd_current_every_corner) holds it to the same 1 uA at every corner. At fast (ff, 1.98 V, 85 C) it is
0.588 uA of off-state leakage, of which the host's source carries 18 pA, and the output buffer's drive
pfet, with vout parked at vss, about 0.45 uA (an operating point with every device current saved).

The first runs gave 3.64 uA at fast: 3.10 uA of it leaked through the 32 tap drivers' 2/0.15 pull-up
pfets, which sit off with vdd across them at every open tap. They drive a static gate, so they became
0.42/1 (``doc/notes/f0-trim.rst``).

The ``wake`` testbench starts from the settled power-down state, raises en at 5 us and measures the
time until vout stays within 1 mV of its final value, in the lowpass with q5 low and every input at
vcm. It takes 11.7 us at tt, 16.6 us at slow and 7.5 us at fast, against 20 us (row wake_us).

The ``order`` testbench brings up vdd, ibias and en in the order that ``.param order`` gives, 20 us
apart, lets the filter run until 110 us and takes en low again. ibias comes from a PMOS source on a
host supply that is up from the start, so it can arrive before vdd. At tt (``--at
order=1,2,3,4,5,6``) every order gave the same state: vout 2.08 mV above vcm while running (rows
order_run_offset, at most 10 mV), 0.0155 uA with en low, the host's current into the pin counted
(order_pd_current), and every parked node within 0.015 mV of its rail (order_park_error, at most
20 mV).

A first version of the testbench held all eight cases in one deck, six orders and two with en held
low. It ran for more than 25 minutes at tt without finishing and was stopped, so each order is now a
run of its own.
