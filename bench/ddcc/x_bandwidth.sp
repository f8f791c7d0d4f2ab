ddcc alone: x follower bandwidth into r2
.include "$ROOT/circuit/bias.sp"
.param vdd=1.8 vcm=0.9 ibias=10e-6

vdd vdd 0 {vdd}
ib 0 ibias {ibias}
xbias ibias vbn vbp vbpc vdd 0 vdd enb bias

* x follows y1 into r2 returned to vref, z into a held node, as cc2 runs in the filter
vref ref 0 {vcm}
vy1 y1 0 dc {vcm} ac 1
xdut y1 ref ref x x z vbn vbp vbpc vdd 0 ddcc
xr2 x ref 0 sky130_fd_pr__res_high_po w=1 l=16.49
vz z 0 {vcm}

* the bandwidth is taken 3 db under the gain at 100 khz, which sits near 0.98
.control
save v(x)
ac dec 100 100k 1g
let xrel = db(v(x)/mag(v(x)[0]))
meas ac x_bw find frequency when xrel=-3
let x_bw_mhz = x_bw/1e6
let x_gain = mag(v(x)[0])
print x_bw_mhz x_gain
.endc
.end
