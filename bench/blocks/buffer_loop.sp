buffer block: loop gain and follower response
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/bias.sp
.include ../../circuit/buffer.sp
.param vdd=1.8 vcm=0.9 ibias=10e-6 vin=0.9

vdd vdd 0 {vdd}
ib vdd ibias {ibias}
xbias ibias vbn vbp vbpc vdd 0 vdd enb bias
vref ref 0 {vcm}
vin in 0 {vin} ac 1
vhold hold 0 {vin}

* loop broken at the load, output buffer
xloopo hold innlo outlo vbn vdd 0 vdd buffer
vinjo innlo outlo dc 0 ac 1
cloado outlo 0 2p
rloado outlo 0 50k

* loop broken at the load, output buffer fed from vz's 20 kohm
rsrcs hold ins 20k
xloops ins innls outls vbn vdd 0 vdd buffer
vinjs innls outls dc 0 ac 1
cloads outls 0 2p
rloads outls 0 50k

* loop broken at the load, reference buffer
xloopr ref innlr outlr vbn vdd 0 vdd buffer
vinjr innlr outlr dc 0 ac 1
cloadr outlr 0 0.5p
rloadr outlr ref 5k

* closed follower, output buffer load
xfollow in outf outf vbn vdd 0 vdd buffer
cloadf outf 0 2p
rloadf outf 0 50k

* closed follower fed from 20 kohm
rsrcf in insf 20k
xfollows insf outfs outfs vbn vdd 0 vdd buffer
cloadfs outfs 0 2p
rloadfs outfs 0 50k

.control
ac dec 50 10k 1g
let to = -v(outlo)/v(innlo)
let tr = -v(outlr)/v(innlr)
let tomag = db(to)
let trmag = db(tr)
let tophase = 180/pi*cph(to)
let trphase = 180/pi*cph(tr)
meas ac ugb_out_hz when tomag=0
meas ac ugb_ref_hz when trmag=0
meas ac phase_out_deg find tophase when tomag=0
meas ac phase_ref_deg find trphase when trmag=0
let pm_out_deg = 180+phase_out_deg
let pm_ref_deg = 180+phase_ref_deg
let ugb_out_mhz = ugb_out_hz/1e6
let ugb_ref_mhz = ugb_ref_hz/1e6
print pm_out_deg pm_ref_deg ugb_out_mhz ugb_ref_mhz
meas ac gain_180_out_db find tomag when tophase=-180
meas ac gain_180_ref_db find trmag when trphase=-180
let gm_out_db = -gain_180_out_db
let gm_ref_db = -gain_180_ref_db
print gm_out_db gm_ref_db

let ts = -v(outls)/v(innls)
let tsmag = db(ts)
let tsphase = 180/pi*cph(ts)
meas ac ugb_src_hz when tsmag=0
meas ac phase_src_deg find tsphase when tsmag=0
meas ac gain_180_src_db find tsmag when tsphase=-180
let pm_src_deg = 180+phase_src_deg
let ugb_src_mhz = ugb_src_hz/1e6
let gm_src_db = -gain_180_src_db
print pm_src_deg ugb_src_mhz gm_src_db

let follow = v(outf)/v(in)
let followmag = db(follow)
let followphase = 180/pi*cph(follow)
meas ac loop_10khz_db find tomag at=10k
meas ac follow_bw_hz when followmag=-3
meas ac follow_phase_1mhz_deg find followphase at=1meg
meas ac follow_gain_1mhz_db find followmag at=1meg
let follow_bw_mhz = follow_bw_hz/1e6
let follow_peak_db = vecmax(followmag)
print follow_bw_mhz follow_peak_db
let followsmag = db(v(outfs)/v(in))
let follow_src_peak_db = vecmax(followsmag)
print follow_src_peak_db
.endc
.end
