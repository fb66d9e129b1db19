model block bench: charging follower, hold and reset switch of atc_core in the dark
.include ../../spice/atc_core.spice

.param vcm={vdd - 0.6}
Vcc vcc 0 {vdd}
Iatc vcc ib_atc 50u

* TIA model in the dark, 50 ohm a side
Vtp tp 0 {vcm}
Vtn tn 0 {vcm}
Rtp tp inp 50
Rtn tn inn 50
Vrst rst 0 0

xatc inp inn rst pkp pkn ib_atc vcc 0 atc_core

* test currents at the p hold: a DC pull, and a 20 uA pulse in from 2 to 7 ns
Ipull xatc.hold_p 0 0
Iinj 0 xatc.hold_p pulse(0 20u 2n 20p 20p 5n 100n)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* follower Vbe against the pulled current
dc ipull 0 100u 2u
let vbe = v(inp) - v(xatc.hold_p)
wrdata hold_vbe.dat vbe

* reset switch against its gate
dc vrst 0 2.65 0.005
let vbe = v(inp) - v(xatc.hold_p)
let drop = v(inp) - v(xatc.vrst)
wrdata hold_reset.dat vbe drop

* hold capacitance and sink from the pulse and the droop after it
tran 5p 16n
let hold = v(xatc.hold_p)
wrdata hold_pulse.dat hold
rusage time
.endc
.end
