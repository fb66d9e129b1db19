ovalo-burst prbs: a burst at the other extreme, a guard with reset, then a 127-bit PRBS7 at vpp
.include ../spice/burst_la.spice
.include stim/prbs.inc
.include fixture.inc

.param vpp=0.010
.param first_vpp={vpp < 0.1 ? 0.6 : 0.01} second_vpp={vpp}

.save v(outp) v(outn) v(inp) v(inn) i(vvcc)
.options interp
.tran 5p 211n
.control
set filetype=binary
run
write prbs.raw
rusage time
.endc
.end
