supply current with en low, the reference current from a pmos source on vdd
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.include code.sp
.param enable=1 en_toggle=20u

* host reference source
* The pin is fed from a pmos mirror whose output device runs from vdd, so its current counts in the
* supply current, and it collapses once the pin is opened. The mirror's diode has a supply of its own.
* The harness's ideal source is returned to ground through vpark and feeds nothing.
vpark ibias 0 0
vhost host 0 {vdd}
ihost hostgate 0 {ibias}
xhostd hostgate hostgate host host sky130_fd_pr__pfet_01v8 w=40 l=4
xhost hostout hostgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4
vpin hostout pin 0

xdut vin1 vin2 vin3 vout vcm q5 pin vdd 0 en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ biquad

* running until en falls at 20 us, then 180 us in power-down
.tran 20n 200u

* running
.meas tran pin_run_ua avg par('1e6*i(vpin)') from=15u to=20u
.meas tran idd_run_ua avg par('-1e6*i(vdd)') from=15u to=20u

* power-down, the last 20 us
.meas tran pd_current_ua avg par('-1e6*i(vdd)') from=180u to=200u
.meas tran idd_early_ua avg par('-1e6*i(vdd)') from=100u to=120u
.meas tran pin_ua avg par('1e6*i(vpin)') from=180u to=200u
.meas tran pin_v find v(pin) at=200u
.meas tran vout_v find v(vout) at=200u
.meas tran vref_v find v(xdut.vref) at=200u
.meas tran v1_v find v(xdut.xfilter.v1) at=200u
.meas tran v2_v find v(xdut.xfilter.v2) at=200u
.meas tran vz_v find v(xdut.xfilter.vz) at=200u
.meas tran x1_v find v(xdut.x1) at=200u
.meas tran x2_v find v(xdut.x2) at=200u
.meas tran x3_v find v(xdut.x3) at=200u
.meas tran vbn_v find v(xdut.xfilter.vbn) at=200u
.meas tran vbp_v find v(xdut.xfilter.vbp) at=200u
.meas tran vbpc_v find v(xdut.xfilter.vbpc) at=200u
.end
