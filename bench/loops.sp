loop gain of every follower and buffer in place, q5 low and high
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.sp
.include code.sp

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ x1 xs1 x2 xs2 x3 xs3 vref vrefs vouts biquad_open

* loop breaks at the sensing gates
vbreak1 xs1 x1 dc 0 ac 0
vbreak2 xs2 x2 dc 0 ac 0
vbreak3 xs3 x3 dc 0 ac 0
vbreakr vrefs vref dc 0 ac 0
vbreako vouts vout dc 0 ac 0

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
  wrdata loop_cc1_{$tag}.txt v(x1) v(xs1)
  alter @vbreak1[acmag]=0
  alter @vbreak2[acmag]=1
  ac dec 20 10k 10g
  wrdata loop_cc2_{$tag}.txt v(x2) v(xs2)
  alter @vbreak2[acmag]=0
  alter @vbreak3[acmag]=1
  ac dec 20 10k 10g
  wrdata loop_cc3_{$tag}.txt v(x3) v(xs3)
  alter @vbreak3[acmag]=0
  alter @vbreakr[acmag]=1
  ac dec 20 10k 10g
  wrdata loop_refbuf_{$tag}.txt v(vref) v(vrefs)
  alter @vbreakr[acmag]=0
  alter @vbreako[acmag]=1
  ac dec 20 10k 10g
  wrdata loop_outbuf_{$tag}.txt v(vout) v(vouts)
  alter @vbreako[acmag]=0
  let state = state + 1
end
.endc
.end
