* differential difference current conveyor, x = y1 - y2 + y3, z copies the x current
.subckt ddcc y1 y2 y3 x xs z vbn vbnc vbp vbpc vdd vss

* pair a, split tail
xa1 a y1 sa1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small gate, x load sets margin
xa2 b y2 sa2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xa1
xra sa1 sa2 vss sky130_fd_pr__res_high_po w=1 l=60 $ about 20k, +-0.3 v range at slow
xta1 sa1 vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 9.4 ua, long for flicker, vdsat 0.1 v at slow
xta2 sa2 vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matches xta1

* pair b, split tail
xb1 a y3 sb1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches pair a
xb2 b xs sb2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches pair a
xrb sb1 sb2 vss sky130_fd_pr__res_high_po w=1 l=60 $ matches xra
xtb1 sb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matches xta1
xtb2 sb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matches xta1

* wide-swing cascoded mirror, gates on the cascode drain of the b side
xmb mb b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 19 ua, vsg high enough to leave xcb 0.2 v at fast
xcb b vbpc mb vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ density of the vbpc reference, xmb near 0.2 v
xma ma b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xmb
xca a vbpc ma vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xcb

* x stage
* the sinks are lvt on the regular-vt vbn, which nearly halves their gm/id and their thermal noise.
* the class-a current then moves with the split between the flavours, from 21 ua at fast to 29 ua at slow.
xdx dx a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ narrow, its vsg keeps xca saturated at fast
xcx x vbpc dx vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ l=1 for output resistance, wide for xdx headroom
xsx nx vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=29 l=8 ad=8.41 as=8.41 pd=58.58 ps=58.58 $ 24 ua class-a, long for flicker
xkx x vbnc nx vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt puts xsx 0.1 v above vdsat

* z copy
xdz dz a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of xdx
xcz z vbpc dz vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ copy of xcx
xsz nz vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=29 l=8 ad=8.41 as=8.41 pd=58.58 ps=58.58 $ copy of xsx
xkz z vbnc nz vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ copy of xkx

* buffered miller capacitor
* the capacitor is driven from a follower of x, because a capacitor on x draws a current the z copy does not carry.
* the follower runs at 19 ua since its pole at gm/cc otherwise peaks the loop gain near 300 mhz.
xfx vdd x fb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ small gate on x, short for speed
xsf fb vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 19 ua
xcc a fb sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 165 ff, 46 deg at fast under the lightest x load

* a small direct capacitor keeps the compensation above the follower pole, at about 0.5 deg of copy lead with 141k
xcd a x sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25

* wire capacitance, estimates
ca a vss 5f
cx x vss 10f
cz z vss 10f
.ends ddcc
