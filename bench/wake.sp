wake-up from power-down, lowpass with q5 low, inputs at vcm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.include code.sp
.param enable=0 en_toggle=5u

* host reference source, as in the pd testbench, since an ideal source cannot feed an open pin
vpark ibias 0 0
vhost host 0 {vdd}
ihost hostgate 0 {ibias}
xhostd hostgate hostgate host host sky130_fd_pr__pfet_01v8 w=40 l=4
xhost pin hostgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4

xdut vin1 vin2 vin3 vout vcm q5 pin vdd 0 en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ biquad

* The run starts from the settled power-down state, en rises at 5 us, and the final value is the mean of
* the last 10 us. vout must stay within 1 mV of it over that window, or no figure is printed.
.control
tran 10n 85u
let enmid = v(en) - 0.5*v(vdd)
meas tran en_rise when enmid=0 rise=1
meas tran vout_final_v avg v(vout) from=75u to=85u
let deviation = abs(v(vout) - vout_final_v)
let late = deviation * (time ge 75u)
if vecmax(late) gt 1m
  echo "wake: vout moves by more than 1 mV over the last 10 us"
else
  let outside = time * (deviation gt 1m)
  let wake_us = 1e6*(vecmax(outside) - en_rise)
  print wake_us
end
.endc
.end
