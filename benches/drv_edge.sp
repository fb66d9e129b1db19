ovalo-burst drv_edge: output edges of cml_drv behind both Cherry-Hooper stages, into the specified load
.include ../spice/ch_stage.spice
.include ../spice/cml_drv.spice

* supplies, and 50 uA into each block as the bias block gives it
vvcc vcc 0 {vdd}
ich1 vcc ib_ch1 50u
ich2 vcc ib_ch2 50u
idrv vcc ib_drv 50u

* 1010 at 1.25 Gb/s, 10 mVpp differential, through sub_net's 500 ohm a side
* The common mode is what sub_net gives at lap/lan in the dark (within 20 mV at every corner).
.param vcm={vdd - 0.76}
vsrcp srcp 0 pulse({vcm - 2.5m} {vcm + 2.5m} 1n 150p 150p 650p 1.6n)
vsrcn srcn 0 pulse({vcm + 2.5m} {vcm - 2.5m} 1n 150p 150p 650p 1.6n)
rsrcp srcp lap 500
rsrcn srcn lan 500

xch1 lap lan o1p o1n ib_ch1 vcc 0 ch_stage
xch2 o1p o1n o2p o2n ib_ch2 vcc 0 ch_stage
xdrv o2p o2n outp outn ib_drv vcc 0 cml_drv

* est. wire between the drawn blocks, as in burst_la
XCw7 o1p 0 cparasitic c=5f
XCw8 o1n 0 cparasitic c=5f
XCw9 o2p 0 cparasitic c=5f
XCw10 o2n 0 cparasitic c=5f

* pol_sense's inputs and wire, not drawn yet
cpolp outp 0 15f
cpoln outn 0 15f

* load
rload outp outn 100
cloadp outp 0 0.2p
cloadn outn 0 0.2p

.save v(outp) v(outn)
.tran 2p 9n 0 10p

.control
run
let dout = v(outp) - v(outn)

* settled levels over the last 300 ps of a bit, after the fourth edge each way
meas tran t_up when dout=0 rise=4
meas tran t_down when dout=0 fall=4
let high_from = t_up + 400p
let high_to = t_up + 700p
let low_from = t_down + 400p
let low_to = t_down + 700p
meas tran high avg dout from=$&high_from to=$&high_to
meas tran low avg dout from=$&low_from to=$&low_to
let swing = high - low
let level20 = low + 0.2 * swing
let level80 = low + 0.8 * swing

* 20-80% of the second to fifth edges each way
meas tran rise2 trig dout val=$&level20 rise=2 targ dout val=$&level80 rise=2
meas tran rise3 trig dout val=$&level20 rise=3 targ dout val=$&level80 rise=3
meas tran rise4 trig dout val=$&level20 rise=4 targ dout val=$&level80 rise=4
meas tran rise5 trig dout val=$&level20 rise=5 targ dout val=$&level80 rise=5
meas tran fall2 trig dout val=$&level80 fall=2 targ dout val=$&level20 fall=2
meas tran fall3 trig dout val=$&level80 fall=3 targ dout val=$&level20 fall=3
meas tran fall4 trig dout val=$&level80 fall=4 targ dout val=$&level20 fall=4
meas tran fall5 trig dout val=$&level80 fall=5 targ dout val=$&level20 fall=5

* the slower of each pair, as (a + b + |a - b|) / 2
let rise23 = (rise2 + rise3 + abs(rise2 - rise3)) / 2
let rise45 = (rise4 + rise5 + abs(rise4 - rise5)) / 2
let fall23 = (fall2 + fall3 + abs(fall2 - fall3)) / 2
let fall45 = (fall4 + fall5 + abs(fall4 - fall5)) / 2
let rise_ps = 1e12 * (rise23 + rise45 + abs(rise23 - rise45)) / 2
let fall_ps = 1e12 * (fall23 + fall45 + abs(fall23 - fall45)) / 2
let vppd_mv = 1e3 * swing
echo "edge_ps = $&rise_ps"
echo "edge_ps = $&fall_ps"
echo "vppd_mv = $&vppd_mv"
rusage time
.endc
.end
