* drawn core: cc2 with c2, the q resistors and the q5 switch
.subckt core y1 y2 y3 x xs z vbn vbp vbpc vdd vss r3 rz vref q5 c2s

* cc2
xcc2 y1 y2 y3 x xs z vbn vbp vbpc vdd vss ddcc

* c2, ten 2 pF units, top plate on v2, bottom plates on the lead device
xc2a z c2n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2b z c2n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2c z c2n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2d z c2n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2e z c2n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2f z c2n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2g z c2n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2h z c2n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2i z c2n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2j z c2n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* lead on c2
* c2's bottom plate returns through a triode device biased from a strongly inverted replica. Its
* on-resistance then spreads over the corners as the followers' lag does, which a resistor cannot
* (w0loop bench). It carries no dc current, so its vds stays near zero and its gate needs no bootstrap.
xlead c2n vlg c2s vss sky130_fd_pr__nfet_01v8_lvt w=8.4 l=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ about 0.8k at tt; the trim code's lead device in the passives cell returns c2s to vss
xleadd vlg vlg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long and narrow, strong inversion tracks the lag best
xleadp vlg vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 4 ua, long so that the supply does not move it

* r4, two 5 k units, returned through a closed copy of the q5 switch, so that r4 carries the same
* on-resistance as r3 with q5 low (up to 0.2k at slow) and the lowpass gain stays at 1
xr4a rz r4n1 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr4b r4n1 r4t vss sky130_fd_pr__res_high_po w=1 l=14.2
xtg4n r4t vdd vref vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtg4p r4t vss vref vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58

* r3a, two units, equal to r4
xr3a1 r3 r3n1 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3a2 r3n1 r3m vss sky130_fd_pr__res_high_po w=1 l=14.2

* r3b for q 5, units to vref; the last, short one sets q at tt on the transistor filter
xr3b01 r3m r3b1 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b02 r3b1 r3b2 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b03 r3b2 r3b3 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b04 r3b3 r3b4 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b05 r3b4 r3b5 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b06 r3b5 r3b6 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b07 r3b6 r3b7 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b08 r3b7 r3b8 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b09 r3b8 r3b9 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b10 r3b9 r3b10 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b11 r3b10 r3b11 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3b12 r3b11 r3b12 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3btrim r3b12 vref vss sky130_fd_pr__res_high_po w=1 l=1.75

* lead across r3a for the q loop alone; its series resistor keeps cc3's load resistive at crossover
xca r3 rca sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75
xrca rca r3m vss sky130_fd_pr__res_high_po w=1 l=28

* q5 switch across r3b, on while q5 is low
* the gate sits at vref, so its on-resistance only adds to r3a and never moves f0
xtgn r3m q5b vref vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtgp r3m q5 vref vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58

* lag across r4 with q5 high, switched in by q5
* It cancels the lead that the capacitance on x3 and on the off q5 switch gives the q loop through
* r3b. That lead scales with f0 times a fixed capacitance, so c4 is a gate capacitor rather than a
* mim one, whose lag would stay put in degrees over the passive corners.
xc4 vss c4n vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=8.25 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ about 2.3 pf in inversion, wide rather than long so that its channel resistance stays out of the lag
xc4swn rz q5 c4n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc4swp rz q5b c4n vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, since its on-resistance in series with c4 adds conductance across r4 that grows as f0 squared and raises q 5 at the lowest codes

* with q5 low c4n is parked on vref, where vz rests, so closing the switch moves only vz - vref
xc4park c4n q5b vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest lvt device: it carries no dc current, and less gate area injects less charge as it opens

* q5 inverter
xinvp q5b q5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn q5b q5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends core
