ddcc block: y-to-z phase at 1 MHz under three x loads, x bandwidth, z output resistance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/bias.sp
.include ../../circuit/ddcc.sp
.param vdd=1.8 vcm=0.9 ibias=10e-6

vdd vdd 0 {vdd}
ib vdd ibias {ibias}
xbias ibias vbn vbp vbpc vdd 0 vdd enb bias

vref ref 0 {vcm}
vy1 y1 0 dc {vcm} ac 1
xdut y1 ref ref x x z vbn vbp vbpc vdd 0 ddcc
rload x ref 11.85k
vz z 0 dc {vcm} ac 0

* the z current is referred to the ideal y1/r, so a positive phase is a lead of the copy
.control
save v(x) i(vz)

ac dec 50 100k 2g
let zgain = i(vz)*11.85e3
let zphase = 180/pi*cph(zgain)
let zmag = mag(zgain)
let xdb = db(v(x))
meas ac zphase_11k_deg find zphase at=1e6
meas ac zgain_11k find zmag at=1e6
meas ac x_bw find frequency when xdb=-3
let x_bw_mhz = x_bw/1e6
print x_bw_mhz

alter rload resistance=20e3
ac dec 50 100k 2g
let zgain = i(vz)*20e3
let zphase = 180/pi*cph(zgain)
let zmag = mag(zgain)
meas ac zphase_20k_deg find zphase at=1e6
meas ac zgain_20k find zmag at=1e6

alter rload resistance=141.4e3
ac dec 50 100k 2g
let zgain = i(vz)*141.4e3
let zphase = 180/pi*cph(zgain)
let zmag = mag(zgain)
meas ac zphase_141k_deg find zphase at=1e6
meas ac zgain_141k find zmag at=1e6

* z output resistance and capacitance, z driven alone
alter rload resistance=11.85e3
alter vy1 acmag=0
alter vz acmag=1
ac dec 10 100k 10meg
let zres = 1e-6/abs(real(i(vz)))
let zcap = 1e15*abs(imag(i(vz)))/(2*pi*frequency)
meas ac rz_mohm find zres at=1e6
meas ac cz_ff find zcap at=1e6

* the same at both ends of the swing, x and z together, which moves the x current by 12.7 ua
alter vy1 dc=0.75
alter vz dc=0.75
ac dec 10 100k 10meg
let zres = 1e-6/abs(real(i(vz)))
meas ac rz_075_mohm find zres at=1e6

alter vy1 dc=1.05
alter vz dc=1.05
ac dec 10 100k 10meg
let zres = 1e-6/abs(real(i(vz)))
meas ac rz_105_mohm find zres at=1e6
.endc
.end
