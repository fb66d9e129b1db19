ovalo-burst dac_levels: trim DAC levels at the limiter input, front end in the dark
.include ../spice/burst_la.spice

.param vcm={vdd - 0.6}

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

* tester: 00000, 10000, 11111, then 10000 with thalf, 100 ns each
vt4 t4s 0 pwl(0 0 100n 0 100.1n {vdd_dig})
vt3 t3s 0 pwl(0 0 200n 0 200.1n {vdd_dig} 300n {vdd_dig} 300.1n 0)
vt2 t2s 0 pwl(0 0 200n 0 200.1n {vdd_dig} 300n {vdd_dig} 300.1n 0)
vt1 t1s 0 pwl(0 0 200n 0 200.1n {vdd_dig} 300n {vdd_dig} 300.1n 0)
vt0 t0s 0 pwl(0 0 200n 0 200.1n {vdd_dig} 300n {vdd_dig} 300.1n 0)
vth ths 0 pwl(0 0 300n 0 300.1n {vdd_dig})
rt4 t4s t4 100
rt3 t3s t3 100
rt2 t2s t2 100
rt1 t1s t1 100
rt0 t0s t0 100
rth ths thalf 100

xdut inp inn outp outn rst ibias t4 t3 t2 t1 t0 thalf pol vcc vdd_dig 0 burst_la

* load
rload outp outn 100
cloadp outp 0 0.2p
cloadn outn 0 0.2p

.include probes/lv_pairs.inc
.save v(xdut.lap) v(xdut.lan)

.control
set filetype=binary
tran 0.2n 400n 0 1n
write dac_levels.raw
let diff = v(xdut.lap) - v(xdut.lan)
meas tran d_low find diff at=95n
meas tran d_zero find diff at=195n
meas tran d_high find diff at=295n
meas tran d_half find diff at=395n
let dac_zero_uv = d_zero * 1e6
let dac_lsb_uv = (d_high - d_low) / 31 * 1e6
let dac_fs_mv = (d_high - d_low) * 1e3
let dac_half_uv = (d_zero - d_half) * 1e6
print dac_zero_uv dac_lsb_uv dac_fs_mv dac_half_uv
.endc
.end
