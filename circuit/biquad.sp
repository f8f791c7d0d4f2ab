* filter top: cc1, the core with cc2, cc3, r1, r2 and c1 with the trim taps, two buffers and the bias
* biquad_open brings each follower's sense input out, so a testbench can break its loop
.subckt biquad_open vin1 vin2 vin3 vout vcm q5 ibias vdd vss en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ x1 xs1 x2 xs2 x3 xs3 vref vrefs vouts

* bias
xbias ibias vbn vbp vbpc vdd vss en enb bias

* vref from vcm
xrefbuf vcm vrefs vref vbn vdd vss en buffer

* cc1: x = v2 - vin1, z into c1
xcc1 v2 vin1 vref x1 xs1 v1 vbn vbp vbpc vdd vss ddcc

* r1, r2 with their taps, and c1
xpass x1 x2 vref v1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 c2s vbp vdd vss passives

* core: cc2 (x = vin2 - v1 + vz, z into c2), r3, r4 and the q5 switch
xcore vin2 v1 vz x2 xs2 v2 vbn vbp vbpc vdd vss x3 vz vref q5 c2s core

* cc3: x = vin3 - v2, z into r4
xcc3 vin3 v2 vref x3 xs3 vz vbn vbp vbpc vdd vss ddcc

* output buffer
xoutbuf vz vouts vout vbn vdd vss en buffer

* power-down levels
* With en low, vref, v1, v2, x1 and x2 are parked at vdd, where the idle conveyors' leakage takes them
* anyway. Parked at vss they would draw about 1 uA at tt through the conveyors' off drivers. x3 and vz
* follow vref through r3 and r4, and vout is parked at vss, where its load returns.
xparkref vref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 $ holds leakage only, long for its own
xparkv1 v1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 $ as xparkref, about 1 us on c1
xparkv2 v2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 $ as xparkv1
xparkx1 x1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 $ as xparkref
xparkx2 x2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 $ as xparkref
xparkout vout enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 $ sinks the off drive's leakage, 0.4 ua at ff and 85 c

* wire estimates
cwv1 v1 vss 20f
cwv2 v2 vss 20f
cwref vref vss 50f
cwx1 x1 vss 10f
cwx2 x2 vss 10f
cwout vout vss 20f
.ends biquad_open

.subckt biquad vin1 vin2 vin3 vout vcm q5 ibias vdd vss en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
xfilter vin1 vin2 vin3 vout vcm q5 ibias vdd vss en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ x1 x1 x2 x2 x3 x3 vref vref vout biquad_open
.ends biquad
