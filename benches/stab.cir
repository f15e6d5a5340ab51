* bidiramp stability from 1 to 60 GHz at codes 0 and 15 and idle
* figures: k_min_fwd k_min_rev k_min_idle delta_max_fwd delta_max_rev delta_max_idle

.param code=0 dir=1 en=1
.include $ROOT/benches/macro.spice

XDUT RFA RFB VDD 0 DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT bidiramp

* direction and enable
VDIR dir_drive 0 {dir*vdd}
RDIR dir_drive DIR 1k
VEN en_drive 0 {en*vdd}
REN en_drive EN 1k

* 50 ohm ports
VPA RFA 0 dc 0 ac 1 portnum 1 z0 50
VPB RFB 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
set k_fwd = 1e9
set k_rev = 1e9
set delta_fwd = 0
set delta_rev = 0

* Rollett K and |delta| of each state, worst kept
foreach code 0 15
  foreach dir 1 0
    alterparam code=$code
    alterparam dir=$dir
    reset
    sp dec 40 1e9 60e9
    let delta = mag(s_1_1*s_2_2 - s_1_2*s_2_1)
    let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta^2)/(2*mag(s_1_2*s_2_1))
    let k_min = vecmin(k)
    let delta_max = vecmax(delta)
    echo "state code $code dir $dir: K min $&k_min, delta max $&delta_max"
    if $dir = 1
      let k_min = min(k_min, $k_fwd)
      let delta_max = max(delta_max, $delta_fwd)
      set k_fwd = "$&k_min"
      set delta_fwd = "$&delta_max"
    else
      let k_min = min(k_min, $k_rev)
      let delta_max = max(delta_max, $delta_rev)
      set k_rev = "$&k_min"
      set delta_rev = "$&delta_max"
    end
  end
end

* idle: EN low, both stages off
alterparam en=0
reset
sp dec 40 1e9 60e9
let delta = mag(s_1_1*s_2_2 - s_1_2*s_2_1)
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta^2)/(2*mag(s_1_2*s_2_1))
let k_min_idle = vecmin(k)
let delta_max_idle = vecmax(delta)

echo "k_min_fwd = $k_fwd"
echo "k_min_rev = $k_rev"
echo "k_min_idle = $&k_min_idle"
echo "delta_max_fwd = $delta_fwd"
echo "delta_max_rev = $delta_rev"
echo "delta_max_idle = $&delta_max_idle"
.endc
.end
