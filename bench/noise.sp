lowpass output noise, 1 khz to 1 mhz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.include code.sp
.param on1=1

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ biquad

.control
* a summary at every point keeps each device's spectrum in noise1 and its integrated share in noise2
noise v(vout) vs1 dec 50 1k 1meg 1
setplot noise2
let vn_uvrms = 1e6*onoise_total
print vn_uvrms
print all > noise_parts.txt

setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise_density.txt all
.endc
.end
