conveyor characterisation for the model: cc1, cc2, cc3 with q5 low and high, each with its own x load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/bias.sp
.include ../../circuit/ddcc.sp
.param vdd=1.8 vcm=0.9 ibias=10e-6

vdd vdd 0 {vdd}
ib 0 ibias {ibias}
xbias ibias vbn vbp vbpc vdd 0 vdd enb bias

* shared drives, each switched on in its own sweep, with an ammeter into each input
vy1 y1 0 dc {vcm} ac 0
vy2 y2 0 dc {vcm} ac 0
vy3 y3 0 dc {vcm} ac 0
vret ret 0 dc {vcm} ac 0

* cc1: r1, two units
vy1c1 y1 y1c1 0
vy2c1 y2 y2c1 0
vy3c1 y3 y3c1 0
xcc1 y1c1 y2c1 y3c1 x1 x1 z1 vbn vbp vbpc vdd 0 ddcc
vl1 x1 l1 0
xr1a l1 r1n ret sky130_fd_pr__res_high_po w=1 l=16.49
xr1b r1n ret 0 sky130_fd_pr__res_high_po w=1 l=16.49
vz1 z1 zs1 0
vzs1 zs1 0 dc {vcm} ac 0

* cc2: r2, one unit; bare, as it sits in the core
vy1c2 y1 y1c2 0
vy2c2 y2 y2c2 0
vy3c2 y3 y3c2 0
xcc2 y1c2 y2c2 y3c2 x2 x2 z2 vbn vbp vbpc vdd 0 ddcc
vl2 x2 l2 0
xr2 l2 ret 0 sky130_fd_pr__res_high_po w=1 l=16.49
vz2 z2 zs2 0
vzs2 zs2 0 dc {vcm} ac 0

* cc3: r3a, two units, with the lead across it, the load with q5 low
vy1c3 y1 y1c3 0
vy2c3 y2 y2c3 0
vy3c3 y3 y3c3 0
xcc3 y1c3 y2c3 y3c3 x3 x3 z3 vbn vbp vbpc vdd 0 ddcc
vl3 x3 l3 0
xr3a l3 r3n 0 sky130_fd_pr__res_high_po w=1 l=14.2
xr3b r3n ret 0 sky130_fd_pr__res_high_po w=1 l=14.2
xca3 l3 rca3 sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75
xrca3 rca3 ret 0 sky130_fd_pr__res_high_po w=1 l=28
vz3 z3 zs3 0
vzs3 zs3 0 dc {vcm} ac 0

* cc3 again with q5 high: r3a with its lead, r3b and its trim unit
vy1c4 y1 y1c4 0
vy2c4 y2 y2c4 0
vy3c4 y3 y3c4 0
xcc4 y1c4 y2c4 y3c4 x4 x4 z4 vbn vbp vbpc vdd 0 ddcc
vl4 x4 l4 0
xh01 l4 h1 0 sky130_fd_pr__res_high_po w=1 l=14.2
xh02 h1 h2 0 sky130_fd_pr__res_high_po w=1 l=14.2
xca4 l4 rca4 sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75
xrca4 rca4 h2 0 sky130_fd_pr__res_high_po w=1 l=28
xh03 h2 h3 0 sky130_fd_pr__res_high_po w=1 l=14.2
xh04 h3 h4 0 sky130_fd_pr__res_high_po w=1 l=14.2
xh05 h4 h5 0 sky130_fd_pr__res_high_po w=1 l=14.2
xh06 h5 h6 0 sky130_fd_pr__res_high_po w=1 l=14.2
xh07 h6 h7 0 sky130_fd_pr__res_high_po w=1 l=14.2
xh08 h7 h8 0 sky130_fd_pr__res_high_po w=1 l=14.2
xh09 h8 h9 0 sky130_fd_pr__res_high_po w=1 l=14.2
xh10 h9 h10 0 sky130_fd_pr__res_high_po w=1 l=14.2
xh11 h10 h11 0 sky130_fd_pr__res_high_po w=1 l=14.2
xh12 h11 h12 0 sky130_fd_pr__res_high_po w=1 l=14.2
xh13 h12 h13 0 sky130_fd_pr__res_high_po w=1 l=14.2
xh14 h13 h14 0 sky130_fd_pr__res_high_po w=1 l=14.2
xhtrim h14 ret 0 sky130_fd_pr__res_high_po w=1 l=1.75
vz4 z4 zs4 0
vzs4 zs4 0 dc {vcm} ac 0

.control
set wr_vecnames
set wr_singlescale
save v(x1) v(x2) v(x3) v(x4) i(vl1) i(vl2) i(vl3) i(vl4) i(vz1) i(vz2) i(vz3) i(vz4)
save i(vy1c1) i(vy1c2) i(vy1c3) i(vy1c4) i(vy2c1) i(vy2c2) i(vy2c3) i(vy2c4) i(vy3c1) i(vy3c2) i(vy3c3) i(vy3c4)

alter vy1 acmag=1
ac dec 20 1k 10meg
wrdata conveyors_y1.txt v(x1) i(vl1) i(vz1) i(vy1c1) v(x2) i(vl2) i(vz2) i(vy1c2) v(x3) i(vl3) i(vz3) i(vy1c3) v(x4) i(vl4) i(vz4) i(vy1c4)
alter vy1 acmag=0

alter vy2 acmag=1
ac dec 20 1k 10meg
wrdata conveyors_y2.txt v(x1) i(vl1) i(vz1) i(vy2c1) v(x2) i(vl2) i(vz2) i(vy2c2) v(x3) i(vl3) i(vz3) i(vy2c3) v(x4) i(vl4) i(vz4) i(vy2c4)
alter vy2 acmag=0

alter vy3 acmag=1
ac dec 20 1k 10meg
wrdata conveyors_y3.txt v(x1) i(vl1) i(vz1) i(vy3c1) v(x2) i(vl2) i(vz2) i(vy3c2) v(x3) i(vl3) i(vz3) i(vy3c3) v(x4) i(vl4) i(vz4) i(vy3c4)
alter vy3 acmag=0

* far end of each load, for rx
alter vret acmag=1
ac dec 20 1k 10meg
wrdata conveyors_ret.txt v(x1) i(vl1) i(vz1) i(vy1c1) v(x2) i(vl2) i(vz2) i(vy1c2) v(x3) i(vl3) i(vz3) i(vy1c3) v(x4) i(vl4) i(vz4) i(vy1c4)
alter vret acmag=0

* z driven, for its output admittance
alter vzs1 acmag=1
alter vzs2 acmag=1
alter vzs3 acmag=1
alter vzs4 acmag=1
ac dec 20 1k 10meg
wrdata conveyors_z.txt v(x1) i(vl1) i(vz1) i(vy1c1) v(x2) i(vl2) i(vz2) i(vy1c2) v(x3) i(vl3) i(vz3) i(vy1c3) v(x4) i(vl4) i(vz4) i(vy1c4)
.endc
.end
