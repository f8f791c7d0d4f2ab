q-setting ratio r3/r4 of the core with q5 high
.include "$ROOT/circuit/bias.sp"
.param vdd=1.8 vcm=0.9 ibias=10e-6

vdd vdd 0 {vdd}
ib 0 ibias {ibias}
xbias ibias vbn vbp vbpc vdd 0 vdd enb bias
vref vref 0 {vcm}
vq5 q5 0 {vdd}

* cc2 idles as a follower of vcm, x loaded by r2 as in the filter
vy y 0 {vcm}
xcore y y y x x z vbn vbp vbpc vdd 0 r3 rz vref q5 0 core
xr2 x vref 0 sky130_fd_pr__res_high_po w=1 l=16.49
vz z 0 {vcm}

* 10 mV across each string, through the open switch
vr3 r3 0 {vcm+0.01}
vrz rz 0 {vcm+0.01}

.control
op
let r3_kohm = -1e-5/i(vr3)
let r4_kohm = -1e-5/i(vrz)
let q_ratio = r3_kohm/r4_kohm
print r3_kohm r4_kohm q_ratio
.endc
.end
