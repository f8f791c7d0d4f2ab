notch depth at the lowpass f0, q5 low and high
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 biquad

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
.endc
.end
