lowpass response at q 0.707
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.param on1=1

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 biquad

.control
set wr_vecnames
set wr_singlescale
ac dec 100 1k 10meg
wrdata lp.txt v(vout) v(sig)
.endc
.end
