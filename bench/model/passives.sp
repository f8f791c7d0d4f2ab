passive values for the model's yield estimate, drawn as in the filter
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/bias.sp
.include ../../circuit/passives.sp
.param vdd=1.8 ibias=10e-6

vdd vdd 0 {vdd}
ib 0 ibias {ibias}
xbias ibias vbn vbp vbpc vdd 0 vdd enb bias

* each group hangs from its own 1 v source
* r1, r2 and c1 in the passives cell at the default code, the tap switches at vref, and the code's
* part of c2's lead
vref vref 0 0.9
vr1 n1 vref 1
vr2 n2 vref 1
vc1 nc1 0 dc 0 ac 1
xpass n1 n2 vref nc1
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 c2s vbp vdd 0 passives

vr3a n3a 0 1
xr3a1 n3a r3m 0 sky130_fd_pr__res_high_po w=1 l=14.2
xr3a2 r3m 0 0 sky130_fd_pr__res_high_po w=1 l=14.2

vr3b n3b 0 1
xr3b01 n3b b1 0 sky130_fd_pr__res_high_po w=1 l=14.2
xr3b02 b1 b2 0 sky130_fd_pr__res_high_po w=1 l=14.2
xr3b03 b2 b3 0 sky130_fd_pr__res_high_po w=1 l=14.2
xr3b04 b3 b4 0 sky130_fd_pr__res_high_po w=1 l=14.2
xr3b05 b4 b5 0 sky130_fd_pr__res_high_po w=1 l=14.2
xr3b06 b5 b6 0 sky130_fd_pr__res_high_po w=1 l=14.2
xr3b07 b6 b7 0 sky130_fd_pr__res_high_po w=1 l=14.2
xr3b08 b7 b8 0 sky130_fd_pr__res_high_po w=1 l=14.2
xr3b09 b8 b9 0 sky130_fd_pr__res_high_po w=1 l=14.2
xr3b10 b9 b10 0 sky130_fd_pr__res_high_po w=1 l=14.2
xr3b11 b10 b11 0 sky130_fd_pr__res_high_po w=1 l=14.2
xr3b12 b11 b12 0 sky130_fd_pr__res_high_po w=1 l=14.2
xr3btrim b12 0 0 sky130_fd_pr__res_high_po w=1 l=1.75

vr4 n4 0 1
xr4a n4 r4m 0 sky130_fd_pr__res_high_po w=1 l=14.2
xr4b r4m 0 0 sky130_fd_pr__res_high_po w=1 l=14.2

vc2 nc2 0 dc 0 ac 1
xc2a nc2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2b nc2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2c nc2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2d nc2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2e nc2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2f nc2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2g nc2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2h nc2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2i nc2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2j nc2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* the leads on c2 and across r3a, and c4, as in the core
vca nca 0 dc 0 ac 1
xca nca rca sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75
xrca rca 0 0 sky130_fd_pr__res_high_po w=1 l=28
vc4 nc4 0 dc 0.9 ac 1
xc4 0 nc4 0 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=8.25 ad=9.28 as=9.28 pd=64.58 ps=64.58
vlead c2n 0 dc 0 ac 1
xlead c2n vlg c2s 0 sky130_fd_pr__nfet_01v8_lvt w=8.4 l=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
xleadd vlg vlg 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleadp vlg vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
op
let r1_kohm = -1e-3/i(vr1)
let r2_kohm = -1e-3/i(vr2)
let r3a_kohm = -1e-3/i(vr3a)
let r3b_kohm = -1e-3/i(vr3b)
let r4_kohm = -1e-3/i(vr4)
print r1_kohm r2_kohm r3a_kohm r3b_kohm r4_kohm
ac lin 1 1meg 1meg
let c1_pf = 1e12*abs(imag(i(vc1)))/(2*pi*1e6)
let c2_pf = 1e12*abs(imag(i(vc2)))/(2*pi*1e6)
let c4_pf = 1e12*abs(imag(i(vc4)))/(2*pi*1e6)
let lead_ohm = 1/abs(real(i(vlead)))
let zca = -1/i(vca)
let rca_kohm = 1e-3*real(zca)
let ca_pf = 1e12/(2*pi*1e6*abs(imag(zca)))
print c1_pf c2_pf c4_pf lead_ohm rca_kohm ca_pf
.endc
.end
