input range of every mode, thd against the level at the source, slow corner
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
set levels = ( 50 100 150 200 250 300 350 400 500 )
set levels_ap = ( 50 90 120 150 180 210 240 300 )
set levels_q5 = ( 10 20 30 40 50 70 100 )

* f0 at the peak of the bandpass at q 0.707, as the swing testbench takes it
alter @vs2[acmag]=1
ac dec 2000 300k 3meg
meas ac fcentre max_at vm(vout)
let flp = fcentre
let fnotch = 2 * flp
set f0 = "$&flp"
set f0notch = "$&fnotch"

* 6 periods to settle and 4 to measure, 260 points a period
let step = 1 / (260 * flp)
let stop = 10.01 / flp
set tstep = "$&step"
set tstop = "$&stop"
let step = step / 2
let stop = stop / 2
set tstep_notch = "$&step"
set tstop_notch = "$&stop"

* the bandpass at q 5 settles over 21 periods of its own centre, and 8 are measured
alterparam q5on = 1
reset
alter @vs2[acmag]=1
ac dec 2000 300k 3meg
meas ac fq5 max_at vm(vout)
let fbp = fq5
set f0q5 = "$&fbp"
let step = 1 / (260 * fbp)
let stop = 29.01 / fbp
set tstep_q5 = "$&step"
set tstop_q5 = "$&stop"
alter @vs2[acmag]=0

echo f0 $f0 > swing_range.txt
echo lp $f0 6 4 $levels >> swing_range.txt
echo bp $f0 6 4 $levels >> swing_range.txt
echo hp $f0 6 4 $levels >> swing_range.txt
echo notch $f0notch 6 4 $levels >> swing_range.txt
echo ap $f0 6 4 $levels_ap >> swing_range.txt
echo bp_q5 $f0q5 21 8 $levels_q5 >> swing_range.txt

* bandpass at q 5
alterparam fsig = $f0q5
foreach level $levels_q5
  alterparam amp2 = $level/2000
  reset
  tran $tstep_q5 $tstop_q5 0 $tstep_q5
  linearize v(vout)
  wrdata swing_range_bp_q5_{$level}.txt v(vout)
end
alterparam amp2 = 0
alterparam q5on = 0

* lowpass
alterparam fsig = $f0
foreach level $levels
  alterparam amp1 = $level/2000
  reset
  tran $tstep $tstop 0 $tstep
  linearize v(vout)
  wrdata swing_range_lp_{$level}.txt v(vout)
end
alterparam amp1 = 0

* bandpass
foreach level $levels
  alterparam amp2 = $level/2000
  reset
  tran $tstep $tstop 0 $tstep
  linearize v(vout)
  wrdata swing_range_bp_{$level}.txt v(vout)
end
alterparam amp2 = 0

* highpass
foreach level $levels
  alterparam amp1 = $level/2000
  alterparam amp3 = $level/2000
  reset
  tran $tstep $tstop 0 $tstep
  linearize v(vout)
  wrdata swing_range_hp_{$level}.txt v(vout)
end
alterparam amp1 = 0

* notch at 2 f0
alterparam fsig = $f0notch
foreach level $levels
  alterparam amp3 = $level/2000
  reset
  tran $tstep_notch $tstop_notch 0 $tstep_notch
  linearize v(vout)
  wrdata swing_range_notch_{$level}.txt v(vout)
end

* allpass
alterparam fsig = $f0
foreach level $levels_ap
  alterparam amp2 = $level/2000
  alterparam amp3 = $level/2000
  reset
  tran $tstep $tstop 0 $tstep
  linearize v(vout)
  wrdata swing_range_ap_{$level}.txt v(vout)
end
.endc
.end
