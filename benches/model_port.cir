* bidiramp model blocks: compression of one direction at one code
* The model bench sets code and dir, and adds the transient and its amplitude steps on node amp.

.param code=8 dir=1 en=1
.include $ROOT/benches/macro.spice

XDUT RFA RFB VDD 0 DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT bidiramp

* direction and enable
VDIR dir_drive 0 {dir*vdd}
RDIR dir_drive DIR 1k
VEN en_drive 0 {en*vdd}
REN en_drive EN 1k

* The 50 ohm ports sit on the tone sources, which drive the active input.
BSA srca 0 V=dir*v(amp)*sin(2*pi*16e9*time)
BSB srcb 0 V=(1-dir)*v(amp)*sin(2*pi*16e9*time)
VPA RFA srca dc 0 ac 1 portnum 1 z0 50
VPB RFB srcb dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames

$COMPRESSION
.endc
.end
