model run: the ATC and limiter model on the atc_settle sequence
.include ../stim/atc_settle.inc
.include model_card.inc

.param vpp=0.01
.param vfirst={vpp < 0.1 ? 0.6 : 0.01}

* TIA model, 50 ohm per side
Btp tp 0 V = {vdd} - 0.6 + 0.5 * (vfirst * v(stim_first) + vpp * v(stim_second))
Btn tn 0 V = {vdd} - 0.6 - 0.5 * (vfirst * v(stim_first) + vpp * v(stim_second))
Rtp tp inp 50
Rtn tn inn 50
* tester, 50 ohm
Brst rstsrc 0 V = {vdd} * v(stim_reset)
Rrst rstsrc rst 50

Nmodel inp inn rst hold_p hold_n average outp outn 0 atc_model

.tran 5p 109n

.control
pre_osdi burst_la.osdi
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_settle.dat v(inp) v(inn) v(hold_p) v(hold_n) v(average) v(outp) v(outn)
rusage time
.endc
.end
