ovalo-burst burst_duty, rst window sweep: a loud burst, a guard with the swept reset, then a quiet 1010 preamble
.include ../../spice/burst_la.spice
.include ../../build/rst_window/stim/burst_duty.inc
.include ../probes/npn_vce.inc
.include ../probes/lv_pairs.inc
.include ../fixture.inc

.param vq=0.010
.param first_vpp=0.6 second_vpp={vq}

.save v(outp) v(outn) v(inp) v(inn) v(rst) v(pol) v(xdut.lap) v(xdut.lan)
* Steps up to 10 ps, and the raw file on a 5 ps grid for the post-processing. linearize does what
* .options interp did, which writes a garbled file once a step exceeds tstep.
.tran 5p 160.6n 0 10p
.control
set filetype=binary
run
linearize
write burst_duty.raw
rusage time
.endc
.end
