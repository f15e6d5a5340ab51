* lumped port and emitter inductor, Q of 19 to 20 from 8 to 24 GHz
* A plain series R would give Q of 10 at 8 GHz and 30 at 24 GHz. The small
* R2 || L2 section adds loss that rises with frequency, so the fitted Q stays
* within 19.1 to 20.0 and L within 1.5 % of l over the band.

.subckt inductor a b l=1n
.param r16={2*3.14159265*16e9*l}
L1 a mid {0.94*l}
R1 mid tail {0.016*r16}
L2 tail b {0.08*l}
R2 tail b {0.14*r16}
.ends inductor
