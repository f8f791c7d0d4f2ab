lowpass distortion, 0.3 vpp at 100 khz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.include code.sp
.param amp1=0.15 fsig=100k

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ biquad

.control
set wr_vecnames
set wr_singlescale
tran 10n 60u 0 10n
linearize v(vout)
wrdata thd.txt v(vout)
.endc
.end
