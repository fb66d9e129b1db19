model block bench: charging limits, reset level and amplitude detector of atc_core over a sequence of amplitudes
.include ../../spice/atc_core.spice
.include ../stim/model_acquire.inc

.param vcm={vdd - 0.6}
Vcc vcc 0 {vdd}
Iatc vcc ib_atc 50u

* TIA model, 50 ohm a side
Btp tp 0 V = {vcm} + v(stim_diff) / 2
Btn tn 0 V = {vcm} - v(stim_diff) / 2
Rtp tp inp 50
Rtn tn inn 50
* tester, 50 ohm
Brst rstsrc 0 V = {vdd} * v(stim_reset)
Rrst rstsrc rst 50

xatc inp inn rst pkp pkn ib_atc vcc 0 atc_core

.save v(inp) v(inn) v(xatc.hold_p) v(xatc.hold_n) v(xatc.col_p) v(xatc.vgc) v(xatc.vrst)
.tran 5p {acquire_stop}

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let hold_p = v(xatc.hold_p)
let hold_n = v(xatc.hold_n)
let col_p = v(xatc.col_p)
wrdata acquire.dat v(inp) v(inn) hold_p hold_n col_p v(xatc.vgc) v(xatc.vrst)
rusage time
.endc
.end
