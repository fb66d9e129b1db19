ovalo-burst noise: input-referred noise to 1 GHz, estimated from .noise
.include ../spice/burst_la.spice

.param vcm={vdd - 0.6}
.param rtest_l=4u rtest_w=1u

* supplies and bias
vvcc vcc 0 {vdd}
vvdd vdd_dig 0 {vdd_dig}
ibias vcc ibias 100u

* TIA model: a differential AC source, 50 ohm a side, holds settled on the dark level
vcm cm 0 {vcm}
vin srcp cm dc 0 ac 0.5
esrcn srcn cm cm srcp 1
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

* one rppd against an ideal resistor, to show that the kit's resistors make 4kTR noise
itest 0 rtest dc 0 ac 1
xrtest rtest 0 0 rppd w={rtest_w} l={rtest_l}
iideal 0 rideal dc 0 ac 1
rideal rideal 0 1k

.control
op
ac lin 1 625meg 625meg
let gain = abs(v(outp) - v(outn))
set gain = "$&gain"
ac lin 1 1k 1k
let rtest_ohm = abs(v(rtest))
set rtest_ohm = "$&rtest_ohm"
noise v(rtest) itest lin 1 1k 1k
set rtest_noise = "$&onoise_spectrum"
noise v(rideal) iideal lin 1 1k 1k
let rppd_noise_ratio = ($rtest_noise^2 / $rtest_ohm) / (onoise_spectrum^2 / 1k)
print rppd_noise_ratio
noise v(outp, outn) vin dec 20 1meg 1g
let vn_in_uv = 1e6 * onoise_total / $gain
let gain_625m_db = 20 * log10($gain)
print gain_625m_db
print vn_in_uv
.endc
.end
