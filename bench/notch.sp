notch depth at the lowpass f0, q5 low and high, and the q-5 bandpass peak
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.include code.sp

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ biquad

.control
set wr_vecnames
set wr_singlescale

* q5 low
alter @vs1[acmag]=1
ac dec 400 1k 10meg
wrdata lp_q5lo.txt v(vout) v(sig)
alter @vs1[acmag]=0
alter @vs3[acmag]=1
ac dec 400 1k 10meg
wrdata notch_q5lo.txt v(vout) v(sig)

* q5 high; reset drops the ac settings above
alterparam q5on=1
reset
alter @vs1[acmag]=1
ac dec 400 1k 10meg
wrdata lp_q5hi.txt v(vout) v(sig)
alter @vs1[acmag]=0
alter @vs3[acmag]=1
ac dec 400 1k 10meg
wrdata notch_q5hi.txt v(vout) v(sig)

* bandpass peak, a check on the q-5 pole pair
alter @vs3[acmag]=0
alter @vs2[acmag]=1
ac dec 400 1k 10meg
wrdata bp_q5hi.txt v(vout) v(sig)
.endc
.end
