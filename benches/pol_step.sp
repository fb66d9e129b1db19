ovalo-burst pol_step: polarity decision for +1 mV and -1 mV steps at the limiter input
.include ../spice/bias.spice
.include ../spice/ch_stage.spice
.include ../spice/cml_drv.spice
.include ../spice/pol_sense.spice

* supplies and bias
vvcc vcc 0 {vdd}
vvdd vdd_dig 0 {vdd_dig}
ibias vcc ibias 100u
xbias ibias ib_atc ib_ls ib_dac ib_ch1 ib_ch2 ib_drv ib_pol vcc 0 bias

* unused bias outputs into diodes like the blocks' own
XMD1 ib_atc ib_atc 0 0 sg13_hv_nmos w=10u l=1u ng=2
XMD2 ib_ls ib_ls 0 0 sg13_hv_nmos w=10u l=1u ng=2
XMD3 ib_dac ib_dac 0 0 sg13_hv_nmos w=10u l=1u ng=2

* limiter input through the 500 ohm of sub_net, -1 mV, +1 mV from 3 ns, -1 mV from 8 ns
.param vcml={vdd - 0.65}
vsrcp srcp 0 pwl(0 {vcml - 0.5m} 3n {vcml - 0.5m} 3.15n {vcml + 0.5m} 8n {vcml + 0.5m} 8.15n {vcml - 0.5m})
vsrcn srcn 0 pwl(0 {vcml + 0.5m} 3n {vcml + 0.5m} 3.15n {vcml - 0.5m} 8n {vcml - 0.5m} 8.15n {vcml + 0.5m})
rsrcp srcp lap 500
rsrcn srcn lan 500

* limiter and comparator
xch1 lap lan o1p o1n ib_ch1 vcc 0 ch_stage
xch2 o1p o1n o2p o2n ib_ch2 vcc 0 ch_stage
xdrv o2p o2n outp outn ib_drv vcc 0 cml_drv
xpol outp outn pol ib_pol vcc vdd_dig 0 pol_sense

* output load, and a logic input on pol
rload outp outn 100
cloadp outp 0 0.2p
cloadn outn 0 0.2p
XCpol pol 0 cparasitic c=5f

.tran 5p 13n
.save v(pol) v(outp) v(outn) v(lap) v(lan)

* delays from the middle of each input step
.meas tran t_rise when v(pol)={vdd_dig / 2} rise=1 td=3n
.meas tran t_fall when v(pol)={vdd_dig / 2} fall=1 td=8n
.meas tran t_high when v(pol)={0.9 * vdd_dig} rise=1 td=3n
.meas tran t_low when v(pol)={0.1 * vdd_dig} fall=1 td=8n
.meas tran pol_delay_ns param='max(t_rise - 3.075n, t_fall - 8.075n) * 1e9'
.meas tran pol_settle_ns param='max(t_high - 3.075n, t_low - 8.075n) * 1e9'
.meas tran pol_high_v find v(pol) at=7.9n
.meas tran pol_low_v find v(pol) at=12.9n
.meas tran pol_start_v find v(pol) at=2.9n

.end
