ddcc block: input-referred noise from y1 to x
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/bias.sp
.include ../../circuit/ddcc.sp
.param vdd=1.8 vcm=0.9 ibias=10e-6

vdd vdd 0 {vdd}
ib vdd ibias {ibias}
xbias ibias vbn vbp vbpc vdd 0 vdd enb bias

* the bias block is fed a quiet 10 ua, its own noise counts
vref ref 0 {vcm}
vy1 y1 0 dc {vcm} ac 1
xdut y1 ref ref x x z vbn vbp vbpc vdd 0 ddcc
rload x ref 11.85k
vz z 0 {vcm}

* z noise current read through a noiseless transresistance of 1 mohm
hz zsense 0 vz 1e6

.control
noise v(x) vy1 dec 20 1k 1meg
setplot noise1
* meas does not work on noise plots, so the decades are picked by index (20 points a decade from 1 khz)
let density = 1e9*inoise_spectrum
let noise_10k_nv = density[20]
let noise_1m_nv = density[60]
print noise_10k_nv noise_1m_nv
setplot noise2
let x_noise_uvrms = 1e6*onoise_total
print x_noise_uvrms

* z current noise, 1 khz to 1 mhz, with x driven from y1 as above
noise v(zsense) vy1 dec 20 1k 1meg
setplot noise3
let zdensity = 1e12*onoise_spectrum/1e6
let z_noise_10k_pa = zdensity[20]
print z_noise_10k_pa
setplot noise4
let z_noise_narms = 1e9*onoise_total/1e6
print z_noise_narms
.endc
.end
