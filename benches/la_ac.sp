ovalo-burst la_ac: small-signal gain of the signal path and peaking of each Cherry-Hooper stage
.include ../spice/burst_la.spice

* supplies and bias
vvcc vcc 0 {vdd}
vvdd vdd_dig 0 {vdd_dig}
ibias vcc ibias 100u

* TIA model in the dark, 50 ohm a side, 1 V differential AC
.param vcm={vdd - 0.6}
vsrcp srcp 0 dc {vcm} ac 0.5
vsrcn srcn 0 dc {vcm} ac 0.5 180
rsrcp srcp inp 50
rsrcn srcn inn 50

* tester: rst low, trim code at zero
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

* differential probes, outside the IP
bdin din 0 v = v(inp) - v(inn)
bdla dla 0 v = v(xdut.lap) - v(xdut.lan)
bdo1 do1 0 v = v(xdut.o1p) - v(xdut.o1n)
bdo2 do2 0 v = v(xdut.o2p) - v(xdut.o2n)
bdout dout 0 v = v(outp) - v(outn)

.control
save v(din) v(dla) v(do1) v(do2) v(dout)
ac dec 50 1e6 20e9

* The holds track the input below a few MHz, which takes the chain gain down there.
* Each stage is judged on its own node ratio, and the chain at 625 MHz.
let stage1 = vdb(do1) - vdb(dla)
let stage2 = vdb(do2) - vdb(do1)
let chain = vdb(dout) - vdb(din)
let limiter = vdb(dout) - vdb(dla)
meas ac stage1_lf find stage1 at=1e6
meas ac stage1_max max stage1
meas ac stage2_lf find stage2 at=1e6
meas ac stage2_max max stage2
meas ac stage1_625 find stage1 at=625e6
meas ac stage2_625 find stage2 at=625e6
meas ac gain_625 find chain at=625e6
meas ac gain_1m find chain at=1e6
meas ac limiter_1m find limiter at=1e6
let corner_level = gain_625 - 3
meas ac f_3db when chain=corner_level fall=1 from=625e6

let peak1 = stage1_max - stage1_lf
let peak2 = stage2_max - stage2_lf
let bandwidth_ghz = f_3db / 1e9
echo "peaking_db = $&peak1"
echo "peaking_db = $&peak2"
echo "gain_db = $&gain_625"
echo "bw_ghz = $&bandwidth_ghz"
echo "gain_lf_db = $&gain_1m"
echo "limiter gain from lap/lan at 1 MHz (dB) $&limiter_1m"
echo "stage gains at 625 MHz (dB) $&stage1_625 $&stage2_625"
.endc

.end
