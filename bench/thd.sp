lowpass distortion, 0.3 vpp at 100 khz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.param amp1=0.15 fsig=100k

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 biquad

.control
set wr_vecnames
set wr_singlescale
tran 10n 60u 0 10n
linearize v(vout)
wrdata thd.txt v(vout)
.endc
.end
