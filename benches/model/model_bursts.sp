model run: the ATC and limiter model over a long run of bursts
.include bursts_stim.inc
.include model_card.inc

* TIA model, 50 ohm per side
Btp tp 0 V = {vdd} - 0.6 + v(stim_diff) / 2
Btn tn 0 V = {vdd} - 0.6 - v(stim_diff) / 2
Rtp tp inp 50
Rtn tn inn 50
Brst rst 0 V = {vdd} * v(stim_reset)

Nmodel inp inn rst hold_p hold_n average outp outn 0 atc_model

.save v(outp) v(outn) v(hold_p) v(hold_n)
.tran 50p {bursts_stop} 0 10p

.control
pre_osdi burst_la.osdi
run
let out = v(outp) - v(outn)
let held = v(hold_p) - v(hold_n)
linearize out held
write model_bursts.raw out held
rusage time
.endc
.end
