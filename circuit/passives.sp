* r1 and r2 as tapped strings towards vref, their tap switches, c1, and the code's part of c2's lead
* code k closes tap k of both strings; r1's segments and fixed part are twice r2's at every code

* one tap of both strings: switch drivers and the two switches to vref
.subckt trim_tap r1 r2 vref vlg lg sel vdd vss
* drivers, so the select line sees one small gate
xpa selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xna selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the gate is static, so speed is no concern: 0.42/1 instead of 2/0.15, since 31 of these sit off with
* vdd across them in use and all 32 with en low, and a 2/0.15 pfet leaks 97 nA at fast (3.1 uA in all)
xpb gate selb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
xnb gate selb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* native switches: vth near zero, so ron is 211 to 235 ohm per 10 um at tt, slow and fast with the
* terminals at vref, where a 1.8 v lvt pair would need some 150 um and 90 fF of junction to hold ron at slow
* 40/0.5 is about 1% of r2; r1's is half as wide, so it is 1% of r1 too and q holds
xs2 r2 gate vref vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5
xs1 r1 gate vref vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5
* gate of the code's lead device: vlg while the tap is closed, else vss
xmn vlg gate lg vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xmp vlg selb lg vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmoff lg selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends trim_tap

* segment of codes 0 to 7: 1.78% of r2, short so that the first steps stay under 2.5% in f0
* r2's is two units in parallel, r1's one; wide units, since a w=1 head alone is about 190 ohm
.subckt trim_short r1a r1b r2a r2b vss
xr1 r1a r1b vss sky130_fd_pr__res_high_po w=5.73 l=2.275
xr2a r2a r2b vss sky130_fd_pr__res_high_po w=5.73 l=2.275
xr2b r2a r2b vss sky130_fd_pr__res_high_po w=5.73 l=2.275
.ends trim_short

* segment of codes 8 to 30: 2.35% of r2, reaching 0.75 of the default f0 at code 31
.subckt trim_long r1a r1b r2a r2b vss
xr1 r1a r1b vss sky130_fd_pr__res_high_po w=5.73 l=3.425
xr2a r2a r2b vss sky130_fd_pr__res_high_po w=5.73 l=3.425
xr2b r2a r2b vss sky130_fd_pr__res_high_po w=5.73 l=3.425
.ends trim_long

.subckt passives x1 x2 vref v1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 c2s vbp vdd vss

* fixed parts: with the switch, 67% of r at the default code
xr1fa x1 r1f vss sky130_fd_pr__res_high_po w=1 l=10.48
xr1fb r1f a0 vss sky130_fd_pr__res_high_po w=1 l=10.48
xr2f x2 b0 vss sky130_fd_pr__res_high_po w=1 l=10.48

* segments, short then long
xs0 a0 a1 b0 b1 vss trim_short
xs1 a1 a2 b1 b2 vss trim_short
xs2 a2 a3 b2 b3 vss trim_short
xs3 a3 a4 b3 b4 vss trim_short
xs4 a4 a5 b4 b5 vss trim_short
xs5 a5 a6 b5 b6 vss trim_short
xs6 a6 a7 b6 b7 vss trim_short
xs7 a7 a8 b7 b8 vss trim_short
xs8 a8 a9 b8 b9 vss trim_long
xs9 a9 a10 b9 b10 vss trim_long
xs10 a10 a11 b10 b11 vss trim_long
xs11 a11 a12 b11 b12 vss trim_long
xs12 a12 a13 b12 b13 vss trim_long
xs13 a13 a14 b13 b14 vss trim_long
xs14 a14 a15 b14 b15 vss trim_long
xs15 a15 a16 b15 b16 vss trim_long
xs16 a16 a17 b16 b17 vss trim_long
xs17 a17 a18 b17 b18 vss trim_long
xs18 a18 a19 b18 b19 vss trim_long
xs19 a19 a20 b19 b20 vss trim_long
xs20 a20 a21 b20 b21 vss trim_long
xs21 a21 a22 b21 b22 vss trim_long
xs22 a22 a23 b22 b23 vss trim_long
xs23 a23 a24 b23 b24 vss trim_long
xs24 a24 a25 b24 b25 vss trim_long
xs25 a25 a26 b25 b26 vss trim_long
xs26 a26 a27 b26 b27 vss trim_long
xs27 a27 a28 b27 b28 vss trim_long
xs28 a28 a29 b28 b29 vss trim_long
xs29 a29 a30 b29 b30 vss trim_long
xs30 a30 a31 b30 b31 vss trim_long

