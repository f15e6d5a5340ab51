* bidiramp noise figure at 16 GHz at the trimmed code
* figures: nf_fwd_db nf_rev_db

.param code=8 dir=1 en=1
.include $ROOT/benches/macro.spice

XDUT RFA RFB VDD 0 DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT bidiramp

* direction and enable
VDIR dir_drive 0 {dir*vdd}
RDIR dir_drive DIR 1k
VEN en_drive 0 {en*vdd}
REN en_drive EN 1k

* 50 ohm ports. Their resistance is noiseless in ngspice, so the load adds
* nothing and the source noise is added below at 290 K whatever the circuit
* temperature.
VPA RFA 0 dc 0 ac 1 portnum 1 z0 50
VPB RFB 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
let source_noise = 4*1.380649e-23*290*50

* forward: A to B
alterparam dir=1
reset
noise v(RFB) VPA lin 1 16e9 16e9
let nf_fwd_db = 10*log10(1 + inoise_spectrum^2/source_noise)
echo "nf_fwd_db = $&nf_fwd_db"

* reverse: B to A
alterparam dir=0
reset
noise v(RFA) VPB lin 1 16e9 16e9
let nf_rev_db = 10*log10(1 + inoise_spectrum^2/source_noise)
echo "nf_rev_db = $&nf_rev_db"
.endc
.end
