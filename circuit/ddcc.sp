* differential difference current conveyor, x = y1 - y2 + y3, z copies the x current
.subckt ddcc y1 y2 y3 x xs z vbn vbnc vbp vbpc vdd vss

* pair a, split tail
xa1 a y1 sa1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small gate, x load sets margin
xa2 b y2 sa2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xa1
xra sa1 sa2 vss sky130_fd_pr__res_high_po w=1 l=60 $ about 20k, +-0.3 v range at slow
xta1 sa1 vbn vss vss sky130_fd_pr__nfet_01v8 w=21 l=4 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ 9.4 ua tail
xta2 sa2 vbn vss vss sky130_fd_pr__nfet_01v8 w=21 l=4 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ 9.4 ua tail

* pair b, split tail
xb1 a y3 sb1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches pair a
xb2 b xs sb2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches pair a
xrb sb1 sb2 vss sky130_fd_pr__res_high_po w=1 l=60 $ matches xra
xtb1 sb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=21 l=4 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ 9.4 ua tail
xtb2 sb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=21 l=4 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ 9.4 ua tail

* mirror
xmb b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ l=1 for gain, pole at b stays high
xma a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches xmb

* x stage
xdx dx a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ short for speed, 10 to 60 ua
xcx x vbpc dx vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, keeps xdx saturated
xsx nx vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=38 l=16 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ 34 ua class-a bias
xkx x vbnc nx vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bias convention density

* z copy
xdz dz a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ copy of xdx
xcz z vbpc dz vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ copy of xcx
xsz nz vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=38 l=16 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ copy of xsx
xkz z vbnc nz vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of xkx

* miller capacitor, about 290 ff
* it goes to x and not to dx, because dx is held by the cascode and has no gain to split the poles
xcc a x sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* wire capacitance, estimates
ca a vss 5f
cx x vss 10f
cz z vss 10f
.ends ddcc
