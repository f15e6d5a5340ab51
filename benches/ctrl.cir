bda_ctrl direction control testbench

* models, temperature, vdd and the bda_ctrl cell come from the sign-off tool

* A 1 Tohm shunt on every node lets the operating point converge at -40 C, where the
* nodes inside off stacks only see femtoamp leakage. It adds about 1.5 pA per node.
.option noinit rshunt=1e12

* supply
.param ramp=0
VVDD VDD 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 10n {vdd})
VVSS VSS 0 0

* DIR and EN through 1 kohm
VDIR dir_drive 0 dc {vdd} pwl(0 {vdd} 6n {vdd} 6.1n 0 12n 0 12.1n {vdd} 20n {vdd} 20.1n 0)
VEN en_drive 0 dc {vdd} pwl(0 {vdd} 18n {vdd} 18.1n 0 24n 0 24.1n {vdd})
RDIR dir_drive DIR 1k
REN en_drive EN 1k

XCTRL DIR EN ON_F ONB_F ON_R ONB_R VDD VSS bda_ctrl

* loads
CONF ON_F 0 100f
CONBF ONB_F 0 100f
CONR ON_R 0 100f
CONBR ONB_R 0 100f

.control
set num_threads=1
let failed = 0

* toggle run: F to R at 6 ns, R to F at 12 ns, EN low from 18 ns to 24 ns
tran 10p 28n

* thresholds
let vsup = -100
meas tran vsup find v(VDD) at=1n
* no threshold can be set without the supply, so no figure is printed
if vsup < 1
  echo "supply level not found"
  quit
end
set supply = "$&vsup"
let lo = 0.1 * vsup
let mid = 0.5 * vsup
let hi = 0.9 * vsup

* F to R
let dead_fr = -100
let delay_rev = -100
meas tran dead_fr trig v(ON_F) val=$&lo fall=1 td=6n targ v(ON_R) val=$&lo rise=1 td=6n
meas tran delay_rev trig v(DIR) val=$&mid fall=1 td=6n targ v(ON_R) val=$&hi rise=1 td=6n

* R to F
let dead_rf = -100
let delay_fwd = -100
meas tran dead_rf trig v(ON_R) val=$&lo fall=1 td=12n targ v(ON_F) val=$&lo rise=1 td=12n
meas tran delay_fwd trig v(DIR) val=$&mid rise=1 td=12n targ v(ON_F) val=$&hi rise=1 td=12n

* overlap
let both_on = 0.5 * (v(ON_F) + v(ON_R) - abs(v(ON_F) - v(ON_R)))
let overlap_v = vecmax(both_on)
let enabled_f = (v(ON_F) gt lo) or (v(ONB_F) lt hi)
let enabled_r = (v(ON_R) gt lo) or (v(ONB_R) lt hi)
let enabled_both = enabled_f and enabled_r
let enable_overlap = -100
meas tran enable_overlap integ enabled_both from=0 to=28n

* EN low
* The idle check starts 3 ns after EN falls, because EN acts through the interlock
* and takes up to about 2.7 ns to turn the active side off at the slow corner.
let en_off = -100
meas tran en_off trig v(EN) val=$&mid fall=1 td=17n targ v(ON_F) val=$&lo fall=1 td=17n
let idle_f = -100
let idle_r = -100
meas tran idle_f max v(ON_F) from=21n to=24n
meas tran idle_r max v(ON_R) from=21n to=24n

* output transitions
let edge_max = 0
foreach wave ON_F ONB_F ON_R ONB_R
  let edge_rise = -100
  let edge_fall = -100
  meas tran edge_rise trig v($wave) val=$&lo rise=1 td=5n targ v($wave) val=$&hi rise=1 td=5n
  meas tran edge_fall trig v($wave) val=$&hi fall=1 td=5n targ v($wave) val=$&lo fall=1 td=5n
  if edge_rise < 0 | edge_fall < 0
    echo "transition of $wave not found"
    let edge_max = -100
  end
  if edge_max >= 0 & edge_rise > edge_max
    let edge_max = edge_rise
  end
  if edge_max >= 0 & edge_fall > edge_max
    let edge_max = edge_fall
  end
