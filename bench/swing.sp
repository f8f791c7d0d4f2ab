every mode at its rated level, at the lowpass f0 of the corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.include code.sp

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ biquad

.control
set wr_vecnames
set wr_singlescale

* f0 of this corner, at the peak of the bandpass at q 0.707, which the conveyors' lag moves less than the
* lowpass phase
alter @vs2[acmag]=1
ac dec 2000 300k 3meg
meas ac fcentre max_at vm(vout)
let flp = fcentre
set f0 = "$&flp"
alter @vs2[acmag]=0

* the notch is driven at 2 f0, since its null leaves no fundamental at f0
let fnotch = 2 * flp
set f0notch = "$&fnotch"

* rated levels in mvpp at the source: the allpass doubles v1, v2 and the x nodes of cc1 and cc2
echo f0 $f0 > swing.txt
echo lp $f0 300 >> swing.txt
echo bp $f0 300 >> swing.txt
echo hp $f0 300 >> swing.txt
echo notch $f0notch 300 >> swing.txt
echo ap $f0 180 >> swing.txt

* 6 periods to settle and 4 to measure, 260 points a period; the hundredth of a period more
* covers the rounding of the frequency that swing.txt carries
let step = 1 / (260 * flp)
let stop = 10.01 / flp
set tstep = "$&step"
set tstop = "$&stop"
let step = step / 2
let stop = stop / 2
set tstep_notch = "$&step"
set tstop_notch = "$&stop"

alterparam fsig = $f0
alterparam amp1 = 0.15
reset
tran $tstep $tstop 0 $tstep
linearize v(vout)
wrdata swing_lp.txt v(vout)

alterparam amp1 = 0
alterparam amp2 = 0.15
reset
tran $tstep $tstop 0 $tstep
linearize v(vout)
wrdata swing_bp.txt v(vout)

alterparam amp2 = 0
alterparam amp1 = 0.15
alterparam amp3 = 0.15
reset
tran $tstep $tstop 0 $tstep
linearize v(vout)
wrdata swing_hp.txt v(vout)

alterparam amp1 = 0
alterparam fsig = $f0notch
reset
tran $tstep_notch $tstop_notch 0 $tstep_notch
linearize v(vout)
wrdata swing_notch.txt v(vout)

alterparam fsig = $f0
alterparam amp2 = 0.09
alterparam amp3 = 0.09
reset
tran $tstep $tstop 0 $tstep
linearize v(vout)
wrdata swing_ap.txt v(vout)
.endc
.end
