* bidiramp supply power at code 15 from a transient
* figures: p_fwd_mw p_rev_mw

.param code=15 dir=1 en=1
.include $ROOT/benches/macro.spice

XDUT RFA RFB VDD 0 DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT bidiramp

* direction and enable, enable rising at 1 ns with a 100 ps edge. The bias
* settles and the stage heats for some tens of ns after that, so power is read
* from 45 to 50 ns.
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

* forward
alterparam dir=1
reset
tran 20p 50n
let supply = -v(VDD)*i(VVDD)
meas tran power_fwd avg supply from=45n to=50n
let p_fwd_mw = power_fwd*1e3
echo "p_fwd_mw = $&p_fwd_mw"

* reverse
alterparam dir=0
reset
tran 20p 50n
let supply = -v(VDD)*i(VVDD)
meas tran power_rev avg supply from=45n to=50n
let p_rev_mw = power_rev*1e3
echo "p_rev_mw = $&p_rev_mw"
.endc
.end
