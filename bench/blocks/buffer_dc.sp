buffer block: follower error, linearity and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/bias.sp
.include ../../circuit/buffer.sp
.param vdd=1.8 vcm=0.9 ibias=10e-6

vdd vdd 0 {vdd}
ib vdd ibias {ibias}
xbias ibias vbn vbp vbpc vdd 0 vdd enb bias

* output buffer with its load
vin in 0 {vcm}
xout in outo outo vbn vdd 0 vdd buffer
cloado outo 0 2p
rloado outo 0 50k

* unloaded copy on its own supply for the idle current
vddq vddq 0 {vdd}
xidle ref outq outq vbn vddq 0 vddq buffer
vref ref 0 {vcm}

.control
tran 10n 20u
let idle = -1e6*i(vddq)
meas tran idd_ua avg idle from=15u to=20u

dc vin 0.75 1.05 0.005
let x = v(in)
let y = v(outo)
let err = y - x
let xm = mean(x)
let ym = mean(y)
let slope = mean((x-xm)*(y-ym))/mean((x-xm)*(x-xm))
let dev = abs(y - ym - slope*(x-xm))
let offset = 1e3*err
meas dc offset_mv find offset at=0.9
let offset_max_mv = vecmax(abs(offset))
let gain_err_pct = 100*(slope-1)
let dev_max_mv = 1e3*vecmax(dev)
print offset_max_mv gain_err_pct dev_max_mv
.endc
.end
