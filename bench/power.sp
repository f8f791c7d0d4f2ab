supply power at rest after a 10 us ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.param ramp=1

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 biquad

.tran 20n 60u
.meas tran supply_w avg par('-v(vdd)*i(vdd)') from=40u to=60u
.meas tran power_mw param='1e3*(supply_w + vdd*ibias)'
.meas tran idd_ua avg par('-1e6*i(vdd)') from=40u to=60u
.end
