output offset against vcm, lowpass mode at q 0.707, inputs at vcm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.include code.sp

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ biquad

.control
op
let offset_mv = 1e3*(v(vout)-v(vcm))
print offset_mv

* where it is made: the buffers, and the conveyors' copy offsets across r1, r2 and r4
let refbuf_mv = 1e3*(v(xdut.vref)-v(vcm))
let outbuf_mv = 1e3*(v(vout)-v(xdut.xfilter.vz))
let vz_mv = 1e3*(v(xdut.xfilter.vz)-v(xdut.vref))
let x1_mv = 1e3*(v(xdut.x1)-v(xdut.vref))
let x2_mv = 1e3*(v(xdut.x2)-v(xdut.vref))
let x3_mv = 1e3*(v(xdut.x3)-v(xdut.vref))
let v2_mv = 1e3*(v(xdut.xfilter.v2)-v(xdut.vref))
print refbuf_mv outbuf_mv vz_mv x1_mv x2_mv x3_mv v2_mv
.endc
.end