* taps
xt0 a0 b0 vref vlg lg0 tap0 vdd vss trim_tap
xt1 a1 b1 vref vlg lg1 tap1 vdd vss trim_tap
xt2 a2 b2 vref vlg lg2 tap2 vdd vss trim_tap
xt3 a3 b3 vref vlg lg3 tap3 vdd vss trim_tap
xt4 a4 b4 vref vlg lg4 tap4 vdd vss trim_tap
xt5 a5 b5 vref vlg lg5 tap5 vdd vss trim_tap
xt6 a6 b6 vref vlg lg6 tap6 vdd vss trim_tap
xt7 a7 b7 vref vlg lg7 tap7 vdd vss trim_tap
xt8 a8 b8 vref vlg lg8 tap8 vdd vss trim_tap
xt9 a9 b9 vref vlg lg9 tap9 vdd vss trim_tap
xt10 a10 b10 vref vlg lg10 tap10 vdd vss trim_tap
xt11 a11 b11 vref vlg lg11 tap11 vdd vss trim_tap
xt12 a12 b12 vref vlg lg12 tap12 vdd vss trim_tap
xt13 a13 b13 vref vlg lg13 tap13 vdd vss trim_tap
xt14 a14 b14 vref vlg lg14 tap14 vdd vss trim_tap
xt15 a15 b15 vref vlg lg15 tap15 vdd vss trim_tap
xt16 a16 b16 vref vlg lg16 tap16 vdd vss trim_tap
xt17 a17 b17 vref vlg lg17 tap17 vdd vss trim_tap
xt18 a18 b18 vref vlg lg18 tap18 vdd vss trim_tap
xt19 a19 b19 vref vlg lg19 tap19 vdd vss trim_tap
xt20 a20 b20 vref vlg lg20 tap20 vdd vss trim_tap
xt21 a21 b21 vref vlg lg21 tap21 vdd vss trim_tap
xt22 a22 b22 vref vlg lg22 tap22 vdd vss trim_tap
xt23 a23 b23 vref vlg lg23 tap23 vdd vss trim_tap
xt24 a24 b24 vref vlg lg24 tap24 vdd vss trim_tap
xt25 a25 b25 vref vlg lg25 tap25 vdd vss trim_tap
xt26 a26 b26 vref vlg lg26 tap26 vdd vss trim_tap
xt27 a27 b27 vref vlg lg27 tap27 vdd vss trim_tap
xt28 a28 b28 vref vlg lg28 tap28 vdd vss trim_tap
xt29 a29 b29 vref vlg lg29 tap29 vdd vss trim_tap
xt30 a30 b30 vref vlg lg30 tap30 vdd vss trim_tap
xt31 a31 b31 vref vlg lg31 tap31 vdd vss trim_tap

