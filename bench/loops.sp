loop gain of every follower and buffer in place, q5 low and high
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.include code.sp

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ x1 xs1 x2 xs2 x3 xs3 vref vrefs vouts biquad_open

* Return ratio by Middlebrook's double injection at each break, between the driving node (x1, ...)
* and the sensing gate (xs1, ...): a series voltage source vbreak gives Tv = -v(x)/v(xs), and a
* current injected at the break's node b gives Ti = i(vbreak)/i(vsense), the current into the
* driving node over the current into the sensing gate. T = (Tv Ti - 1)/(Tv + Ti + 2) holds however
* the sensing gate loads the break; Tv alone holds only while it loads it lightly.
vbreak1 b1 x1 dc 0 ac 0
vbreak2 b2 x2 dc 0 ac 0
vbreak3 b3 x3 dc 0 ac 0
vbreakr br vref dc 0 ac 0
vbreako bo vout dc 0 ac 0
vsense1 b1 xs1 dc 0
vsense2 b2 xs2 dc 0
vsense3 b3 xs3 dc 0
vsenser br vrefs dc 0
vsenseo bo vouts dc 0
iinj1 0 b1 dc 0 ac 0
iinj2 0 b2 dc 0 ac 0
iinj3 0 b3 dc 0 ac 0
iinjr 0 br dc 0 ac 0
iinjo 0 bo dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
let state = 0
while state < 2
  if state = 1
    alterparam q5on=1
    reset
    set tag = q5hi
  else
    set tag = q5lo
  end
  alter @vbreak1[acmag]=1
  ac dec 20 10k 10g
  wrdata loop_cc1_{$tag}_v.txt v(x1) v(b1)
  alter @vbreak1[acmag]=0
  alter @iinj1[acmag]=1
  ac dec 20 10k 10g
  wrdata loop_cc1_{$tag}_i.txt i(vbreak1) i(vsense1)
  alter @iinj1[acmag]=0
  alter @vbreak2[acmag]=1
  ac dec 20 10k 10g
  wrdata loop_cc2_{$tag}_v.txt v(x2) v(b2)
  alter @vbreak2[acmag]=0
  alter @iinj2[acmag]=1
  ac dec 20 10k 10g
  wrdata loop_cc2_{$tag}_i.txt i(vbreak2) i(vsense2)
  alter @iinj2[acmag]=0
  alter @vbreak3[acmag]=1
  ac dec 20 10k 10g
  wrdata loop_cc3_{$tag}_v.txt v(x3) v(b3)
  alter @vbreak3[acmag]=0
  alter @iinj3[acmag]=1
  ac dec 20 10k 10g
  wrdata loop_cc3_{$tag}_i.txt i(vbreak3) i(vsense3)
  alter @iinj3[acmag]=0
  alter @vbreakr[acmag]=1
  ac dec 20 10k 10g
  wrdata loop_refbuf_{$tag}_v.txt v(vref) v(br)
  alter @vbreakr[acmag]=0
  alter @iinjr[acmag]=1
  ac dec 20 10k 10g
  wrdata loop_refbuf_{$tag}_i.txt i(vbreakr) i(vsenser)
  alter @iinjr[acmag]=0
  alter @vbreako[acmag]=1
  ac dec 20 10k 10g
  wrdata loop_outbuf_{$tag}_v.txt v(vout) v(bo)
  alter @vbreako[acmag]=0
  alter @iinjo[acmag]=1
  ac dec 20 10k 10g
  wrdata loop_outbuf_{$tag}_i.txt i(vbreako) i(vsenseo)
  alter @iinjo[acmag]=0
  let state = state + 1
end
.endc
.end
