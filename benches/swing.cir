* bidiramp large swing at code 15, -11 dBm available at 16 GHz
* figures: idle_ua vce_peak_v veb_idle_v vbe_idle_peak_v port_peak_v

.param code=15 dir=1 en=1
.include $ROOT/benches/macro.spice

XDUT RFA RFB VDD 0 DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT bidiramp

* direction, and enable rising at 1 ns so that the run starts from the idle state
VDIR dir_drive 0 {dir*vdd}
RDIR dir_drive DIR 1k

* The flat corner at 10 ns puts a time point on the start of the reading window. The idle
* emitter carries about 0.9 mA at 16 GHz, and meas avg starts at the first point inside the
* window, so a window edge between points biased idle_ua by up to 0.2 uA.
VEN en_drive 0 PWL(0 0 1n 0 1.1n {en*vdd} 10n {en*vdd})
REN en_drive EN 1k

* -11 dBm available: 0.178 V EMF behind 50 ohm at the active input
BSA srca 0 V=dir*0.178*sin(2*pi*16e9*time)
BSB srcb 0 V=(1-dir)*0.178*sin(2*pi*16e9*time)
RSA srca RFA 50
RSB srcb RFB 50

.control
set num_threads=1
option method=gear reltol=1e-4

* At 3 ps steps the peaks read within 1 mV of 2 ps steps, against figures printed to 10 mV.

* forward: stage F active, stage R idle
alterparam dir=1
reset
tran 3p 14n 0 3p
let vce = v(xdut.pb) - v(xdut.emf)
let veb = v(xdut.emr) - v(xdut.xcore.xstager.base)
let vbe = v(xdut.xcore.xstager.base) - v(xdut.emr)
meas tran idle_fwd avg l.xdut.xler.l1#branch from=10n to=14n
meas tran vce_fwd max vce from=10n to=14n
meas tran veb_fwd max veb from=10n to=14n
meas tran vbe_fwd max vbe from=10n to=14n
meas tran port_fwd pp v(xdut.pb) from=10n to=14n
set idle_fwd = "$&idle_fwd"
set vce_fwd = "$&vce_fwd"
set veb_fwd = "$&veb_fwd"
set vbe_fwd = "$&vbe_fwd"
set port_fwd = "$&port_fwd"

* reverse: stage R active, stage F idle
alterparam dir=0
reset
tran 3p 14n 0 3p
let vce = v(xdut.pa) - v(xdut.emr)
let veb = v(xdut.emf) - v(xdut.xcore.xstagef.base)
let vbe = v(xdut.xcore.xstagef.base) - v(xdut.emf)
meas tran idle_rev avg l.xdut.xlef.l1#branch from=10n to=14n
meas tran vce_rev max vce from=10n to=14n
meas tran veb_rev max veb from=10n to=14n
meas tran vbe_rev max vbe from=10n to=14n
meas tran port_rev pp v(xdut.pa) from=10n to=14n
set idle_rev = "$&idle_rev"
set vce_rev = "$&vce_rev"
set veb_rev = "$&veb_rev"
set vbe_rev = "$&vbe_rev"
set port_rev = "$&port_rev"

* worse direction
let idle_ua = max(abs($idle_fwd), abs($idle_rev))*1e6
let vce_peak_v = max($vce_fwd, $vce_rev)
let veb_idle_v = max($veb_fwd, $veb_rev)
let vbe_idle_peak_v = max($vbe_fwd, $vbe_rev)
echo "idle_ua = $&idle_ua"
echo "vce_peak_v = $&vce_peak_v"
echo "veb_idle_v = $&veb_idle_v"
echo "vbe_idle_peak_v = $&vbe_idle_peak_v"

* output port node, half its peak-to-peak swing
let port_peak_v = max($port_fwd, $port_rev)/2
echo "port_peak_v = $&port_peak_v"
.endc
.end
