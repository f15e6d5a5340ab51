* lumped port and collector inductor, Q of 20 at 16 GHz

.subckt inductor a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*16e9*l/20}
.ends inductor
