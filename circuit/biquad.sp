* filter top: cc1, the core with cc2, cc3, two buffers and the bias
* biquad_open brings each follower's sense input out, so a testbench can break its loop
.subckt biquad_open vin1 vin2 vin3 vout vcm q5 ibias vdd vss x1 xs1 x2 xs2 x3 xs3 vref vrefs vouts

* bias
xbias ibias vbn vbp vbpc vdd vss bias

* vref from vcm
xrefbuf vcm vrefs vref vbn vdd vss buffer

* cc1: x = v2 - vin1, z into c1
xcc1 v2 vin1 vref x1 xs1 v1 vbn vbp vbpc vdd vss ddcc

* r1, two units, twice r2
xr1a x1 r1n1 vss sky130_fd_pr__res_high_po w=1 l=16.49
xr1b r1n1 vref vss sky130_fd_pr__res_high_po w=1 l=16.49

* c1, ten 2 pF units, top plate on v1
xc1a v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1b v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1c v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1d v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1e v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1f v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1g v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1h v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1i v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1j v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* core: cc2 (x = vin2 - v1 + vz, z into c2), r3, r4 and the q5 switch
xcore vin2 v1 vz x2 xs2 v2 vbn vbp vbpc vdd vss x3 vz vref q5 core

* r2, one unit; sets f0 with r1
xr2 x2 vref vss sky130_fd_pr__res_high_po w=1 l=16.49

* cc3: x = vin3 - v2, z into r4
xcc3 vin3 v2 vref x3 xs3 vz vbn vbp vbpc vdd vss ddcc

* output buffer
xoutbuf vz vouts vout vbn vdd vss buffer

* wire estimates
cwv1 v1 vss 20f
cwv2 v2 vss 20f
cwref vref vss 50f
cwx1 x1 vss 10f
cwx2 x2 vss 10f
cwout vout vss 20f
.ends biquad_open

.subckt biquad vin1 vin2 vin3 vout vcm q5 ibias vdd vss
xfilter vin1 vin2 vin3 vout vcm q5 ibias vdd vss x1 x1 x2 x2 x3 x3 vref vref vout biquad_open
.ends biquad
