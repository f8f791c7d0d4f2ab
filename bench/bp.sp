bandpass response at q 5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.param on2=1 q5on=1

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 biquad

.control
set wr_vecnames
set wr_singlescale
ac dec 400 10k 10meg
wrdata bp.txt v(vout) v(sig)
.endc
.end
