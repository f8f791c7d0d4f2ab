* bias distribution, fed 10 uA at ibias
.subckt bias ibias vbn vbp vbpc vdd vss

* nmos reference, 10 uA
xn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vbn filtered off the pin, corner near 3 MHz
xr0 ibias vbn vss sky130_fd_pr__res_high_po w=1 l=150
xc0 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* pmos reference, 10 uA pulled by a vbn copy
xn1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pmos cascode gate
xn3 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp3 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias
