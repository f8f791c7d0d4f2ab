arrival of vdd, ibias and en in the order given by .param order, then power-down
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp

* orders 1 to 6: vdd ibias en, vdd en ibias, ibias vdd en, ibias en vdd, en vdd ibias, en ibias vdd
.param order=1
.param rise_vdd={order==1 || order==2 ? 5u : order==3 || order==5 ? 25u : 45u}
.param rise_ibias={order==3 || order==4 ? 5u : order==1 || order==6 ? 25u : 45u}
.param rise_en={order==5 || order==6 ? 5u : order==2 || order==4 ? 25u : 45u}
.param fall_en=110u

* the harness's supply, enable and ideal reference feed nothing here
vpark ibias 0 0

* the filter's own supply and enable
vsupply supply 0 pwl(0 0 {rise_vdd} 0 {rise_vdd+1u} {vdd})
venable enable 0 pwl(0 0 {rise_en} 0 {rise_en+10n} {vdd} {fall_en} {vdd} {fall_en+10n} 0)

* host reference source on a supply that is up from the start, so ibias can arrive before vdd
vhost host 0 {vdd}
ihost hostgate 0 pwl(0 0 {rise_ibias} 0 {rise_ibias+100n} {ibias})
xhostd hostgate hostgate host host sky130_fd_pr__pfet_01v8 w=40 l=4
xhost hostout hostgate host host sky130_fd_pr__pfet_01v8 w=40 l=4
vpin hostout pin 0

* code 16, as trim_ctrl drives it: tap16 follows en
xdut vin1 vin2 vin3 vout vcm q5 pin supply 0 enable
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ enable 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ biquad

.tran 20n 230u

* running, the last 10 us before en falls
.meas tran vout_run_v avg v(vout) from=100u to=110u
.meas tran run_offset_mv param='1e3*abs(vout_run_v - vcm)'

* power-down, the last 20 us, with the host's current into the pin counted
.meas tran supply_ua avg par('-1e6*i(vsupply)') from=210u to=230u
.meas tran pin_ua avg par('1e6*i(vpin)') from=210u to=230u
.meas tran pd_current_ua param='supply_ua + pin_ua'

* parked levels at the end, against the rail that each is parked at
.meas tran vout_v find v(vout) at=230u
.meas tran vref_v find v(xdut.vref) at=230u
.meas tran v1_v find v(xdut.xfilter.v1) at=230u
.meas tran v2_v find v(xdut.xfilter.v2) at=230u
.meas tran vz_v find v(xdut.xfilter.vz) at=230u
.meas tran x1_v find v(xdut.x1) at=230u
.meas tran x2_v find v(xdut.x2) at=230u
.meas tran x3_v find v(xdut.x3) at=230u
.meas tran vbn_v find v(xdut.xfilter.vbn) at=230u
.meas tran vbp_v find v(xdut.xfilter.vbp) at=230u
.meas tran vbpc_v find v(xdut.xfilter.vbpc) at=230u
.meas tran park_error_mv param='1e3*max(max(max(max(max(max(max(max(max(max(abs(vdd-vref_v), abs(vdd-v1_v)), abs(vdd-v2_v)), abs(vdd-vz_v)), abs(vdd-x1_v)), abs(vdd-x2_v)), abs(vdd-x3_v)), abs(vdd-vbp_v)), abs(vdd-vbpc_v)), abs(vout_v)), abs(vbn_v))'
.end
