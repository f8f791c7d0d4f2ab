bandpass input range at q 5, thd against the input level at the centre frequency
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.param on2=1 q5on=1

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 biquad

.control
set wr_vecnames
set wr_singlescale
set levels = ( 20 40 70 100 140 200 )

* centre frequency of this corner's bandpass
ac dec 2000 300k 3meg
meas ac fpeak max_at vm(vout)
set f0 = "$&fpeak"

* 21 periods to settle (about 13 envelope time constants at q 5), 8 to measure
* the step passes through six printed digits, so 260 points a period keep at least the 256 that the spectrum needs
let step = 1 / (260 * fpeak)
let stop = 29 / fpeak
set tstep = "$&step"
set tstop = "$&stop"

echo f0 $f0 > bp_range.txt
echo levels $levels >> bp_range.txt

* one transient for each level in mvpp at the source
foreach level $levels
  alterparam fsig = $f0
  alterparam amp2 = $level/2000
  reset
  tran $tstep $tstop 0 $tstep
  linearize v(vout)
  wrdata bp_range_{$level}.txt v(vout)
end
.endc
.end
