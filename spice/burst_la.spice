* ovalo-burst top level
.include atc_core.spice
.include lvl_shift.spice
.include sub_net.spice
.include trim_dac.spice
.include ch_stage.spice
.include cml_drv.spice
.include pol_sense.spice
.include bias.spice

.subckt burst_la inp inn outp outn rst ibias t4 t3 t2 t1 t0 thalf pol vcc vdd_dig vee
xbias ibias ib_atc ib_ls ib_dac ib_ch1 ib_ch2 ib_drv ib_pol vcc vee bias

* threshold
xatc inp inn rst pkp pkn ib_atc vcc vee atc_core

* signal path
xls inp inn lsp lsn ib_ls vcc vee lvl_shift
xsub lsp lsn pkp pkn lap lan vee sub_net
xdac t4 t3 t2 t1 t0 thalf lap lan ib_dac vcc vee trim_dac
xch1 lap lan o1p o1n ib_ch1 vcc vee ch_stage
xch2 o1p o1n o2p o2n ib_ch2 vcc vee ch_stage
xdrv o2p o2n outp outn ib_drv vcc vee cml_drv
xpol outp outn pol ib_pol vcc vdd_dig vee pol_sense

* est. wire between the drawn blocks until the macro is assembled, about 0.15 fF/um of Metal2
XCw1 pkp vee cparasitic c=15f                         $ 100 um from the ATC core to sub_net
XCw2 pkn vee cparasitic c=15f
XCw3 lsp vee cparasitic c=8f                          $ 50 um from lvl_shift to sub_net
XCw4 lsn vee cparasitic c=8f
XCw5 lap vee cparasitic c=5f                          $ 30 um to the first stage
XCw6 lan vee cparasitic c=5f
XCw7 o1p vee cparasitic c=5f                          $ 30 um from stage to stage
XCw8 o1n vee cparasitic c=5f
XCw9 o2p vee cparasitic c=5f                          $ 30 um to the driver
XCw10 o2n vee cparasitic c=5f
.ends burst_la
