* bidiramp model blocks: wideband S-parameters and compression of one direction
* The model bench sets code and dir, and adds the amplitude steps on node amp.

.param code=8 dir=1 en=1
.include $ROOT/benches/macro.spice

XDUT RFA RFB VDD 0 DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT bidiramp

* direction and enable
VDIR dir_drive 0 {dir*vdd}
RDIR dir_drive DIR 1k
VEN en_drive 0 {en*vdd}
REN en_drive EN 1k

* The 50 ohm ports sit on the tone sources, which are 0 V in the S-parameter sweep and
* drive the active input in the transient.
BSA srca 0 V=dir*v(amp)*sin(2*pi*16e9*time)
BSB srcb 0 V=(1-dir)*v(amp)*sin(2*pi*16e9*time)
VPA RFA srca dc 0 ac 1 portnum 1 z0 50
VPB RFB srcb dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames

sp lin 120 0.5e9 60e9
wrdata wide.txt real(s_1_1) imag(s_1_1) real(s_2_1) imag(s_2_1) real(s_1_2) imag(s_1_2) real(s_2_2) imag(s_2_2)

tran 2p $STOP 0 2p
wrdata compress.txt v(rfa) v(rfb) v(amp)
.endc
.end
