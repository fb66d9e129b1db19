* Whole-circuit fixture: supplies, the TIA model, the tester and the output load
* The deck sets first_vpp and second_vpp and includes a sequence from stim/.
.param vcm={vdd - 0.6}

* supplies and bias
vvcc vcc 0 {vdd}
vvdd vdd_dig 0 {vdd_dig}
ibias vcc ibias 100u

* TIA model, 50 ohm a side
bdiff diff 0 v = {first_vpp}*v(stim_first) + {second_vpp}*v(stim_second)
bsrcp srcp 0 v = {vcm} + v(diff)/2
bsrcn srcn 0 v = {vcm} - v(diff)/2
rsrcp srcp inp 50
rsrcn srcn inn 50

* tester, trim code at zero
brst rstsrc 0 v = {vdd}*v(stim_reset)
rrst rstsrc rst 50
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
