lowpass output noise, 1 khz to 1 mhz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.param on1=1

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 biquad

.control
* the last number keeps each device's integrated share in noise2
noise v(vout) vs1 dec 50 1k 1meg 1000
setplot noise2
let vn_uvrms = 1e6*onoise_total
print vn_uvrms
print all > noise_parts.txt
.endc
.end
