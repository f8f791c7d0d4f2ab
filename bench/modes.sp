five routings at q 0.707
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 biquad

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
