ovalo-burst offset_dc: input-referred offset before trim, from a DC null at the limiter input
.include ../spice/burst_la.spice

.param vcm={vdd - 0.6}

* A 1 Tohm shunt on every node, a convergence aid: without it two of the 40 tt samples lost DC
* convergence near the null on a charging follower's self-heating at its 1 uA idle.
.options rshunt=1e12

* supplies and bias
vvcc vcc 0 {vdd}
vvdd vdd_dig 0 {vdd_dig}
ibias vcc ibias 100u

* TIA model in the dark, 50 ohm a side
vdiff diff 0 0
bsrcp srcp 0 v = vcm + v(diff) / 2
bsrcn srcn 0 v = vcm - v(diff) / 2
rsrcp srcp inp 50
rsrcn srcn inn 50
vrst rst 0 0

* tester: trim code at zero
vt4 t4 0 {vdd_dig}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vstep step 0 0
bt0 t0s 0 v = {vdd_dig} * v(step)
rt0 t0s t0 100
vthalf thalf 0 0

xdut inp inn outp outn rst ibias t4 t3 t2 t1 t0 thalf pol vcc vdd_dig 0 burst_la

* null current, out of lan and into lap, the direction of a rising code
itest xdut.lan xdut.lap dc 0

* load
rload outp outn 100
cloadp outp 0 0.2p
cloadn outn 0 0.2p

* Method
* The holds follow any DC input difference, so the input cannot be swept at DC. We sweep
* a differential current at lap/lan instead and find the current that nulls the output,
* then find it again with code 10001. Their ratio is the offset in trim codes, which is
* what the search meets and what the offset_range row reads.
* The offset in mV is that count times the 1.5 mV LSB that the dac_step row holds on the
* sine null of the trim bench. We do not refer the null current to the input by .ac
* gains. At the balanced operating point .ac sees none of the limiting stages'
* self-heating, which adds about 13% to a static offset under the null sine, and each
* .ac solves its own operating point (two runs of one deck read 0.98 and 1.23 mV a code).
.control
save outp outn xdut.lap xdut.lan xdut.lsp xdut.lsn xdut.pkp xdut.pkn xdut.o1p xdut.o1n
+ xdut.xatc.hold_p xdut.xatc.hold_n

* node offsets at zero injection
op
let ls_mv = 1e3 * (v(xdut.lsp) - v(xdut.lsn))
let pk_mv = 1e3 * (v(xdut.pkp) - v(xdut.pkn))
let hold_mv = 1e3 * (v(xdut.xatc.hold_p) - v(xdut.xatc.hold_n))
let la_mv = 1e3 * (v(xdut.lap) - v(xdut.lan))
let o1_mv = 1e3 * (v(xdut.o1p) - v(xdut.o1n))
let out_mv = 1e3 * (v(outp) - v(outn))
echo "node offsets at zero injection (mV): ls $&ls_mv pk $&pk_mv hold $&hold_mv la $&la_mv o1 $&o1_mv out $&out_mv"

* null at code 10000, coarse then fine
dc itest -60u 60u 1u
let dout = v(outp) - v(outn)
meas dc coarse_null when dout=0 cross=1
let low = coarse_null - 1.5e-6
let high = coarse_null + 1.5e-6
dc itest $&low $&high 20n
let dout = v(outp) - v(outn)
let dla = 1e3 * (v(xdut.lap) - v(xdut.lan))
meas dc null_zero when dout=0 cross=1
meas dc la_null find dla when dout=0 cross=1
set la_null = $&la_null
set zero_current = $&null_zero

* null at code 10001
* Swept down from above the code-10000 null, next to the operating point just solved. Swept up
* from 4 uA below, one tt sample lost DC convergence on a charging follower's self-heating.
alter vstep dc = 1
let low = null_zero - 4e-6
let high = null_zero + 1e-6
dc itest $&high $&low -20n
let dout = v(outp) - v(outn)
meas dc null_step when dout=0 cross=1
set step_current = $&null_step

let codes = -$zero_current / ($zero_current - $step_current)
let offset = 1.5 * codes
let unit_ua = 1e6 * ($zero_current - $step_current)
echo "offset_codes = $&codes"
echo "offset_mv = $&offset"
echo "null current (A) $zero_current, with code 10001 $step_current, one code $&unit_ua uA"
echo "lap - lan at the null (mV) $la_null"
.endc

.end
