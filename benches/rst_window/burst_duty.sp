ovalo-burst burst_duty, rst window sweep: a loud burst, a guard with the swept reset, then a quiet 1010 preamble
.include ../../spice/burst_la.spice
.include ../../build/rst_window/stim/burst_duty.inc
.include ../probes/npn_vce.inc
.include ../fixture.inc

.param vq=0.010
.param first_vpp=0.6 second_vpp={vq}

.save v(outp) v(outn) v(inp) v(inn) v(rst) v(pol) v(xdut.lap) v(xdut.lan)
.options interp
.tran 5p 160.6n
.control
set filetype=binary
run
write burst_duty.raw
rusage time
.endc
.end
