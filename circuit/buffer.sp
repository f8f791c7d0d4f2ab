* two-stage miller amplifier, used as a unity follower
.subckt buffer inp inn out vbn vdd vss en

* input pair and tail
* As the output buffer, inp sits on vz with about 20 kohm behind it. The pair is kept small because
* its gate capacitance lets the moving tail pull inp along, which costs loop phase at the crossover.
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ three vbn units, 29 ua, sets gm1 and the crossover
xinn n1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ weak inversion, small gate capacitance
xinp n2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ weak inversion, small gate capacitance

* mirror load
xload1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ long for first-stage gain, density of the drive
xload2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ long for first-stage gain, density of the drive

* output stage
xdrive out n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=0.7 ad=36.25 as=36.25 pd=250.58 ps=250.58 $ vsg matches the mirror, gm near 1.3 ms
xsink out ng vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ 120 ua, short for a small gate load on n2
xparkg n2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 $ holds the drive off with en low, small on the miller node

* The sink gate is held at vbn through a large resistor and driven from n2 through a capacitor, so
* above about 100 kHz both output devices push. The sink is 0.5 um long, which keeps its gate near
* 0.24 pF. Nearly 90% of the n2 swing then reaches it, and n2 carries little more than that gate.
* Its current does not track the 1 um vbn unit exactly and runs 110 to 128 ua over the corners.
xcouple n2 ng sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ 2.3 pf, ten times the sink gate
xhold vbn ng vss sky130_fd_pr__res_high_po w=1 l=2000 $ 650 kohm, corner near 90 khz

* miller compensation
xzero n2 nz vss sky130_fd_pr__res_high_po w=1 l=6 $ 2 kohm, zero near 90 mhz, more would flatten the loop gain at slow
xmiller nz out sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pf, crossover near 55 mhz

* wire estimates
cn2 n2 vss 10f $ estimate, n2 spans the output devices
cout out vss 20f $ estimate, output strap to the pin
.ends buffer
