buffer block: noise as the output buffer
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/bias.sp
.include ../../circuit/buffer.sp
.param vdd=1.8 vcm=0.9 ibias=10e-6

vdd vdd 0 {vdd}
ib vdd ibias {ibias}
xbias ibias vbn vbp vbpc vdd 0 vdd enb bias

vin in 0 {vcm} ac 1
xdut in out out vbn vdd 0 vdd buffer
cload out 0 2p
rload out 0 50k

.control
* ten points a decade from 1 khz puts 10 khz at index 10 and 1 mhz at index 30
noise v(out) vin dec 10 1k 1meg
setplot noise1
let density = 1e9*inoise_spectrum
let vn_10khz_nv = density[10]
let vn_1mhz_nv = density[30]
print vn_10khz_nv vn_1mhz_nv
setplot noise2
let vn_uvrms = 1e6*onoise_total
print vn_uvrms
.endc
.end
