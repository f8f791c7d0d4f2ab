supply rejection from vdd to vout, lowpass mode at q 0.707
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.include code.sp

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ biquad

.control
* the harness's supply has no ac part, so one is added here while every input stays at vcm
alter vdd acmag=1

* en and the taps come from logic on the same supply, so their high level carries the ripple too
alter ven acmag=1

ac dec 10 1k 100k
let rejection = -db(v(vout))
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_100k_db find rejection at=100k
.endc
.end
