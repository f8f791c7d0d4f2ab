bias block: mirror copies at the corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/bias.sp
.param vdd=1.8 ibias=10e-6

vdd vdd 0 {vdd}
ib vdd ibias {ibias}
xbias ibias vbn vbp vbpc vdd 0 vdd enb bias

* copies at mid rail, the pmos one cascoded
xsink sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsink sink 0 0.9
xsrc p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrcc src vbpc p1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vsrc src 0 0.9

.control
tran 10n 20u
let sink = -1e6*i(vsink)
let source = 1e6*i(vsrc)
let sourcevds = 1e3*(v(vdd)-v(p1))
let supply = -1e6*i(vdd)
meas tran sink_ua avg sink from=15u to=20u
meas tran source_ua avg source from=15u to=20u
meas tran source_vds_mv avg sourcevds from=15u to=20u
meas tran idd_ua avg supply from=15u to=20u
* the block alone, with ibias from vdd but without the pmos copy
let own = supply - source
meas tran block_idd_ua avg own from=15u to=20u
.endc
.end
