* bidiramp direction toggle with a 16 GHz tone at the trimmed code
* waveform: toggle.txt
* columns: rfa=v(rfa) rfb=v(rfb) srca=v(srca) srcb=v(srcb) i_f=i_f i_r=i_r vbf=vbf vbr=vbr
* window 10n 40n rev driven
* window 40n 70n fwd driven
* window 70n 100n rev quiet
* window 100n 130n fwd quiet

.param code=8 dir=1 en=1
.include $ROOT/benches/macro.spice

XDUT RFA RFB VDD 0 DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT bidiramp

* DIR edges at 10, 40, 70 and 100 ns, as the windows above
VDIR dir_drive 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 40n 0 40.1n {vdd} 70n {vdd} 70.1n 0 100n 0 100.1n {vdd})
RDIR dir_drive DIR 1k
VEN en_drive 0 {en*vdd}
REN en_drive EN 1k

* tone at the active input only, 20 mV EMF behind 50 ohm, none after 70 ns
VENA enva 0 PWL(0 1 10n 1 10.001n 0 40n 0 40.001n 1 70n 1 70.001n 0)
VENB envb 0 PWL(0 0 10n 0 10.001n 1 40n 1 40.001n 0)
BSA srca 0 V=0.02*v(enva)*sin(2*pi*16e9*time)
BSB srcb 0 V=0.02*v(envb)*sin(2*pi*16e9*time)
RSA srca RFA 50
RSB srcb RFB 50

.control
set num_threads=1
option method=gear reltol=1e-4
save v(rfa) v(rfb) v(srca) v(srcb) @q.xdut.xcore.xstagef.xq0.qnpn13g2[ic] @q.xdut.xcore.xstager.xq0.qnpn13g2[ic] v(xdut.xcore.xstagef.base) v(xdut.xcore.xstager.base)
tran 2p 130n 0 2p

* collector current of each stage, from one of its 16 units
let i_f = 16*@q.xdut.xcore.xstagef.xq0.qnpn13g2[ic]
let i_r = 16*@q.xdut.xcore.xstager.xq0.qnpn13g2[ic]
let vbf = v(xdut.xcore.xstagef.base)
let vbr = v(xdut.xcore.xstager.base)
set wr_singlescale
set wr_vecnames
wrdata toggle.txt v(rfa) v(rfb) v(srca) v(srcb) i_f i_r vbf vbr
.endc
.end
