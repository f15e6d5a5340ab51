* bidiramp S-parameters from 8 to 24 GHz at the trimmed code
* figures: gain_min_fwd_db gain_min_rev_db s11_max_fwd_db s22_max_fwd_db s11_max_rev_db s22_max_rev_db iso_max_fwd_db iso_max_rev_db gd_dev_fwd_ps gd_dev_rev_ps gain_8g_fwd_db gain_8g_rev_db s11_8g_fwd_db s22_8g_fwd_db stage_fwd_ma stage_rev_ma

.param code=8 dir=1 en=1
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

* forward: A to B, with the stage current of the hot operating point
alterparam dir=1
reset
op
let stage_fwd_ma = i(l.xdut.xlef.l1)*1e3
echo "stage_fwd_ma = $&stage_fwd_ma"
sp lin 161 8e9 24e9
let gain = db(s_2_1)
let gain_min_fwd_db = vecmin(gain)
let gain_8g_fwd_db = gain[0]
let s11_max_fwd_db = vecmax(db(s_1_1))
let s22_max_fwd_db = vecmax(db(s_2_2))
let s11_8g_fwd_db = db(s_1_1)[0]
let s22_8g_fwd_db = db(s_2_2)[0]
let iso_max_fwd_db = vecmax(db(s_1_2))
let delay = -deriv(cph(s_2_1))/(2*pi)
let gd_dev_fwd_ps = (vecmax(delay) - vecmin(delay))/2*1e12
echo "gain_min_fwd_db = $&gain_min_fwd_db"
echo "gain_8g_fwd_db = $&gain_8g_fwd_db"
echo "s11_max_fwd_db = $&s11_max_fwd_db"
echo "s22_max_fwd_db = $&s22_max_fwd_db"
echo "s11_8g_fwd_db = $&s11_8g_fwd_db"
echo "s22_8g_fwd_db = $&s22_8g_fwd_db"
echo "iso_max_fwd_db = $&iso_max_fwd_db"
echo "gd_dev_fwd_ps = $&gd_dev_fwd_ps"
set wr_singlescale
set wr_vecnames
wrdata sparam_fwd.txt db(s_2_1) db(s_1_1) db(s_2_2) db(s_1_2)

* reverse: B to A, so the active gain is S12
alterparam dir=0
reset
op
let stage_rev_ma = i(l.xdut.xler.l1)*1e3
echo "stage_rev_ma = $&stage_rev_ma"
sp lin 161 8e9 24e9
let gain = db(s_1_2)
let gain_min_rev_db = vecmin(gain)
let gain_8g_rev_db = gain[0]
let s11_max_rev_db = vecmax(db(s_1_1))
let s22_max_rev_db = vecmax(db(s_2_2))
let iso_max_rev_db = vecmax(db(s_2_1))
let delay = -deriv(cph(s_1_2))/(2*pi)
let gd_dev_rev_ps = (vecmax(delay) - vecmin(delay))/2*1e12
echo "gain_min_rev_db = $&gain_min_rev_db"
echo "gain_8g_rev_db = $&gain_8g_rev_db"
echo "s11_max_rev_db = $&s11_max_rev_db"
echo "s22_max_rev_db = $&s22_max_rev_db"
echo "iso_max_rev_db = $&iso_max_rev_db"
echo "gd_dev_rev_ps = $&gd_dev_rev_ps"
wrdata sparam_rev.txt db(s_1_2) db(s_2_2) db(s_1_1) db(s_2_1)
.endc
.end
