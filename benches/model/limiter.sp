model block bench: the signal path's gain and bandwidth, and its limiting level with the holds in reset
.include ../../spice/burst_la.spice

.param vcm={vdd - 0.6}
vvcc vcc 0 {vdd}
vvdd vdd_dig 0 {vdd_dig}
ibias vcc ibias 100u

* TIA model, 50 ohm a side, 1 V differential AC
vdiff diff 0 dc 0 ac 1
bsrcp srcp 0 v = {vcm} + v(diff) / 2
bsrcn srcn 0 v = {vcm} - v(diff) / 2
rsrcp srcp inp 50
rsrcn srcn inn 50

vrst rst 0 0
vt4 t4 0 {vdd_dig}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vthalf thalf 0 0

xdut inp inn outp outn rst ibias t4 t3 t2 t1 t0 thalf pol vcc vdd_dig 0 burst_la

* load
rload outp outn 100
cloadp outp 0 0.2p
cloadn outn 0 0.2p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

ac dec 50 1e7 20e9
let gain = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
meas ac gain_625 find gain at=625e6
let corner_level = gain_625 / sqrt(2)
meas ac f_3db when gain=corner_level fall=1 from=625e6
echo "limiter_gain_625 = $&gain_625"
echo "limiter_f3db = $&f_3db"

* With rst high the holds sit at the reset level, so a DC input drives the limiter alone.
alter vrst dc=2.375
dc vdiff -60m 60m 2m
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata limiter_dc.dat vin vout
rusage time
.endc
.end
