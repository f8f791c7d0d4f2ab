* two-stage miller amplifier, used as a unity follower
.subckt buffer inp inn out vbn vbp vdd vss

* vbp is not used here and stays only for the port order
* input pair and tail
* As the output buffer, inp sits on vz with about 20 kohm behind it. The pair is kept small because
* its gate capacitance lets the moving tail pull inp along, which costs loop phase at the crossover.
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice the vbn unit, 19 ua
xinn n1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ weak inversion, small gate capacitance
xinp n2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ weak inversion, small gate capacitance

* mirror load
xload1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for first-stage gain
xload2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for first-stage gain

* output stage
xdrive out n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7 ad=29 as=29 pd=200.58 ps=200.58 $ vsg matches the mirror, gm near 1 ms
xsink out ng vss vss sky130_fd_pr__nfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ nine vbn units, 90 ua

* The sink gate is held at vbn through a large resistor and driven from n2 through a capacitor.
* Above about 300 kHz both output devices then push, which roughly doubles the output transconductance.
xcouple n2 ng sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, twice the sink gate
xhold vbn ng vss sky130_fd_pr__res_high_po w=1 l=1230 $ 400 kohm, corner near 270 khz

* miller compensation
xzero n2 nz vss sky130_fd_pr__res_high_po w=1 l=6 $ near 1/gm of the output, keeps gain margin
xmiller nz out sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.06 pf, crossover near 30 mhz for zout

* wire estimates
cn2 n2 vss 10f $ estimate, n2 spans the output devices
cout out vss 20f $ estimate, output strap to the pin
.ends buffer
