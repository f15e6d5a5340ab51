* bidiramp direction toggle with a 16 GHz tone at the trimmed code
* waveform: toggle.txt
* columns: rfa=v(rfa) rfb=v(rfb) srca=v(srca) srcb=v(srcb) i_f=i_f i_r=i_r vbf=vbf vbr=vbr
* window 2n 32n rev driven
* window 32n 62n fwd driven
* window 62n 77n rev quiet
* window 77n 92n fwd quiet

.param code=8 dir=1 en=1
.include $ROOT/benches/macro.spice

XDUT RFA RFB VDD 0 DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT bidiramp

* DIR edges at 2, 32, 62 and 77 ns, as the windows above. The new stage starts
* cold and its current creeps up with a time constant near 14 ns, so a driven
* window runs 30 ns to read its gain within a few hundredths of a dB of the hot
* value. A quiet window needs only 15 ns, since its ring is read after the
* 10 ns settling budget.
VDIR dir_drive 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 32n 0 32.1n {vdd} 62n {vdd} 62.1n 0 77n 0 77.1n {vdd})
RDIR dir_drive DIR 1k
VEN en_drive 0 {en*vdd}
REN en_drive EN 1k

* tone at the active input only, 20 mV EMF behind 50 ohm, none after 62 ns
VENA enva 0 PWL(0 1 2n 1 2.001n 0 32n 0 32.001n 1 62n 1 62.001n 0)
VENB envb 0 PWL(0 0 2n 0 2.001n 1 32n 1 32.001n 0)
BSA srca 0 V=0.02*v(enva)*sin(2*pi*16e9*time)
BSB srcb 0 V=0.02*v(envb)*sin(2*pi*16e9*time)
RSA srca RFA 50
RSB srcb RFB 50

.control
set num_threads=1
option method=gear reltol=1e-4
save v(rfa) v(rfb) v(srca) v(srcb) {units emf ic} {units emr ic} v(xdut.xcore.xstagef.base) v(xdut.xcore.xstager.base)
tran 2p 92n 0 2p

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