* c1, ten 2 pF units, top plate on v1
xc1a v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1b v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1c v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1d v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1e v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1f v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1g v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1h v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1i v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1j v1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* the rest of c2's lead: a triode device for each code in series with the core's xlead, biased as
* it is, so that it tracks the followers' lag over the corners. The followers lag more as the strings
* shorten and f0 rises, so Q 5 would run from 7.2 at code 0 to 4.5 at 31; the lead falls with the code
* to hold it. It sits on c2 rather than c1, because a lead on c2 also sets where the poles fall
* against the notch's null, and at the default code the sum is the core's old 1.1k.
xlp vlg vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of the core's xleadp
xld vlg vlg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the core's xleadd
xl0 c2s lg0 vss vss sky130_fd_pr__nfet_01v8_lvt w=8.1 l=1 ad=2.349 as=2.349 pd=16.78 ps=16.78 $ about 830 ohm at tt
xl1 c2s lg1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8.4 l=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
xl2 c2s lg2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8.6 l=1 ad=2.494 as=2.494 pd=17.78 ps=17.78
xl3 c2s lg3 vss vss sky130_fd_pr__nfet_01v8_lvt w=8.9 l=1 ad=2.581 as=2.581 pd=18.38 ps=18.38
xl4 c2s lg4 vss vss sky130_fd_pr__nfet_01v8_lvt w=9.3 l=1 ad=2.697 as=2.697 pd=19.18 ps=19.18
xl5 c2s lg5 vss vss sky130_fd_pr__nfet_01v8_lvt w=9.8 l=1 ad=2.842 as=2.842 pd=20.18 ps=20.18
xl6 c2s lg6 vss vss sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
xl7 c2s lg7 vss vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=1 ad=3.248 as=3.248 pd=22.98 ps=22.98
xl8 c2s lg8 vss vss sky130_fd_pr__nfet_01v8_lvt w=11.8 l=1 ad=3.422 as=3.422 pd=24.18 ps=24.18
xl9 c2s lg9 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
xl10 c2s lg10 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.3 l=1 ad=3.857 as=3.857 pd=27.18 ps=27.18
xl11 c2s lg11 vss vss sky130_fd_pr__nfet_01v8_lvt w=14.1 l=1 ad=4.089 as=4.089 pd=28.78 ps=28.78
xl12 c2s lg12 vss vss sky130_fd_pr__nfet_01v8_lvt w=14.9 l=1 ad=4.321 as=4.321 pd=30.38 ps=30.38
xl13 c2s lg13 vss vss sky130_fd_pr__nfet_01v8_lvt w=15.9 l=1 ad=4.611 as=4.611 pd=32.38 ps=32.38
xl14 c2s lg14 vss vss sky130_fd_pr__nfet_01v8_lvt w=16.9 l=1 ad=4.901 as=4.901 pd=34.38 ps=34.38
xl15 c2s lg15 vss vss sky130_fd_pr__nfet_01v8_lvt w=18.1 l=1 ad=5.249 as=5.249 pd=36.78 ps=36.78
xl16 c2s lg16 vss vss sky130_fd_pr__nfet_01v8_lvt w=19.3 l=1 ad=5.597 as=5.597 pd=39.18 ps=39.18 $ about 348 ohm at tt
xl17 c2s lg17 vss vss sky130_fd_pr__nfet_01v8_lvt w=20.8 l=1 ad=6.032 as=6.032 pd=42.18 ps=42.18
xl18 c2s lg18 vss vss sky130_fd_pr__nfet_01v8_lvt w=22.4 l=1 ad=6.496 as=6.496 pd=45.38 ps=45.38
xl19 c2s lg19 vss vss sky130_fd_pr__nfet_01v8_lvt w=24.2 l=1 ad=7.018 as=7.018 pd=48.98 ps=48.98
xl20 c2s lg20 vss vss sky130_fd_pr__nfet_01v8_lvt w=26.3 l=1 ad=7.627 as=7.627 pd=53.18 ps=53.18
xl21 c2s lg21 vss vss sky130_fd_pr__nfet_01v8_lvt w=28.8 l=1 ad=8.352 as=8.352 pd=58.18 ps=58.18
xl22 c2s lg22 vss vss sky130_fd_pr__nfet_01v8_lvt w=31.7 l=1 ad=9.193 as=9.193 pd=63.98 ps=63.98
xl23 c2s lg23 vss vss sky130_fd_pr__nfet_01v8_lvt w=35.2 l=1 ad=10.208 as=10.208 pd=70.98 ps=70.98
xl24 c2s lg24 vss vss sky130_fd_pr__nfet_01v8_lvt w=39.6 l=1 ad=11.484 as=11.484 pd=79.78 ps=79.78
xl25 c2s lg25 vss vss sky130_fd_pr__nfet_01v8_lvt w=44.0 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58
xl26 c2s lg26 vss vss sky130_fd_pr__nfet_01v8_lvt w=48.6 l=1 ad=14.094 as=14.094 pd=97.78 ps=97.78
xl27 c2s lg27 vss vss sky130_fd_pr__nfet_01v8_lvt w=54.3 l=1 ad=15.747 as=15.747 pd=109.18 ps=109.18
xl28 c2s lg28 vss vss sky130_fd_pr__nfet_01v8_lvt w=61.6 l=1 ad=17.864 as=17.864 pd=123.78 ps=123.78
xl29 c2s lg29 vss vss sky130_fd_pr__nfet_01v8_lvt w=71.1 l=1 ad=20.619 as=20.619 pd=142.78 ps=142.78
xl30 c2s lg30 vss vss sky130_fd_pr__nfet_01v8_lvt w=84.1 l=1 ad=24.389 as=24.389 pd=168.78 ps=168.78
xl31 c2s lg31 vss vss sky130_fd_pr__nfet_01v8_lvt w=102.8 l=1 ad=29.812 as=29.812 pd=206.18 ps=206.18 $ about 66 ohm at tt

* holds c2s at vss while every tap is open
xpark c2s vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8

.ends passives
