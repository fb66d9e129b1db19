ovalo-burst path_ac: small-signal response of the drawn signal path, from the input to the driver
.include ../spice/atc_core.spice
.include ../spice/lvl_shift.spice
.include ../spice/sub_net.spice
.include ../spice/ch_stage.spice
.include ../spice/cml_drv.spice

* supplies, and 50 uA into each block as the bias block gives it
vvcc vcc 0 {vdd}
iatc vcc ib_atc 50u
ils vcc ib_ls 50u
ich1 vcc ib_ch1 50u
ich2 vcc ib_ch2 50u
idrv vcc ib_drv 50u

* TIA model in the dark, 50 ohm a side, 1 V differential AC
.param vcm={vdd - 0.6}
vsrcp srcp 0 dc {vcm} ac 0.5
vsrcn srcn 0 dc {vcm} ac 0.5 180
rsrcp srcp inp 50
rsrcn srcn inn 50

* tester: rst low through 50 ohm
vrst rstsrc 0 0
rrst rstsrc rst 50

xatc inp inn rst pkp pkn ib_atc vcc 0 atc_core
xls inp inn lsp lsn ib_ls vcc 0 lvl_shift
xsub lsp lsn pkp pkn lap lan 0 sub_net
xch1 lap lan o1p o1n ib_ch1 vcc 0 ch_stage
xch2 o1p o1n o2p o2n ib_ch2 vcc 0 ch_stage
xdrv o2p o2n outp outn ib_drv vcc 0 cml_drv

* est. wire between the drawn blocks, as in burst_la
XCw1 pkp 0 cparasitic c=15f
XCw2 pkn 0 cparasitic c=15f
XCw3 lsp 0 cparasitic c=8f
XCw4 lsn 0 cparasitic c=8f
XCw5 lap 0 cparasitic c=5f
XCw6 lan 0 cparasitic c=5f
XCw7 o1p 0 cparasitic c=5f
XCw8 o1n 0 cparasitic c=5f
XCw9 o2p 0 cparasitic c=5f
XCw10 o2n 0 cparasitic c=5f

* blocks not drawn yet, as their input capacitance: trim_dac's cascode drains and wire on lap and
* lan, pol_sense's inputs and wire on the outputs
clap lap 0 12f
clan lan 0 12f
cpolp outp 0 15f
cpoln outn 0 15f

* load
rload outp outn 100
cloadp outp 0 0.2p
cloadn outn 0 0.2p

* differential probes, outside the IP
bdin din 0 v = v(inp) - v(inn)
bdls dls 0 v = v(lsp) - v(lsn)
bdla dla 0 v = v(lap) - v(lan)
bdo1 do1 0 v = v(o1p) - v(o1n)
bdo2 do2 0 v = v(o2p) - v(o2n)
bdout dout 0 v = v(outp) - v(outn)

.control
save v(din) v(dls) v(dla) v(do1) v(do2) v(dout)
ac dec 50 1e6 40e9

* The holds track the input below a few MHz, so every ratio is referred to its value at 100 MHz.
let shift = vdb(dls) - vdb(din)
let subtract = vdb(dla) - vdb(dls)
let stage1 = vdb(do1) - vdb(dla)
let stage2 = vdb(do2) - vdb(do1)
let driver = vdb(dout) - vdb(do2)
meas ac shift_ref find shift at=100e6
meas ac subtract_ref find subtract at=100e6
meas ac stage1_ref find stage1 at=100e6
meas ac stage2_ref find stage2 at=100e6
meas ac stage1_max max stage1
meas ac stage2_max max stage2
meas ac shift_625 find shift at=625e6
meas ac stage1_625 find stage1 at=625e6
meas ac stage2_625 find stage2 at=625e6
meas ac driver_625 find driver at=625e6
let shift_corner = shift_ref - 3
let subtract_corner = subtract_ref - 3
meas ac f_shift when shift=shift_corner fall=1 from=100e6
meas ac f_subtract when subtract=subtract_corner fall=1 from=100e6

let ls_bw_ghz = f_shift / 1e9
let sub_bw_ghz = f_subtract / 1e9
let peak1 = stage1_max - stage1_ref
let peak2 = stage2_max - stage2_ref
echo "ls_bw_ghz = $&ls_bw_ghz"
echo "ls_gain_db = $&shift_625"
echo "sub_bw_ghz = $&sub_bw_ghz"
echo "sub_gain_db = $&subtract_ref"
echo "peaking_db = $&peak1"
echo "peaking_db = $&peak2"
echo "stage_gain_db = $&stage1_625"
echo "stage_gain_db = $&stage2_625"
echo "driver gain at 625 MHz (dB) $&driver_625"
.endc

.end