end

* report
* A measure that failed prints "failed" in place of its number.
let dead_fr_ns = dead_fr * 1e9
let dead_rf_ns = dead_rf * 1e9
let delay_fwd_ns = delay_fwd * 1e9
let delay_rev_ns = delay_rev * 1e9
let idle_on_v = idle_f
if idle_r > idle_f
  let idle_on_v = idle_r
end
let enable_overlap_ns = enable_overlap * 1e9
let en_off_ns = en_off * 1e9
let edge_max_ps = edge_max * 1e12
if dead_fr > 0
  echo "dead_fr_ns = $&dead_fr_ns"
else
  echo "dead_fr_ns = failed"
  let failed = failed + 1
end
if dead_rf > 0
  echo "dead_rf_ns = $&dead_rf_ns"
else
  echo "dead_rf_ns = failed"
  let failed = failed + 1
end
if delay_fwd > 0
  echo "delay_fwd_ns = $&delay_fwd_ns"
else
  echo "delay_fwd_ns = failed"
  let failed = failed + 1
end
if delay_rev > 0
  echo "delay_rev_ns = $&delay_rev_ns"
else
  echo "delay_rev_ns = failed"
  let failed = failed + 1
end
echo "overlap_v = $&overlap_v"
if idle_f > -99 & idle_r > -99
  echo "idle_on_v = $&idle_on_v"
else
  echo "idle_on_v = failed"
  let failed = failed + 1
end
if enable_overlap > -99
  echo "enable_overlap_ns = $&enable_overlap_ns"
else
  echo "enable_overlap_ns = failed"
  let failed = failed + 1
end
if en_off > 0
  echo "en_off_ns = $&en_off_ns"
else
  echo "en_off_ns = failed"
  let failed = failed + 1
end
if edge_max > 0
  echo "edge_max_ps = $&edge_max_ps"
else
  echo "edge_max_ps = failed"
  let failed = failed + 1
end

* power-up run: 10 ns supply ramp with EN and DIR already high
alterparam ramp=1
reset
tran 10p 16n
let on_f_end = -100
let on_r_end = -100
let onb_f_end = -100
let onb_r_end = -100
meas tran on_f_end find v(ON_F) at=16n
meas tran on_r_end find v(ON_R) at=16n
meas tran onb_f_end find v(ONB_F) at=16n
meas tran onb_r_end find v(ONB_R) at=16n
if on_f_end > -99 & on_r_end > -99 & onb_f_end > -99 & onb_r_end > -99
  let powerup_error_v = abs($supply - on_f_end)
  if abs(on_r_end) > powerup_error_v
    let powerup_error_v = abs(on_r_end)
  end
  if abs(onb_f_end) > powerup_error_v
    let powerup_error_v = abs(onb_f_end)
  end
  if abs($supply - onb_r_end) > powerup_error_v
    let powerup_error_v = abs($supply - onb_r_end)
  end
  echo "powerup_error_v = $&powerup_error_v"
else
  echo "powerup_error_v = failed"
  let failed = failed + 1
end

* static current, forward, reverse and idle
op
let idd = abs(i(VVDD)) * 1e6
set idd_forward = "$&idd"
alter VDIR dc=0
op
let idd = abs(i(VVDD)) * 1e6
set idd_reverse = "$&idd"
alter VEN dc=0
op
let idd = abs(i(VVDD)) * 1e6
set idd_idle = "$&idd"
let idd_static_ua = $idd_forward
if $idd_reverse > idd_static_ua
  let idd_static_ua = $idd_reverse
end
if $idd_idle > idd_static_ua
  let idd_static_ua = $idd_idle
end
echo "idd_static_ua = $&idd_static_ua"

if failed > 0
  echo "ctrl bench: $&failed measurements failed"
end
.endc

.end
