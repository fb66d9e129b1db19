ovalo-burst prbs: a burst at the other extreme, a guard with reset, then a 127-bit PRBS7 at vpp
.include ../spice/burst_la.spice
.include stim/prbs.inc
.include fixture.inc

.param vpp=0.010
.param first_vpp={vpp < 0.1 ? 0.6 : 0.01} second_vpp={vpp}

.save v(outp) v(outn) v(inp) v(inn) i(vvcc)
* Steps up to 20 ps, and the raw file on a 5 ps grid for the post-processing. linearize does what
* .options interp did, which writes a garbled file once a step exceeds tstep.
.tran 5p 211n 0 20p
.control
set filetype=binary
run
linearize
write prbs.raw
rusage time
.endc
.end
