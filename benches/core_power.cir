* bidiramp supply power at code 15, forward, around the extracted core
* figures: p_fwd_mw

.param code=15 dir=1 en=1
.include $ROOT/spice/inductor.spice
.include $ROOT/build/xschem/bda_ctrl.spice
.include $ROOT/spice/bidiramp.spice
.include $ROOT/benches/fixture.spice


XDUT RFA RFB VDD 0 DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT bidiramp

* direction and enable, enable rising at 1 ns with a 100 ps edge
VDIR dir_drive 0 {dir*vdd}
RDIR dir_drive DIR 1k
VEN en_drive 0 PWL(0 0 1n 0 1.1n {en*vdd})
REN en_drive EN 1k

* 50 ohm terminations
RTA RFA 0 50
RTB RFB 0 50

.control
set num_threads=1
option method=gear reltol=1e-4
tran 20p 20n
let supply = -v(VDD)*i(VVDD)
meas tran power_fwd avg supply from=15n to=20n
let p_fwd_mw = power_fwd*1e3
echo "p_fwd_mw = $&p_fwd_mw"
.endc
.end
