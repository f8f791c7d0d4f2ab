* drawn core: cc2 with c2, the q resistors and the q5 switch
.subckt core y1 y2 y3 x xs z vbn vbnc vbp vbpc vdd vss r3 rz vref q5

* cc2
xcc2 y1 y2 y3 x xs z vbn vbnc vbp vbpc vdd vss ddcc

* c2, five 2 pF units, top plate on v2
* each unit has 3.7k in series, a lead that grows with frequency as the followers' lag does,
* and it serves both loops that pass through c2
xc2a c2a vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2b c2b vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2c c2c vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2d c2d vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2e c2e vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xrc2a z c2a vss sky130_fd_pr__res_high_po w=1 l=10.2
xrc2b z c2b vss sky130_fd_pr__res_high_po w=1 l=10.2
xrc2c z c2c vss sky130_fd_pr__res_high_po w=1 l=10.2
xrc2d z c2d vss sky130_fd_pr__res_high_po w=1 l=10.2
xrc2e z c2e vss sky130_fd_pr__res_high_po w=1 l=10.2

* r4, four 5 k units
xr4a rz r4n1 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr4b r4n1 r4n2 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr4c r4n2 r4n3 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr4d r4n3 vref vss sky130_fd_pr__res_high_po w=1 l=14.2

* r3a, four units, equal to r4
xr3a r3 r3n1 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b r3n1 r3n2 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3c r3n2 r3n3 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3d r3n3 r3m vss sky130_fd_pr__res_high_po w=1 l=14.2

* r3b for q 5, units to vref; the last, short one sets q at tt on the transistor filter
xr3b01 r3m r3b1 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b02 r3b1 r3b2 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b03 r3b2 r3b3 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b04 r3b3 r3b4 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b05 r3b4 r3b5 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b06 r3b5 r3b6 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b07 r3b6 r3b7 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b08 r3b7 r3b8 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b09 r3b8 r3b9 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b10 r3b9 r3b10 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b11 r3b10 r3b11 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b12 r3b11 r3b12 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b13 r3b12 r3b13 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b14 r3b13 r3b14 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b15 r3b14 r3b15 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b16 r3b15 r3b16 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b17 r3b16 r3b17 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b18 r3b17 r3b18 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b19 r3b18 r3b19 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b20 r3b19 r3b20 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b21 r3b20 r3b21 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b22 r3b21 r3b22 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b23 r3b22 r3b23 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b24 r3b23 r3b24 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3btrim r3b24 vref vss sky130_fd_pr__res_high_po w=1 l=4.67

* lead across r3a for the q loop alone; its series resistor keeps cc3's load resistive at crossover
xca r3 rca sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xrca rca r3m vss sky130_fd_pr__res_high_po w=1 l=58

* q5 switch across r3b, on while q5 is low
* the gate sits at vref, so its on-resistance only adds to r3a and never moves f0
xtgn r3m q5b vref vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtgp r3m q5 vref vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58

* lag across r4 with q5 high, switched in by q5; it cancels the lead that r3b and the gate's
* capacitance give the q loop in that state, and it floats with q5 low
xc4 rz c4n sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
xc4sw c4n q5b vref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* q5 inverter
xinvp q5b q5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn q5b q5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates, removed once the core is drawn
cwz z vss 20f
cwrz rz vss 20f
cwr3 r3 vss 10f
.ends core
