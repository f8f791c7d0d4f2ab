* differential difference current conveyor, x = y1 - y2 + y3, z copies the x current
.subckt ddcc y1 y2 y3 x xs z vbn vbp vbpc vdd vss

* pair a, split tail
xa1 a y1 sa1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.7 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ weak inversion, low vgs keeps the tails saturated at 0.7 v, slow
xa2 b y2 sa2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.7 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xa1
xra sa1 sa2 vss sky130_fd_pr__res_high_po w=1 l=60 $ about 20k, +-0.3 v range at slow
xta1 sa1 vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 9.4 ua, long for flicker, vdsat 0.1 v at slow
xta2 sa2 vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matches xta1

* pair b, split tail
xb1 a y3 sb1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.7 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches pair a
xb2 b xs sb2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.7 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches pair a
xrb sb1 sb2 vss sky130_fd_pr__res_high_po w=1 l=60 $ matches xra
xtb1 sb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matches xta1
xtb2 sb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matches xta1

* wide-swing cascoded mirror, gates on the cascode drain of the b side
xmb mb b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 19 ua, 2 um long to lower its gm and noise
xcb b vbpc mb vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide for a low vdsat, a rises to push at fast
xma ma b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xmb
xca a vbpc ma vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches xcb

* local cascode gates
* dx settles at vgb + vsg(xbx), so the drivers and their degeneration see the drop on xqr, because xqp runs at the density of xbx.
* the nmos cascodes sit on vbnl, which gives the long sinks about 0.2 v above vdsat.
xqr vdd rs vss sky130_fd_pr__res_high_po w=1 l=240 $ about 84k, 0.36 v, the drivers keep 0.29 v at slow under their degeneration
xqp vgb vgb rs vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ density of xbx
xqn vgb vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 4.7 ua
xqs vbnl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4.8 ua
xrn vbnl nd vss sky130_fd_pr__res_high_po w=1 l=260 $ about 90k, 0.4 v for the sinks
xqd nd nd vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ density of xkx
xfn vbnl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf, holds vbnl against x and z

* x stage
* both drivers are degenerated, because a few mv of threshold mismatch otherwise moves the z driver's gm, and with it the copy gain, by several percent.
* the sinks are lvt on the regular-vt vbn, which nearly halves their gm/id and their thermal noise.
* the class-a current then moves with the split between the flavours, from 26 ua at fast to 36 ua at slow.
xsdx vdd sx vss sky130_fd_pr__res_high_po w=2 l=6 $ about 1.2k at slow, gm rs near 0.4, wide for matching
xdx dx a sx vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ narrow, its vsg keeps xca saturated at fast
xcx x gx dx vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ small gate, keeps the booster fast
xsx nx vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 30 ua class-a for the halved x resistors, long for flicker
xkx x vbnl nx vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt, room for z down to 0.6 v

* class-ab push on both sinks
* node a drives one gate through a capacitor, so x and z get the same push and the copy still follows.
* the push devices idle near 0.25 ua and only conduct once a rises to turn the drivers down.
xpx nx ng vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short, a small gate on node a; up to 80 ua on 0.3 v of push
xpz nz ng vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xpx
xcp a ng sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pf, many times both push gates
xrp vhp ng vss sky130_fd_pr__res_high_po w=1 l=2000 $ about 650k, corner near 110 khz
xpd vhp vhp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of xpx
xpb vhp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.25 ua

* x booster
* a folded common-gate booster holds dx at the vgb reference and drives the cascode gate.
* its 0.9 ua is taken from dx, and the z booster takes the same from dz, so the copy is not offset.
* gx carries a capacitor to keep the mirror pole above the booster crossover. without it the boosters oscillate near 10 mhz.
* a booster offset moves the driver's vds, and 5 mv of it moves the copy gain by 0.27%, so the booster is sized for matching.
xbx mx vgb dx vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sense device, area for offset
xnx mx mx vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for offset, pole above the booster crossover
xox gx mx vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xnx
xlx gx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sets the booster current, 0.9 ua
xgx gx vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 ff, booster crossover under the mirror pole

* z copy
xsdz vdd sz vss sky130_fd_pr__res_high_po w=2 l=6 $ copy of xsdx
xdz dz a sz vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of xdx
xcz z gz dz vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ copy of xcx
xsz nz vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ copy of xsx
xkz z vbnl nz vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ copy of xkx

* z booster
xbz mz vgb dz vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xbx
xnz mz mz vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xnx
xoz gz mz vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xox
xlz gz vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xlx
xgz gz vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ copy of xgx

* buffered miller capacitor
* the capacitor is driven from a follower of x, because a capacitor on x draws a current the z copy does not carry.
* the follower runs at 19 ua since its pole at gm/cc otherwise peaks the loop gain near 300 mhz.
xfx vdd x fb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ small gate on x, short for speed
xsf fb vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 19 ua
xcc a fz sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 290 ff, sized with every conveyor extracted
xrz fz fb vss sky130_fd_pr__res_high_po w=1 l=22 $ about 7k, its zero near 75 mhz lifts cc3's margin with q5 high; longer flattens the loop gain past its crossover

* a small direct capacitor keeps the compensation above the follower pole, at about 0.5 deg of copy lead with 141k
xcd a x sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25
.ends ddcc
