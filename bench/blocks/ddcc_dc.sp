ddcc block: x error over the differential input, supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/bias.sp
.include ../../circuit/ddcc.sp
.param vdd=1.8 vcm=0.9 ibias=10e-6

vdd vdd 0 {vdd}
ib vdd ibias {ibias}
xbias ibias vbn vbp vbpc vdd 0 vdd enb bias

* the conveyor has its own supply branch
vsupply vdd supply 0
vref ref 0 {vcm}
vcommon common 0 0.75
vdiff diff 0 0
by1 y1 0 v=v(common)+v(diff)/2
by2 y2 0 v=v(common)-v(diff)/2
xdut y1 y2 ref x x z vbn vbp vbpc supply 0 ddcc
rload x ref 11.85k
vz z 0 {vcm}

.control
save v(x) v(y1) v(y2) v(ref) v(diff) i(vsupply)

* straight-line fit of the error at each common mode
dc vdiff -0.3 0.3 0.005
let d = v(diff)
let err = v(x) - (v(y1) - v(y2) + v(ref))
let dm = d - mean(d)
let em = err - mean(err)
let slope = mean(dm*em) / mean(dm*dm)
let offset_075_mv = 1e3*(mean(err) - slope*mean(d))
let error_075_mv = 1e3*vecmax(abs(em - slope*dm))
let gain_075 = 1 + slope
print offset_075_mv error_075_mv gain_075

alter vcommon dc=0.9
dc vdiff -0.3 0.3 0.005
let d = v(diff)
let err = v(x) - (v(y1) - v(y2) + v(ref))
let dm = d - mean(d)
let em = err - mean(err)
let slope = mean(dm*em) / mean(dm*dm)
let offset_090_mv = 1e3*(mean(err) - slope*mean(d))
let error_090_mv = 1e3*vecmax(abs(em - slope*dm))
let gain_090 = 1 + slope
print offset_090_mv error_090_mv gain_090

* the +-0.3 v sweep into 11.85k needs more than the class-a current and clips at the ends.
* the fit is repeated over +-0.15 v, which covers the filter's x currents (about 8 ua at most).
dc vdiff -0.15 0.15 0.005
let d = v(diff)
let err = v(x) - (v(y1) - v(y2) + v(ref))
let dm = d - mean(d)
let em = err - mean(err)
let slope = mean(dm*em) / mean(dm*dm)
let error_090_narrow_mv = 1e3*vecmax(abs(em - slope*dm))
let gain_090_narrow = 1 + slope
print error_090_narrow_mv gain_090_narrow

* idle current at rest, from a transient
tran 10n 10u
let current = 1e6*i(vsupply)
meas tran idd_ua avg current from=5u to=10u
.endc
.end
