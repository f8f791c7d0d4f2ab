ddcc block: follower loop gain, broken at xs, three x loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/bias.sp
.include ../../circuit/ddcc.sp
.param vdd=1.8 vcm=0.9 ibias=10e-6

vdd vdd 0 {vdd}
ib vdd ibias {ibias}
xbias ibias vbn vbp vbpc vdd 0 vdd enb bias

vref ref 0 {vcm}
xdut ref ref ref x xs z vbn vbp vbpc vdd 0 ddcc
vinj xs x dc 0 ac 1 pulse(0 0.05 0.5u 5n 5n 1u 10u)
rload x ref 11.85k
cload x 0 50f
vz z 0 {vcm}

* the signal runs from xs through the amplifier to x, so the return ratio is -v(x)/v(xs) while the sense
* gate's impedance is large against that of x; the filter's loops testbench takes double injection
.control
save v(x) v(xs) v(xdut.dx) v(xdut.dz)

ac dec 40 10k 2g
let loop = -v(x)/v(xs)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
meas ac gain_11k_db find loopdb at=10e3
meas ac ugf_11k when loopdb=0
meas ac phase_11k find loopphase when loopdb=0
let pm_11k_deg = 180 + phase_11k
let ugf_11k_mhz = ugf_11k/1e6
print pm_11k_deg ugf_11k_mhz
set margin_11k = $&pm_11k_deg

alter rload resistance=20e3
ac dec 40 10k 2g
let loop = -v(x)/v(xs)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
meas ac gain_20k_db find loopdb at=10e3
meas ac ugf_20k when loopdb=0
meas ac phase_20k find loopphase when loopdb=0
let pm_20k_deg = 180 + phase_20k
let ugf_20k_mhz = ugf_20k/1e6
print pm_20k_deg ugf_20k_mhz
set margin_20k = $&pm_20k_deg

alter rload resistance=141.4e3
ac dec 40 10k 2g
let loop = -v(x)/v(xs)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
meas ac gain_141k_db find loopdb at=10e3
meas ac ugf_141k when loopdb=0
meas ac phase_141k find loopphase when loopdb=0
let pm_141k_deg = 180 + phase_141k
let ugf_141k_mhz = ugf_141k/1e6
print pm_141k_deg ugf_141k_mhz
set margin_141k = $&pm_141k_deg

* least margin over the loads
let margins = vector(3)
let margins[0] = $margin_11k
let margins[1] = $margin_20k
let margins[2] = $margin_141k
let pm_min_deg = vecmin(margins)
print pm_min_deg

* booster settling
* the ac margin above says nothing of the cascode boosters, whose own loops are closed inside the block.
* a 50 mv step at the break moves the x current by 4 ua, and dx and dz must be quiet 0.7 us after it has ended.
alter rload resistance=11.85e3
tran 0.1n 3u 0 0.1n
meas tran dx_low min v(xdut.dx) from=2.2u to=3u
meas tran dx_high max v(xdut.dx) from=2.2u to=3u
meas tran dz_low min v(xdut.dz) from=2.2u to=3u
meas tran dz_high max v(xdut.dz) from=2.2u to=3u
let ripples = vector(2)
let ripples[0] = dx_high - dx_low
let ripples[1] = dz_high - dz_low
let booster_ripple_mv = 1e3*vecmax(ripples)
print booster_ripple_mv
.endc
.end
