w0 loop: phase error of the two integrators at the loop's unity gain, and its parts
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../harness.sp
.include ../code.sp

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ biquad

* z output admittance of a lone conveyor at the filter's x load and z level
vsref sref 0 {vcm}
xlone sref sref sref lx lx lz vbnl vbpl vbpcl vdd 0 ddcc
xlbias ibl vbnl vbpl vbpcl vdd 0 vdd enbl bias
ibl 0 ibl {ibias}
rlone lx sref 11.85k
vlz lz 0 dc {vcm} ac 0

* one c1 or c2 unit
vcu cu 0 dc 0 ac 0
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* h1 = v1 / (v2 - vin1) for cc1, h2 = v2 / (vin2 - v1 + vz) for cc2
* each part is a phase in degrees, positive for a lead, and the loop error is the sum of both integrators
* copy is the z copy's own phase, zloss the lead of the z output conductance on c1 or c2
.control
save v(vin1) v(vin2) v(xdut.xfilter.v1) v(xdut.xfilter.v2) v(xdut.xfilter.vz) v(xdut.vref)
+ v(xdut.x1) v(xdut.x2) v(xdut.xfilter.xcore.c2n) i(vlz) i(vcu)

* q5 high, with the parts
alterparam q5on=1
reset
alter @vs1[acmag]=1
alter @vlz[acmag]=1
alter @vcu[acmag]=1
ac dec 200 300k 3meg

let v1 = v(xdut.xfilter.v1)
let v2 = v(xdut.xfilter.v2)
let vr = v(xdut.vref)
let in1 = v2 - v(vin1)
let in2 = v(vin2) - v1 + v(xdut.xfilter.vz)
let loopmag = mag(v1/in1*v2/in2)
meas ac fhi when loopmag=1

let d1 = 180/pi*cph(v1/in1) + 90
let d2 = 180/pi*cph(v2/in2) + 90
let follow1 = 180/pi*cph((v(xdut.x1) - vr)/in1)
let follow2 = 180/pi*cph((v(xdut.x2) - vr)/in2)
let cz1 = 180/pi*cph(v1/(v(xdut.x1) - vr)) + 90
let vc2 = v2 - v(xdut.xfilter.xcore.c2n)
let cz2 = 180/pi*cph(vc2/(v(xdut.x2) - vr)) + 90
let lead = 180/pi*cph(v2/vc2)
let zl = 180/pi*atan(real(i(vlz))/(10*imag(i(vcu))))
meas ac delta1_deg find d1 at=fhi
meas ac delta2_deg find d2 at=fhi
meas ac follow1_deg find follow1 at=fhi
meas ac follow2_deg find follow2 at=fhi
meas ac copyz1 find cz1 at=fhi
meas ac copyz2 find cz2 at=fhi
meas ac lead2_deg find lead at=fhi
meas ac zloss_deg find zl at=fhi
let copy1_deg = copyz1 - zloss_deg
let copy2_deg = copyz2 - zloss_deg
let delta_q5hi_deg = delta1_deg + delta2_deg
let f0_q5hi_mhz = fhi/1e6
print copy1_deg copy2_deg delta_q5hi_deg f0_q5hi_mhz

* q5 low, the sum alone
alterparam q5on=0
reset
alter @vs1[acmag]=1
ac dec 200 300k 3meg
let v1 = v(xdut.xfilter.v1)
let v2 = v(xdut.xfilter.v2)
let in1 = v2 - v(vin1)
let in2 = v(vin2) - v1 + v(xdut.xfilter.vz)
let loopmag = mag(v1/in1*v2/in2)
let dsum = 180/pi*cph(-v1/in1*v2/in2)
meas ac flo when loopmag=1
meas ac delta_q5lo_deg find dsum at=flo
.endc
.end
