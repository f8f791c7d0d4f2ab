ddcc block: current gain from x to z, z at x or held at 0.9 v
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/bias.sp
.include ../../circuit/ddcc.sp
.param vdd=1.8 vcm=0.9 ibias=10e-6

vdd vdd 0 {vdd}
ib vdd ibias {ibias}
xbias ibias vbn vbp vbpc vdd 0 vdd enb bias

* x follows y1; z is held at the same voltage
vref ref 0 {vcm}
vy1 y1 0 0.9
xdut y1 ref ref x x z vbn vbp vbpc vdd 0 ddcc
vx x xload 0
rload xload far 11.85k
vstep step 0 0
vtrack track 0 1
bfar far 0 v=v(y1)*v(track)+v(step)
vz z 0 0.9

* beta is taken from the change of both currents as the load end steps by +-0.15 v,
* so that it is defined at vx = 0.9 v too and the offset current is left out
.control
save i(vx) i(vz) v(x)

alter vy1 dc=0.75
alter vz dc=0.75
dc vstep -0.15 0.15 0.15
let beta_075 = (i(vz)[2] - i(vz)[0]) / (i(vx)[2] - i(vx)[0])
print beta_075
set beta1 = $&beta_075

alter vy1 dc=0.9
alter vz dc=0.9
dc vstep -0.15 0.15 0.15
let beta_090 = (i(vz)[2] - i(vz)[0]) / (i(vx)[2] - i(vx)[0])
let zoffset_na = 1e9*(i(vz)[1] - i(vx)[1])
print beta_090 zoffset_na
set beta2 = $&beta_090

alter vy1 dc=1.05
alter vz dc=1.05
dc vstep -0.15 0.15 0.15
let beta_105 = (i(vz)[2] - i(vz)[0]) / (i(vx)[2] - i(vx)[0])
print beta_105
set beta3 = $&beta_105

* spread over the three points
let betas = vector(3)
let betas[0] = $beta1
let betas[1] = $beta2
let betas[2] = $beta3
let beta_spread_pct = 100*(vecmax(betas) - vecmin(betas))/vecmin(betas)
print beta_spread_pct

* z held at 0.9 v while x swings from 0.75 to 1.05 v into a load returned to 0.9 v.
* any output conductance of the x stage or the copy shows here as beta above 1.
alter vz dc=0.9
alter vtrack dc=0
alter vstep dc=0.9
alter rload resistance=20e3
dc vy1 0.75 1.05 0.15
let beta_held_20k = (i(vz)[2] - i(vz)[0]) / (i(vx)[2] - i(vx)[0])
let gout_20k_us = 1e6*(i(vz)[2] - i(vz)[0] - i(vx)[2] + i(vx)[0]) / (v(x)[2] - v(x)[0])
print beta_held_20k gout_20k_us

alter rload resistance=141.4e3
dc vy1 0.75 1.05 0.15
let beta_held_141k = (i(vz)[2] - i(vz)[0]) / (i(vx)[2] - i(vx)[0])
print beta_held_141k
.endc
.end
