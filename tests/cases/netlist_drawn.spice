* two-level netlist for the probe names of a drawn cell
.subckt inner a b vee
XQ1 c a b vee npn13G2 Nx=1
.ends inner
.subckt core in out vee
x1 in mid vee inner
XQ2 out mid vee vee npn13G2 Nx=1
.ends core
.subckt plain in out vee
x1 in mid vee inner
.ends plain
.subckt burst_la in out vee
xc in out vee core
xp in out vee plain
.ends burst_la
