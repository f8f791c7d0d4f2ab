* bias distribution, fed 10 uA at ibias
.subckt bias ibias vbn vbp vbpc vdd vss en enb

* enable inverter, also drives the filter's parking devices
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 $ long for leakage, drives two small gates
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 $ long for leakage

* pin switch
* With en low the pin is opened rather than its diode shorted to vss, so the host's source runs out of
* headroom and stops instead of pouring its 10 uA into vss.
xseries ibias en nref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 $ tens of mv at 10 ua, long for leakage at ff and 85 c

* nmos reference, 10 uA
xn0 nref nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vbn filtered off the pin, corner near 3 MHz
xr0 nref vbn vss sky130_fd_pr__res_high_po w=1 l=150
xc0 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xparkn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 $ empties about 25 pf of gate, long for leakage

* pmos reference, 10 uA pulled by a vbn copy
xn1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xparkp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 $ long for leakage

* pmos cascode gate
xn3 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp3 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xparkpc vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 $ long for leakage
.ends bias
