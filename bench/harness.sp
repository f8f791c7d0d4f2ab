* filter testbench: supply, bias current, enable, sources through 1 k, load
.include ../circuit/bias.sp
.include ../circuit/ddcc.sp
.include ../circuit/core.sp
.include ../circuit/buffer.sp
.include ../circuit/passives.sp
.include ../circuit/biquad.sp

.param vdd=1.8 vcm=0.9 ibias=10e-6 enable=1
.param on1=0 on2=0 on3=0 amp1=0 amp2=0 amp3=0 fsig=100k q5on=0 ramp=0

* supply, flat unless ramp is set
vdd vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 10u {vdd})
ib 0 ibias {ibias}
vcmpin vcm 0 {vcm}

* en starts at enable and toggles once at en_toggle, beyond any run unless a testbench sets it
.param en_toggle=1
ven en 0 dc {enable*vdd} pwl(0 {enable*vdd} {en_toggle} {enable*vdd} {en_toggle+10n} {(1-enable)*vdd})

* inputs, each through its own 1 k; an unused one rests at vcm
vs1 s1 0 dc {vcm} ac {on1} sin({vcm} {amp1} {fsig})
vs2 s2 0 dc {vcm} ac {on2} sin({vcm} {amp2} {fsig})
vs3 s3 0 dc {vcm} ac {on3} sin({vcm} {amp3} {fsig})
rs1 s1 vin1 1k
rs2 s2 vin2 1k
rs3 s3 vin3 1k

* ac reference of unit size
vsig sig 0 dc 0 ac 1
rsig sig 0 1k

* q5 pin
vq5 q5drive 0 {q5on*vdd}
rq5 q5drive q5 1k

* load
cload vout 0 2p
rload vout 0 50k
