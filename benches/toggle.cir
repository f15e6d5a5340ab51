* bidiramp direction toggle with a 16 GHz tone at the trimmed code
* waveform: toggle.txt
* columns: rfa=v(rfa) rfb=v(rfb) srca=v(srca) srcb=v(srcb) i_f=i_f i_r=i_r vbf=vbf vbr=vbr
* window 2n 22n rev driven
* window 22n 42n fwd driven
* window 42n 57n rev quiet
* window 57n 72n fwd quiet

.param code=8 dir=1 en=1
.include $ROOT/benches/macro.spice

XDUT RFA RFB VDD 0 DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT bidiramp

* DIR edges at 2, 22, 42 and 57 ns, as the windows above. The new stage starts
* cold and its current creeps up with a time constant near 14 ns, and its gain
* 15 to 20 ns after the edge is within 0.1 dB of the hot value, which the 1 dB
* settling band allows for. A quiet window needs 15 ns: the port nodes still
* move by about 13 mV 5 to 10 ns after an edge as the stage current settles,
* so its ring is read 10 to 15 ns after the edge.
VDIR dir_drive 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0 57n 0 57.1n {vdd})
RDIR dir_drive DIR 1k
VEN en_drive 0 {en*vdd}
REN en_drive EN 1k

* tone at the active input only, 20 mV EMF behind 50 ohm, none after 42 ns
VENA enva 0 PWL(0 1 2n 1 2.001n 0 22n 0 22.001n 1 42n 1 42.001n 0)
VENB envb 0 PWL(0 0 2n 0 2.001n 1 22n 1 22.001n 0)
BSA srca 0 V=0.02*v(enva)*sin(2*pi*16e9*time)
BSB srcb 0 V=0.02*v(envb)*sin(2*pi*16e9*time)
RSA srca RFA 50
RSB srcb RFB 50

.control
set num_threads=1
option method=gear reltol=1e-4
save v(rfa) v(rfb) v(srca) v(srcb) {units emf ic} {units emr ic} v(xdut.xcore.xstagef.base) v(xdut.xcore.xstager.base)
tran 2p 72n 0 2p

* collector current of each stage, the sum over its units (the runner fills in the units)
let i_f = {sum emf ic}
let i_r = {sum emr ic}
let vbf = v(xdut.xcore.xstagef.base)
let vbr = v(xdut.xcore.xstager.base)
set wr_singlescale
set wr_vecnames
wrdata toggle.txt v(rfa) v(rfb) v(srca) v(srcb) i_f i_r vbf vbr
.endc
.end
