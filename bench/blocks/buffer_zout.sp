buffer block: closed-loop output impedance as the reference buffer
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/bias.sp
.include ../../circuit/buffer.sp
.param vdd=1.8 vcm=0.9 ibias=10e-6

vdd vdd 0 {vdd}
ib vdd ibias {ibias}
xbias ibias vbn vbp vbpc vdd 0 vdd enb bias
vref ref 0 {vcm}

* filter resistors lumped to about 5 kohm
xdut ref out out vbn vdd 0 vdd buffer
rload out ref 5k
iprobe 0 out dc 0 ac 1

.control
ac dec 50 10k 100meg
let zout = mag(v(out))
meas ac zout_100khz_ohm find zout at=100k
meas ac zout_1mhz_ohm find zout at=1meg
meas ac zout_10mhz_ohm find zout at=10meg
.endc
.end
