q5 step, low to high and back, inputs quiet
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.include code.sp
.csparam supply={vdd}

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ biquad

.control
set wr_vecnames
set wr_singlescale

* q5 edges of 10 ns at 2.5 us and 7.5 us
* each edge leaves 3 us to settle and the 2 us that the post script holds in the band
let high = supply
alter @vq5[pwl] = [ 0 0 2.5u 0 2.51u $&high 7.5u $&high 7.51u 0 ]

* the spike after an edge is about 4 ns wide, and steps over 0.5 ns misread its peak by 10 to 20%
tran 10n 12.5u 0 0.5n
wrdata q5_step.txt v(vout) v(q5)
.endc
.end
