* bidiramp Verilog-A model at the fitted corner: every code, the trimmed, check and fitted codes wideband, the trimmed code in compression
* The model bench sets vdd, temperature, the codes and the model card.

.include $ROOT/benches/pins.spice

NDUT RFA RFB VDD 0 DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT bidiramp_fit

VDIR dir_drive 0 {dir*vdd}
RDIR dir_drive DIR 1k
VEN en_drive 0 {en*vdd}
REN en_drive EN 1k

BSA srca 0 V=dir*v(amp)*sin(2*pi*16e9*time)
BSB srcb 0 V=(1-dir)*v(amp)*sin(2*pi*16e9*time)
VPA RFA srca dc 0 ac 1 portnum 1 z0 50
VPB RFB srcb dc 0 ac 1 portnum 2 z0 50

.control
pre_osdi $OSDI
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames

* gain of every code at 16 GHz
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  alterparam dir = 1
  reset
  sp lin 1 16e9 16e9
  let gain = db(s_2_1)
  echo model fwd $code $&gain $curplot >> codes.txt
  alterparam dir = 0
  reset
  sp lin 1 16e9 16e9
  let gain = db(s_1_2)
  echo model rev $code $&gain $curplot >> codes.txt
end

* trimmed, check and fitted codes, wideband both ways
foreach code $WIDE_CODES
  alterparam code = $code
  alterparam dir = 1
  reset
  sp lin 120 0.5e9 60e9
  wrdata wide_fwd_{$code}.txt real(s_1_1) imag(s_1_1) real(s_2_1) imag(s_2_1) real(s_1_2) imag(s_1_2) real(s_2_2) imag(s_2_2)
  alterparam dir = 0
  reset
  sp lin 120 0.5e9 60e9
  wrdata wide_rev_{$code}.txt real(s_1_1) imag(s_1_1) real(s_2_1) imag(s_2_1) real(s_1_2) imag(s_1_2) real(s_2_2) imag(s_2_2)
end

* trimmed code in compression, forward then reverse
alterparam code = $CODE
alterparam dir = 1
reset
tran 2p $STOP 0 2p
wrdata compress_fwd.txt v(rfa) v(rfb) v(amp)
alterparam dir = 0
reset
tran 2p $STOP 0 2p
wrdata compress_rev.txt v(rfa) v(rfb) v(amp)
.endc
.end
