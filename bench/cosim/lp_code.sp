lowpass response at q 0.707 through trim_ctrl, from a multi-tone transient
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../harness.sp
.param code=16
.csparam supply={vdd}

* trim word from constant sources, msb first
vtrim4 trim4 0 {vdd*floor(code/16)}
vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}

* trim_ctrl under icarus verilog, its taps set 1 ns after the start
abits [en trim4 trim3 trim2 trim1 trim0] [den dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
adecoder [den dtrim4 dtrim3 dtrim2 dtrim1 dtrim0]
+ [dtap31 dtap30 dtap29 dtap28 dtap27 dtap26 dtap25 dtap24 dtap23 dtap22 dtap21 dtap20 dtap19 dtap18 dtap17 dtap16
+ dtap15 dtap14 dtap13 dtap12 dtap11 dtap10 dtap9 dtap8 dtap7 dtap6 dtap5 dtap4 dtap3 dtap2 dtap1 dtap0] decoder
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_ctrl.vvp"]
ataps [dtap31 dtap30 dtap29 dtap28 dtap27 dtap26 dtap25 dtap24 dtap23 dtap22 dtap21 dtap20 dtap19 dtap18 dtap17 dtap16
+ dtap15 dtap14 dtap13 dtap12 dtap11 dtap10 dtap9 dtap8 dtap7 dtap6 dtap5 dtap4 dtap3 dtap2 dtap1 dtap0]
+ [tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd}

xdut vin1 vin2 vin3 vout vcm q5 ibias vdd 0 en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ biquad

* tones of 2 uA into vin1 against its 1 k source, on a 50 kHz grid, quadratic phases
* the outputs of d_cosim are still zero in the operating point that an ac analysis starts from,
* so the response is taken from this transient, over its last 20 us
itone1 0 vin1 sin(0 2u 50k 0 0 {180*1*1/60})
itone2 0 vin1 sin(0 2u 100k 0 0 {180*2*2/60})
itone3 0 vin1 sin(0 2u 150k 0 0 {180*3*3/60})
itone4 0 vin1 sin(0 2u 200k 0 0 {180*4*4/60})
itone6 0 vin1 sin(0 2u 300k 0 0 {180*6*6/60})
itone8 0 vin1 sin(0 2u 400k 0 0 {180*8*8/60})
itone10 0 vin1 sin(0 2u 500k 0 0 {180*10*10/60})
itone12 0 vin1 sin(0 2u 600k 0 0 {180*12*12/60})
itone14 0 vin1 sin(0 2u 700k 0 0 {180*14*14/60})
itone16 0 vin1 sin(0 2u 800k 0 0 {180*16*16/60})
itone18 0 vin1 sin(0 2u 900k 0 0 {180*18*18/60})
itone20 0 vin1 sin(0 2u 1000k 0 0 {180*20*20/60})
itone22 0 vin1 sin(0 2u 1100k 0 0 {180*22*22/60})
itone24 0 vin1 sin(0 2u 1200k 0 0 {180*24*24/60})
itone26 0 vin1 sin(0 2u 1300k 0 0 {180*26*26/60})
itone28 0 vin1 sin(0 2u 1400k 0 0 {180*28*28/60})
itone32 0 vin1 sin(0 2u 1600k 0 0 {180*32*32/60})
itone36 0 vin1 sin(0 2u 1800k 0 0 {180*36*36/60})
itone40 0 vin1 sin(0 2u 2000k 0 0 {180*40*40/60})
itone50 0 vin1 sin(0 2u 2500k 0 0 {180*50*50/60})
itone60 0 vin1 sin(0 2u 3000k 0 0 {180*60*60/60})

.control
tran 2n 30u 0 2n

* which taps closed, at the end
let last = length(time) - 1
let closed = -1
let count = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level = v(tap$k)
  if level[last] > supply / 2
    let closed = $k
    let count = count + 1
  end
end
echo "taps_closed = $&count"
echo "tap_closed = $&closed"

set wr_vecnames
set wr_singlescale
linearize v(vout) v(vin1)
wrdata lp_code.txt v(vout) v(vin1)
.endc
.end
