atc_settle, rst window sweep: threshold acquisition of atc_core after a burst at the other amplitude extreme
.include ../../spice/atc_core.spice
.include ../../spice/lvl_shift.spice
.include ../../spice/sub_net.spice
.include ../../spice/ch_stage.spice

.param vpp=0.01
.param vfirst={vpp < 0.1 ? 0.6 : 0.01}

* supplies, one per block for its current
Vcc vcc 0 {vdd}
Vatc vcc_atc 0 {vdd}
Vls vcc_ls 0 {vdd}
Iatc vcc ib_atc 50u
Ils vcc ib_ls 50u

.include ../../build/rst_window/stim/atc_settle.inc

* TIA model, 50 ohm per side
Btp tp 0 V = {vdd} - 0.6 + 0.5 * (vfirst * v(stim_first) + vpp * v(stim_second))
Btn tn 0 V = {vdd} - 0.6 - 0.5 * (vfirst * v(stim_first) + vpp * v(stim_second))
Rtp tp inp 50
Rtn tn inn 50
* tester, 50 ohm
Brst rstsrc 0 V = {vdd} * v(stim_reset)
Rrst rstsrc rst 50

xatc inp inn rst pkp pkn ib_atc vcc_atc 0 atc_core
xls inp inn lsp lsn ib_ls vcc_ls 0 lvl_shift
xsub lsp lsn pkp pkn lap lan 0 sub_net
* est. wire between the drawn blocks, as in burst_la
XCw1 pkp 0 cparasitic c=15f
XCw2 pkn 0 cparasitic c=15f
XCw3 lsp 0 cparasitic c=8f
XCw4 lsn 0 cparasitic c=8f
XCw5 lap 0 cparasitic c=5f
XCw6 lan 0 cparasitic c=5f

* limiter input
Ich vcc ib_ch 50u
xch lap lan chp chn ib_ch vcc 0 ch_stage

* readout current of the p hold
* A replica of the readout's drain clamp diode is driven at the clamp's voltage, so the
* current is read from a labelled net and still exists when atc_core is extracted.
Bclamp clamp_copy 0 V = v(xatc.clamp_p)
Vclamp clamp_copy clamp_rep 0
XMclamp clamp_rep clamp_rep 0 0 sg13_hv_nmos w=12u l=0.45u ng=2

* only nets that are labelled in the core's top cell
.save v(tp) v(tn) v(inp) v(inn) v(lap) v(lan) v(lsp) v(lsn) v(pkp) v(pkn)
.save v(xatc.hold_p) v(xatc.hold_n) v(xatc.vgc) v(xatc.vrst)
.save v(xatc.col_p) v(xatc.col_n) v(xatc.clamp_p) v(xatc.clamp_n) v(xls.clp) v(xls.cln) v(xls.colp) v(xls.coln) v(xls.ep) v(xls.en)
.save i(vatc) i(vls) i(vclamp)

* A 5 ps step gives the same errors as 2 ps within 0.01 points at less than half the time
.tran 5p 109n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let hold_p = v(xatc.hold_p)
let hold_n = v(xatc.hold_n)
let pk_ma = 1e3 * i(vclamp)
let vce_ch_p = v(xatc.col_p) - v(xatc.hold_p)
let vce_ch_n = v(xatc.col_n) - v(xatc.hold_n)
let vbc_ch_p = v(inp) - v(xatc.col_p)
let vbc_ch_n = v(inn) - v(xatc.col_n)
let vce_ls_p = v(xls.colp) - v(xls.ep)
let vce_ls_n = v(xls.coln) - v(xls.en)
let vsd_ro_p = v(pkp) - v(xatc.clamp_p)
let vsd_ro_n = v(pkn) - v(xatc.clamp_n)
let vsd_ls_p = v(lsp) - v(xls.clp)
let vsd_ls_n = v(lsn) - v(xls.cln)
let icc_atc = -1e3 * i(vatc)
let icc_ls = -1e3 * i(vls)
wrdata atc_settle.dat v(tp) v(tn) v(inp) v(inn) v(lap) v(lan) v(lsp) v(lsn) v(pkp) v(pkn) hold_p hold_n pk_ma v(xatc.vgc) v(xatc.vrst) vce_ch_p vce_ch_n vbc_ch_p vbc_ch_n vce_ls_p vce_ls_n icc_atc icc_ls vsd_ro_p vsd_ro_n vsd_ls_p vsd_ls_n
rusage time
.endc
.end
