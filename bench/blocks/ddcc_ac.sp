ddcc block: y-to-z phase at 1.25 MHz, x bandwidth, z output resistance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/bias.sp
.include ../../circuit/ddcc.sp
.param vdd=1.8 vcm=0.9 ibias=10e-6

vdd vdd 0 {vdd}
ib vdd ibias {ibias}
xbias ibias vbn vbnc vbp vbpc vdd 0 bias

vref ref 0 {vcm}
vy1 y1 0 dc {vcm} ac 1
xdut y1 ref ref x x z vbn vbnc vbp vbpc vdd 0 ddcc
rload x ref 11.85k
vz z 0 dc {vcm} ac 0

.control
save v(x) i(vz)

* y1 to z current, referred to the ideal y1/11.85k
ac dec 50 100k 2g
let zgain = i(vz)*11.85e3
let zphase = 180/pi*cph(zgain)
let zmag = mag(zgain)
let xdb = db(v(x))
meas ac zphase_deg find zphase at=1.25e6
meas ac zgain_mag find zmag at=1.25e6
meas ac x_bw find frequency when xdb=-3
let lag_deg = -zphase_deg
let lag_ns = 1e9*lag_deg/(360*1.25e6)
let x_bw_mhz = x_bw/1e6
print lag_deg lag_ns x_bw_mhz

* z output resistance and capacitance, z driven alone
alter vy1 acmag=0
alter vz acmag=1
ac dec 10 100k 10meg
let zres = 1e-6/abs(real(i(vz)))
let zcap = 1e15*abs(imag(i(vz)))/(2*pi*frequency)
meas ac rz_mohm find zres at=1e6
meas ac cz_ff find zcap at=1e6
.endc
.end
