q5 switch and the q resistors in the core
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/bias.sp
.include ../../circuit/ddcc.sp
.include ../../circuit/core.sp
.param vdd=1.8 vcm=0.9 ibias=10e-6 q5on=0

vdd vdd 0 {vdd}
ib 0 ibias {ibias}
xbias ibias vbn vbp vbpc vdd 0 vdd enb bias
vref vref 0 {vcm}
vq5 q5 0 {q5on*vdd}

* cc2 idles as a follower of vcm
vy y 0 {vcm}
xcore y y y x x z vbn vbp vbpc vdd 0 r3 rz vref q5 0 core
rx x vref 11.85k
vz z 0 {vcm}

* 10 mV across r3 and r4
vr3 r3 0 {vcm+0.01}
vr4 rz 0 {vcm+0.01}

.control
op
let r3_q5lo_kohm = -1e-5/i(vr3)
let r4_kohm = -1e-5/i(vr4)
let ron_ohm = 1e3*(r3_q5lo_kohm - r4_kohm)
print r3_q5lo_kohm r4_kohm ron_ohm
alterparam q5on=1
reset
op
let r3_q5hi_kohm = -1e-5/i(vr3)
let q_ratio = r3_q5hi_kohm/(-1e-5/i(vr4))
print r3_q5hi_kohm q_ratio
.endc
.end
