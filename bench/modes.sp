five routings at q 0.707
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

* lowpass: vin1
alter @vs1[acmag]=1
ac dec 100 1k 10meg
wrdata mode_lp.txt v(vout) v(sig)

* highpass: vin1 and vin3
alter @vs3[acmag]=1
ac dec 100 1k 10meg
wrdata mode_hp.txt v(vout) v(sig)

* notch: vin3
alter @vs1[acmag]=0
ac dec 100 1k 10meg
wrdata mode_notch.txt v(vout) v(sig)

* allpass: vin2 and vin3
alter @vs2[acmag]=1
ac dec 100 1k 10meg
wrdata mode_ap.txt v(vout) v(sig)

* bandpass: vin2
alter @vs3[acmag]=0
ac dec 100 1k 10meg
wrdata mode_bp.txt v(vout) v(sig)
.endc
.end
